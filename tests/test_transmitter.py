import numpy as np
import pytest

from mudtone_meas import MeasurementError, read_record, transmitter_figures
from rawfile import write_raw

FM = 1.625e6
FC = 256 * FM
READY = 4.0e-6
STOP = 5.6e-6


def tones(path, tones_mv, ready_at=READY, stop=STOP, supply_ma=0.4):
    """Differential output with tones at fc + k fm / 2 (k: amplitude in mV peak differential)."""
    time = np.arange(0, stop, 1 / (FC * 32))
    differential = np.zeros_like(time)
    for half_offset, amplitude in tones_mv.items():
        differential += amplitude * 1e-3 * np.cos(2 * np.pi * (FC + half_offset * FM / 2) * time + 0.3 * half_offset)
    ready = np.where(time > ready_at, 1.8, 0.0)
    traces = {
        "v(outp)": 1.1 + differential / 2,
        "v(outn)": 1.1 - differential / 2,
        "v(ready)": ready,
        "v(vdda)": np.full_like(time, 1.8),
        "i(vsense)": np.full_like(time, supply_ma * 1e-3),
    }
    return read_record(write_raw(path, time, traces))


def test_wanted_tone_and_sideband(tmp_path):
    record = tones(tmp_path / "a.raw", {2: 20.0, -2: 0.2})
    one = transmitter_figures(record, 1, FM)
    assert one.tone_ok == 1
    assert one.amplitude_mv == pytest.approx(20.0, rel=0.01)
    assert one.sideband_dbc == pytest.approx(40.0, abs=0.1)
    zero = transmitter_figures(record, 0, FM)
    assert zero.tone_ok == 0
    assert zero.sideband_dbc == pytest.approx(-40.0, abs=0.1)


def test_amplitude_is_peak_differential(tmp_path):
    record = tones(tmp_path / "a.raw", {-2: 10.0})
    assert transmitter_figures(record, 0, FM).amplitude_mv == pytest.approx(10.0, rel=0.01)


def test_third_harmonic_image_side(tmp_path):
    record = tones(tmp_path / "a.raw", {2: 20.0, -6: 20.0 * 10 ** (-30 / 20), 6: 20.0 * 10 ** (-50 / 20)})
    assert transmitter_figures(record, 1, FM).spur3_dbc == pytest.approx(-30.0, abs=0.1)
    mirror = tones(tmp_path / "b.raw", {-2: 20.0, 6: 20.0 * 10 ** (-30 / 20), -6: 20.0 * 10 ** (-50 / 20)})
    assert transmitter_figures(mirror, 0, FM).spur3_dbc == pytest.approx(-30.0, abs=0.1)


@pytest.mark.parametrize("larger, smaller", [(-1, 3), (3, -1), (7, -5), (-5, 7)])
def test_ripple_spur_takes_the_largest(tmp_path, larger, smaller):
    level = {larger: 20.0 * 10 ** (-32 / 20), smaller: 20.0 * 10 ** (-35 / 20)}
    record = tones(tmp_path / "a.raw", {2: 20.0, **level, 4: 20.0 * 10 ** (-20 / 20)})
    assert transmitter_figures(record, 1, FM).ripple_spur_dbc == pytest.approx(-32.0, abs=0.1)


@pytest.mark.parametrize("other, expected", [(10.0, 1), (30.0, 0)])
def test_strongest_tone_decides(tmp_path, other, expected):
    record = tones(tmp_path / "a.raw", {2: 20.0, -6: other})
    assert transmitter_figures(record, 1, FM).tone_ok == expected
    record = tones(tmp_path / "b.raw", {-6: other, 2: 20.0})
    assert transmitter_figures(record, 1, FM).tone_ok == expected


def test_power_is_mean_supply_power(tmp_path):
    record = tones(tmp_path / "a.raw", {2: 20.0}, supply_ma=0.5)
    assert transmitter_figures(record, 1, FM).power_mw == pytest.approx(0.9, rel=1e-6)


def test_short_record_fails(tmp_path):
    record = tones(tmp_path / "a.raw", {2: 20.0}, stop=READY + 1.5 / FM)
    with pytest.raises(MeasurementError, match="not the window"):
        transmitter_figures(record, 1, FM)


def test_ready_never_rising_fails(tmp_path):
    record = tones(tmp_path / "a.raw", {2: 20.0}, ready_at=STOP * 2)
    with pytest.raises(MeasurementError, match="never rises"):
        transmitter_figures(record, 1, FM)


def test_missing_trace_fails(tmp_path):
    time = np.linspace(0, STOP, 1000)
    record = read_record(write_raw(tmp_path / "a.raw", time, {"v(outp)": time}))
    with pytest.raises(MeasurementError, match="no trace"):
        transmitter_figures(record, 1, FM, start=1e-6)
