import numpy as np
import pytest

from mudtone_meas import MeasurementError, baseband_figures, image_rejection_db, read_record
from rawfile import write_raw

FM = 81.25e3
READY = 90e-6
TURN = READY + 1.2 / FM
STOP = TURN + 6.3 / FM


def static_carrier(time, in_phase, quadrature, turn=TURN):
    """Output traces of a static-carrier run: I reaches the outputs with LO0 high, Q while LO0 is low."""
    low = (time >= turn) & (time < turn + 3.1 / FM)
    tone = np.where(low, quadrature, in_phase)
    return {
        "v(lo0)": np.where(low, 0.0, 1.8),
        "i(vload_p)": 80e-6 + tone / 2,
        "i(vload_n)": 80e-6 - tone / 2,
        "i(vcap_p)": np.zeros_like(time),
        "i(vcap_n)": np.zeros_like(time),
    }


def chain(path, gain=1.0, phase_deg=-90.0, third_i=0.0, third_q=0.0, stop=STOP):
    time = np.arange(0, stop, 1 / (FM * 2048))
    angle = 2 * np.pi * FM * time
    in_phase = 20e-6 * np.cos(angle) + third_i * 20e-6 * np.cos(3 * angle)
    quadrature = gain * 20e-6 * np.cos(angle + np.radians(phase_deg)) + third_q * 20e-6 * np.cos(3 * angle + 3 * np.radians(-90))
    traces = static_carrier(time, in_phase, quadrature)
    traces["v(ready)"] = np.where(time > READY, 1.8, 0.0)
    return read_record(write_raw(path, time, traces))


def test_image_rejection_equation():
    assert image_rejection_db(1.01, 1.0) == pytest.approx(39.96, abs=0.01)
    assert image_rejection_db(1.0, 0.0) > 200


def test_gain_and_phase_error(tmp_path):
    figures = baseband_figures(chain(tmp_path / "a.raw", gain=1.01, phase_deg=-89.0), 0, FM)
    assert figures.gain_error_db == pytest.approx(20 * np.log10(1.01), abs=1e-4)
    assert figures.phase_error_deg == pytest.approx(1.0, abs=1e-3)
    assert figures.irr_db == pytest.approx(39.96, abs=0.05)
    assert figures.current_ua == pytest.approx(10.0, rel=0.01)


def test_swapped_edge_is_an_image(tmp_path):
    leading = chain(tmp_path / "a.raw", gain=1.01, phase_deg=89.0)
    assert baseband_figures(leading, 0, FM).irr_db == pytest.approx(-39.96, abs=0.05)
    assert baseband_figures(leading, 1, FM).irr_db == pytest.approx(39.96, abs=0.05)


def test_factor_of_two_in_one_path(tmp_path):
    figures = baseband_figures(chain(tmp_path / "a.raw", gain=2.0), 0, FM)
    assert figures.gain_error_db == pytest.approx(6.02, abs=0.01)
    assert figures.gain_error_pct == pytest.approx(100.0, abs=0.01)
    assert figures.irr_db == pytest.approx(9.54, abs=0.01)


def test_third_harmonic_image(tmp_path):
    level = 10 ** (-30 / 20)
    figures = baseband_figures(chain(tmp_path / "a.raw", third_i=level, third_q=level), 0, FM)
    assert figures.spur3_dbc == pytest.approx(-30.0, abs=0.05)


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="never turns and returns"):
        baseband_figures(chain(tmp_path / "a.raw", stop=TURN + 5.0 / FM), 0, FM)


def test_drift_between_the_i_records(tmp_path):
    time = np.arange(0, STOP, 1 / (FM * 2048))
    angle = 2 * np.pi * FM * time
    growth = 1 + 0.01 * (time - READY) * FM
    traces = static_carrier(time, 20e-6 * growth * np.cos(angle), 20e-6 * growth * np.cos(angle - np.pi / 2))
    traces["v(ready)"] = np.where(time > READY, 1.8, 0.0)
    figures = baseband_figures(read_record(write_raw(tmp_path / "a.raw", time, traces)), 0, FM)
    assert figures.drift_pct == pytest.approx(6.2, abs=0.2)
    assert abs(figures.gain_error_pct) < 0.05


@pytest.mark.parametrize("range_pin, fm", [("1", 1.625e6), ("0", FM)])
def test_tone_follows_the_range(tmp_path, capsys, monkeypatch, range_pin, fm):
    from mudtone_meas.__main__ import main

    time = np.arange(0, 13.5 / fm, 1 / (fm * 2048))
    angle = 2 * np.pi * fm * time
    low = (time >= 7.2 / fm) & (time < 10.3 / fm)
    tone = np.where(low, 20.2e-6 * np.cos(angle - np.pi / 2), 20e-6 * np.cos(angle))
    traces = {
        "v(lo0)": np.where(low, 0.0, 1.8),
        "i(vload_p)": 80e-6 + tone / 2,
        "i(vload_n)": 80e-6 - tone / 2,
        "i(vcap_p)": np.zeros_like(time),
        "i(vcap_n)": np.zeros_like(time),
        "v(ready)": np.where(time > 6 / fm, 1.8, 0.0),
    }
    write_raw(tmp_path / "shaper_narrow.raw", time, traces)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RANGE", range_pin)
    assert main(["baseband", "--data", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_error_pct"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["phase_error_deg"]) == pytest.approx(0.0, abs=0.01)
