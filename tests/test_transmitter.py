import numpy as np
import pytest

from mudtone_meas import MeasurementError, read_record, transmitter_figures, two_symbol_figures
from mudtone_meas.__main__ import main
from mudtone_meas.transmitter import SETTLE
from rawfile import write_raw
from two_symbols import FC, FM, READY, SEL, STOP, SWAP


def tones(path, tones_mv, ready_at=READY, stop=STOP, supply_ma=0.4, second_mv=None, swap_at=SWAP,
          first_data=0):
    """Differential output with tones at fc + k fm / 2 (k: amplitude in mV peak differential), one set
    before the sel swap and another after it, with DATA flipping two periods ahead of the swap."""
    time = np.arange(0, stop, 1 / (FC * 32))
    before = np.zeros_like(time)
    after = np.zeros_like(time)
    for values, target in ((tones_mv, before), (tones_mv if second_mv is None else second_mv, after)):
        for half_offset, amplitude in values.items():
            target += amplitude * 1e-3 * np.cos(2 * np.pi * (FC + half_offset * FM / 2) * time + 0.3 * half_offset)
    swapped = time > swap_at
    differential = np.where(swapped, after, before)
    data = np.where(time > swap_at - 2.5 / FM, 1 - first_data, first_data) * 1.8
    traces = {
        "v(outp)": 1.1 + differential / 2,
        "v(outn)": 1.1 - differential / 2,
        "v(ready)": np.where(time > ready_at, 1.8, 0.0),
        "v(vdda)": np.full_like(time, 1.8),
        "i(vsense)": np.where(swapped, supply_ma * 1.2e-3, supply_ma * 1e-3),
        "v(data)": data,
        SEL: np.where(swapped, 1 - first_data, first_data) * 1.8,
    }
    return read_record(write_raw(path, time, traces))


def test_wanted_tone_and_sideband(tmp_path):
    record = tones(tmp_path / "a.raw", {2: 20.0, -2: 0.2})
    one = transmitter_figures(record, 1, FM, start=READY)
    assert one.tone_ok == 1
    assert one.amplitude_mv == pytest.approx(20.0, rel=0.01)
    assert one.sideband_dbc == pytest.approx(40.0, abs=0.1)
    zero = transmitter_figures(record, 0, FM, start=READY)
    assert zero.tone_ok == 0
    assert zero.sideband_dbc == pytest.approx(-40.0, abs=0.1)


def test_amplitude_is_peak_differential(tmp_path):
    record = tones(tmp_path / "a.raw", {-2: 10.0})
    assert transmitter_figures(record, 0, FM, start=READY).amplitude_mv == pytest.approx(10.0, rel=0.01)


def test_third_harmonic_image_side(tmp_path):
    record = tones(tmp_path / "a.raw", {2: 20.0, -6: 20.0 * 10 ** (-30 / 20), 6: 20.0 * 10 ** (-50 / 20)})
    assert transmitter_figures(record, 1, FM, start=READY).spur3_dbc == pytest.approx(-30.0, abs=0.1)
    mirror = tones(tmp_path / "b.raw", {-2: 20.0, 6: 20.0 * 10 ** (-30 / 20), -6: 20.0 * 10 ** (-50 / 20)})
    assert transmitter_figures(mirror, 0, FM, start=READY).spur3_dbc == pytest.approx(-30.0, abs=0.1)


@pytest.mark.parametrize("larger, smaller", [(-1, 3), (3, -1), (7, -5), (-5, 7)])
def test_ripple_spur_takes_the_largest(tmp_path, larger, smaller):
    level = {larger: 20.0 * 10 ** (-32 / 20), smaller: 20.0 * 10 ** (-35 / 20)}
    record = tones(tmp_path / "a.raw", {2: 20.0, **level, 4: 20.0 * 10 ** (-20 / 20)})
    assert transmitter_figures(record, 1, FM, start=READY).ripple_spur_dbc == pytest.approx(-32.0, abs=0.1)


@pytest.mark.parametrize("other, expected", [(10.0, 1), (30.0, 0)])
def test_strongest_tone_decides(tmp_path, other, expected):
    record = tones(tmp_path / "a.raw", {2: 20.0, -6: other})
    assert transmitter_figures(record, 1, FM, start=READY).tone_ok == expected
    record = tones(tmp_path / "b.raw", {-6: other, 2: 20.0})
    assert transmitter_figures(record, 1, FM, start=READY).tone_ok == expected


def test_carrier_bin(tmp_path):
    record = tones(tmp_path / "a.raw", {2: 20.0, 0: 20.0 * 10 ** (-45 / 20)})
    assert transmitter_figures(record, 1, FM, start=READY).carrier_dbc == pytest.approx(-45.0, abs=0.1)


