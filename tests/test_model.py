import numpy as np
import pytest

from mudtone_meas import MeasurementError, read_record
from mudtone_meas.transmitter import TransmitterFigures, TwoSymbolFigures
from mudtone_model import agreement
from mudtone_model.fit import FIRST_EDGE, HALF_EDGE, drain_harmonics, fit
from rawfile import write_raw

FM = 1.625e6
PERIOD = 1 / FM
TURN = FIRST_EDGE + 10.2 * PERIOD
TURN_WIDTH = 7 * PERIOD
SWAP = FIRST_EDGE + 15 * PERIOD
KNOWN = {"i": (0.85, 1.45, 5e-9, 1.2e-3, -12.0), "q": (0.83, 1.40, 6e-9, 1.3e-3, -15.0)}


def drain(time, path, params, flip=1.0):
    f0, q, tau, gm, cubic = params
    rising = FIRST_EDGE + HALF_EDGE + (0.25 * PERIOD if path == "q" else 0.0)
    tones, _ = drain_harmonics(f0 * FM, q, tau, gm, cubic, FM, rising, orders=(1, 3, 5, 7, 9))
    current = sum(np.real(value * np.exp(2j * np.pi * FM * order * time)) for order, value in tones.items())
    return flip * current


def baseband_record(path, swap_q=False, swap_sel=True, known=KNOWN):
    """A baseband_fit record made from the model's own equations: I reaches the outputs while LO0 is
    high, Q while the carrier is turned, and sel swaps during the turn."""
    time = np.arange(0, TURN + TURN_WIDTH + 3.2 * PERIOD, PERIOD / 2048)
    crossed = np.where(time > SWAP, -1.0, 1.0) if swap_sel else np.ones_like(time)
    i_path = drain(time, "i", known["i"])
    q_path = drain(time, "q", known["q"]) * crossed * (-1 if swap_q else 1)
    turned = (time >= TURN) & (time < TURN + TURN_WIDTH)
    tone = np.where(turned, q_path, i_path)
    traces = {
        "v(ready)": np.where(time > TURN - 3.2 * PERIOD, 1.8, 0.0),
        "v(vdda)": np.full_like(time, 1.8),
        "v(data)": np.where(time > FIRST_EDGE + 12.5 * PERIOD, 1.8, 0.0),
        "v(xdut.sel)": np.where(time > SWAP, 1.8, 0.0) if swap_sel else np.zeros_like(time),
        "v(lo0)": np.where(turned, 0.0, 1.8),
        "i(vload_p)": 80e-6 + tone / 2,
        "i(vload_n)": 80e-6 - tone / 2,
        "i(vcap_p)": np.zeros_like(time),
        "i(vcap_n)": np.zeros_like(time),
        "v(outp)": 1.1 - tone / 8e-4,
        "v(outn)": 1.1 + tone / 8e-4,
    }
    return read_record(write_raw(path, time, traces))


def test_fit_recovers_known_paths(tmp_path):
    model_fit = fit(baseband_record(tmp_path / "a.raw"), FM)
    for path, (f0, q, tau, gm, cubic) in KNOWN.items():
        fitted = model_fit.paths[path]
        assert fitted.f0 / FM == pytest.approx(f0, rel=1e-3)
        assert fitted.q == pytest.approx(q, rel=1e-3)
        assert fitted.tau == pytest.approx(tau, rel=1e-2)
        assert fitted.gm == pytest.approx(gm, rel=1e-3)
        assert fitted.cubic == pytest.approx(cubic, rel=2e-2)
    assert model_fit.drain_current == pytest.approx(80e-6, rel=1e-6)
    assert model_fit.crossed_gain == pytest.approx(0.0, abs=1e-5)
    assert model_fit.load_conductance == pytest.approx(4e-4, rel=1e-3)
    assert "+ gm_q=0.00129" in model_fit.card()


def test_swapped_q_drains_give_negative_gm(tmp_path):
    model_fit = fit(baseband_record(tmp_path / "a.raw", swap_q=True), FM)
    assert model_fit.paths["q"].gm < 0 < model_fit.paths["i"].gm
    assert agreement.baseband_lines(model_fit)[0].startswith("baseband_irr_db_0 = -")


def test_sel_that_never_swaps_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fit(baseband_record(tmp_path / "a.raw", swap_sel=False), FM)


def test_garbled_and_missing_records_fail(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n\x00\x01")
    with pytest.raises(MeasurementError):
        read_record(garbled)
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "missing.raw")


def symbols(zero, one):
    figures = {data: TransmitterFigures(1, sideband, -30.0, -80.0, -40.0, 20.0, 0.7)
               for data, sideband in ((0, zero), (1, one))}
    return TwoSymbolFigures(figures[0], figures)


def test_error_is_the_worse_symbol():
    lines = dict(line.split(" = ") for line in agreement.compare(symbols(40.0, 38.0), symbols(41.0, 34.5)))
    assert float(lines["sideband_error_db"]) == pytest.approx(3.5)
    assert float(lines["sideband_error_db_0"]) == pytest.approx(1.0)


def test_swapped_symbols_count_per_symbol():
    lines = dict(line.split(" = ") for line in agreement.compare(symbols(45.0, 35.0), symbols(35.0, 45.0)))
    assert float(lines["sideband_error_db"]) == pytest.approx(10.0)


def test_agreement_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert agreement.main([]) == 1


def test_model_draws_follow_the_spreads(tmp_path):
    from mudtone_model.spread import draw_header, model_draws

    model_fit = fit(baseband_record(tmp_path / "a.raw"), FM)
    rows = np.array(model_draws(model_fit, 0.5, 1.0, -0.2, 0.5, (0.0, 0.0), draws=400))
    assert np.mean(rows[:, 0]) == pytest.approx(0.5, abs=0.15)
    assert np.std(rows[:, 0]) == pytest.approx(1.0, rel=0.15)
    assert np.std(rows[:, 1]) == pytest.approx(0.5, rel=0.15)
    assert np.all(rows[:, 2] > 25)

    header = ".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    assert ".option seed=7" in draw_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in draw_header(header, 7)
    with pytest.raises(MeasurementError):
        draw_header(".temp 27\n", 7)
