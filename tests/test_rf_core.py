import numpy as np
import pytest

from mudtone_meas import MeasurementError, image_rejection_db, read_record
from mudtone_meas.__main__ import main
from mudtone_meas.rf_core import SETTLE_CARRIERS, core_figures, symbol_figures
from rawfile import write_raw

FM = 416e6 / 64
FC = 64 * FM
SWAP = 1.2 / FM
STOP = SWAP + SETTLE_CARRIERS / FC + 1.1 / FM


def record_of(path, first, second=None, swap_at=SWAP, stop=STOP, first_sel=0, input_mv=40.0):
    """Differential output with tones at fc + k fm (k: amplitude in mV peak differential), one set
    before the sel swap and another after it, and quadrature inputs of input_mv peak differential."""
    time = np.arange(0, stop, 1 / (FC * 32))
    swapped = time > swap_at
    output = np.zeros_like(time)
    for tones, part in ((first, ~swapped), (first if second is None else second, swapped)):
        for offset, amplitude in tones.items():
            output += part * amplitude * 1e-3 * np.cos(2 * np.pi * (FC + offset * FM) * time + 0.4 * offset)
    phase = 2 * np.pi * FM * time
    in_phase = input_mv * 1e-3 * np.sin(phase)
    quadrature = -input_mv * 1e-3 * np.cos(phase)
    traces = {
        "v(outp)": 1.2 + output / 2,
        "v(outn)": 1.2 - output / 2,
        "v(sel)": np.where(swapped, 1 - first_sel, first_sel) * 1.8,
        "v(vi2p)": 1.08 + in_phase / 2,
        "v(vi2n)": 1.08 - in_phase / 2,
        "v(vq2p)": 1.08 + quadrature / 2,
        "v(vq2n)": 1.08 - quadrature / 2,
    }
    return read_record(write_raw(path, time, traces))


def upconverted(gain, phase_error_deg, data, amplitude_mv=20.0):
    """Tones of a quadrature upconverter with Q/I gain ratio and phase error, for the wanted side of data."""
    error = np.radians(phase_error_deg)
    side = 1 if data else -1
    wanted = abs(1 + gain * np.exp(1j * error)) / 2
    image = abs(1 - gain * np.exp(1j * error)) / 2
    return {side: amplitude_mv * wanted, -side: amplitude_mv * image}


def test_wanted_tone_and_sideband(tmp_path):
    record = record_of(tmp_path / "a.raw", {1: 20.0, -1: 0.2})
    one = symbol_figures(record, 1, FM, 0.1 / FM)
    assert one.tone_ok == 1
    assert one.amplitude_mv == pytest.approx(20.0, rel=0.01)
    assert one.sideband_dbc == pytest.approx(40.0, abs=0.1)
    zero = symbol_figures(record, 0, FM, 0.1 / FM)
    assert zero.tone_ok == 0
    assert zero.sideband_dbc == pytest.approx(-40.0, abs=0.1)


def test_amplitudes_are_peak_differential(tmp_path):
    record = record_of(tmp_path / "a.raw", {-1: 10.0}, input_mv=30.0)
    figures = symbol_figures(record, 0, FM, 0.1 / FM)
    assert figures.amplitude_mv == pytest.approx(10.0, rel=0.01)
    assert figures.input_mv == pytest.approx(30.0, rel=0.01)


@pytest.mark.parametrize("gain, phase", [(1.0035, 0.3), (0.9885, -0.3), (1.0, 1.0)])
def test_sideband_follows_gain_and_phase(tmp_path, gain, phase):
    record = record_of(tmp_path / "a.raw", upconverted(gain, phase, 0), upconverted(gain, phase, 1))
    figures = core_figures(record, FM)
    expected = image_rejection_db(gain, phase)
    assert figures[0].sideband_dbc == pytest.approx(expected, abs=0.05)
    assert figures[1].sideband_dbc == pytest.approx(expected, abs=0.05)


def test_carrier_bin(tmp_path):
    record = record_of(tmp_path / "a.raw", {-1: 20.0, 0: 20.0 * 10 ** (-45 / 20)}, {1: 20.0})
    figures = core_figures(record, FM)
    assert figures[0].carrier_dbc == pytest.approx(-45.0, abs=0.1)
    assert figures[None].carrier_dbc == pytest.approx(-45.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.2, 0.02), (0.02, 0.2)])
def test_worse_symbol_in_either_order(tmp_path, first, second):
    record = record_of(tmp_path / "a.raw", {-1: 20.0, 1: first}, {1: 20.0, -1: second})
    assert core_figures(record, FM)[None].sideband_dbc == pytest.approx(40.0, abs=0.1)
    flipped = record_of(tmp_path / "b.raw", {1: 20.0, -1: first}, {-1: 20.0, 1: second}, first_sel=1)
    figures = core_figures(flipped, FM)
    assert figures[1].sideband_dbc == pytest.approx(-20 * np.log10(first / 20.0), abs=0.1)
    assert figures[None].sideband_dbc == pytest.approx(40.0, abs=0.1)


def test_swapped_quadrature_fails_the_tone(tmp_path):
    record = record_of(tmp_path / "a.raw", {1: 20.0}, {-1: 20.0})
    figures = core_figures(record, FM)
    assert figures[None].tone_ok == 0
    assert figures[None].sideband_dbc < 0


def test_no_swap_fails(tmp_path):
    record = record_of(tmp_path / "a.raw", {-1: 20.0}, swap_at=STOP * 2)
    with pytest.raises(MeasurementError, match="never swaps"):
        core_figures(record, FM)


def test_second_record_cut_short_fails(tmp_path):
    record = record_of(tmp_path / "a.raw", {-1: 20.0}, {1: 20.0}, stop=SWAP + 0.9 / FM)
    with pytest.raises(MeasurementError, match="not the window"):
        core_figures(record, FM)


def test_missing_input_trace_fails(tmp_path):
    time = np.linspace(0, STOP, 4000)
    traces = {"v(outp)": time, "v(outn)": time, "v(sel)": np.where(time > SWAP, 1.8, 0.0)}
    record = read_record(write_raw(tmp_path / "a.raw", time, traces))
    with pytest.raises(MeasurementError, match="no trace"):
        core_figures(record, FM)


def test_printed_figures(tmp_path, capsys, monkeypatch):
    record_of(tmp_path / "rf_core.raw", {-1: 20.0, 1: 0.1}, {1: 16.0, -1: 0.04})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["rf_core"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sideband_dbc"]) == pytest.approx(46.0, abs=0.1)
    assert float(printed["sideband_dbc_1"]) == pytest.approx(52.0, abs=0.1)
    assert float(printed["amplitude_mv"]) == pytest.approx(16.0, rel=0.01)
    assert int(printed["tone_ok"]) == 1


def test_garbled_raw_fails(tmp_path, monkeypatch):
    (tmp_path / "rf_core.raw").write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n\x00\x01")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["rf_core"]) == 1