def test_both_symbols_of_one_run(tmp_path):
    record = tones(tmp_path / "a.raw", {-2: 20.0, 2: 0.2}, second_mv={2: 10.0, -2: 0.01})
    figures = two_symbol_figures(record, FM)
    assert figures.symbols[0].sideband_dbc == pytest.approx(40.0, abs=0.1)
    assert figures.symbols[1].sideband_dbc == pytest.approx(60.0, abs=0.1)
    assert figures.symbols[1].amplitude_mv == pytest.approx(10.0, rel=0.01)
    assert figures.worst.tone_ok == 1
    assert figures.worst.sideband_dbc == pytest.approx(40.0, abs=0.1)
    assert figures.worst.amplitude_mv == pytest.approx(10.0, rel=0.01)
    assert figures.worst.power_mw == pytest.approx(0.4 * 1.8 * 1.1, rel=1e-3)


@pytest.mark.parametrize("first, second, worse", [(0.2, 0.02, 40.0), (0.02, 0.2, 40.0)])
def test_worse_symbol_in_either_order(tmp_path, first, second, worse):
    record = tones(tmp_path / "a.raw", {-2: 20.0, 2: first}, second_mv={2: 20.0, -2: second})
    assert two_symbol_figures(record, FM).worst.sideband_dbc == pytest.approx(worse, abs=0.1)
    flipped = tones(tmp_path / "b.raw", {2: 20.0, -2: first}, second_mv={-2: 20.0, 2: second}, first_data=1)
    assert two_symbol_figures(flipped, FM).worst.sideband_dbc == pytest.approx(worse, abs=0.1)


@pytest.mark.parametrize("first_ok", [True, False])
def test_one_wrong_symbol_fails_the_tone(tmp_path, first_ok):
    right, wrong = {-2: 20.0}, {-2: 20.0}
    record = tones(tmp_path / "a.raw", right if first_ok else {2: 20.0}, second_mv=wrong if first_ok else {2: 20.0})
    assert two_symbol_figures(record, FM).worst.tone_ok == 0


@pytest.mark.parametrize("shift", [-1.0, -0.2, 0.2, 1.0])
def test_swap_at_the_wrong_time_fails(tmp_path, shift):
    record = tones(tmp_path / "a.raw", {-2: 20.0}, second_mv={2: 20.0}, swap_at=SWAP + shift / FM,
                   stop=STOP + 1.0 / FM)
    with pytest.raises(MeasurementError, match="not at the end"):
        two_symbol_figures(record, FM)


def test_no_swap_fails(tmp_path):
    record = tones(tmp_path / "a.raw", {-2: 20.0}, swap_at=STOP * 2)
    with pytest.raises(MeasurementError, match="never swaps"):
        two_symbol_figures(record, FM)


def test_second_record_cut_short_fails(tmp_path):
    record = tones(tmp_path / "a.raw", {-2: 20.0}, second_mv={2: 20.0}, stop=SWAP + (SETTLE + 1.9) / FM)
    with pytest.raises(MeasurementError, match="not the window"):
        two_symbol_figures(record, FM)


def test_short_record_fails(tmp_path):
    record = tones(tmp_path / "a.raw", {2: 20.0}, stop=READY + 1.5 / FM)
    with pytest.raises(MeasurementError, match="not the window"):
        transmitter_figures(record, 1, FM, start=READY)


def test_ready_never_rising_fails(tmp_path):
    record = tones(tmp_path / "a.raw", {2: 20.0}, ready_at=STOP * 2)
    with pytest.raises(MeasurementError, match="never rises"):
        two_symbol_figures(record, FM)


def test_missing_trace_fails(tmp_path):
    time = np.linspace(0, STOP, 1000)
    record = read_record(write_raw(tmp_path / "a.raw", time, {"v(outp)": time}))
    with pytest.raises(MeasurementError, match="no trace"):
        transmitter_figures(record, 1, FM, start=1e-6)


@pytest.mark.parametrize("ripple, floor", [("0", True), ("0.02", False)])
def test_floor_printed_without_ripple(tmp_path, capsys, monkeypatch, ripple, floor):
    path = tmp_path / "tx_wide.raw"
    tones(path, {-2: 20.0, 1: 20.0 * 10 ** (-66 / 20)}, second_mv={2: 20.0, 3: 20.0 * 10 ** (-72 / 20)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RIPPLE", ripple)
    assert main(["transmitter"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert ("floor_dbc" in printed) == floor
    assert float(printed["ripple_spur_dbc"]) == pytest.approx(-66.0, abs=0.1)
    assert float(printed["ripple_spur_dbc_1"]) == pytest.approx(-72.0, abs=0.1)


def test_garbled_raw_fails(tmp_path, monkeypatch):
    path = tmp_path / "tx_wide.raw"
    path.write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n\x00\x01")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["transmitter"]) == 1
