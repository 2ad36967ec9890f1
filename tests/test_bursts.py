import numpy as np
import pytest

from mudtone_meas import MeasurementError, read_record
from mudtone_meas.__main__ import main
from mudtone_meas.bursts import RECORD_CARRIERS, SETTLE_CARRIERS, burst_figures
from rawfile import write_raw

FM = 81.25e3
FC = 5120 * FM
READY = 86e-6
FIRST = 110e-6
CARRIERS = SETTLE_CARRIERS + RECORD_CARRIERS + 1
POINTS = 128


def bursts_of(path, tones_mv, offsets=(0, 1 / 3, 2 / 3), carriers=CARRIERS, carrier=FC, ready_at=READY):
    """Output tones at fc + k fm (k: amplitude in mV peak differential) while the carrier runs in bursts
    that start offsets tone periods after FIRST, and a baseband tone between the bursts."""
    starts = [np.floor((FIRST + offset / FM) * FC) / FC for offset in offsets]
    dense = [start + np.arange(carriers * POINTS) / (carrier * POINTS) for start in starts]
    time = np.union1d(np.arange(0, starts[-1] + (carriers + 2) / carrier, 20e-9), np.concatenate(dense))
    running = np.zeros(time.shape, dtype=bool)
    for start in starts:
        running |= (time >= start) & (time < start + carriers / carrier)
    output = 30e-3 * np.cos(2 * np.pi * FM * time)
    tones = np.zeros_like(time)
    for offset, amplitude in tones_mv.items():
        tones += amplitude * 1e-3 * np.cos(2 * np.pi * (FC + offset * FM) * time + 0.7 * offset + 0.2)
    output = np.where(running, tones, output)
    quarter = np.zeros_like(time)
    for start in starts:
        phase = (time - start) * carrier
        quarter += (phase >= 0) & (phase < carriers) & (np.mod(phase, 1) >= 0.25) & (np.mod(phase, 1) < 0.5)
    traces = {
        "v(outp)": 1.2 + output / 2,
        "v(outn)": 1.2 - output / 2,
        "v(ready)": np.where(time > ready_at, 1.8, 0.0),
        "v(lo90)": quarter * 1.8,
    }
    return read_record(write_raw(path, time, traces))


def test_wanted_tone_beats_cancel(tmp_path):
    spur, carrier, image = (20.0 * 10 ** (level / 20) for level in (-30, -35, -40))
    record = bursts_of(tmp_path / "a.raw", {1: 20.0, -3: spur, 0: carrier, -1: image})
    figures = burst_figures(record, FM)
    assert figures.amplitude_mv == pytest.approx(20.0, rel=2e-3)
    assert max(figures.bursts_mv) - min(figures.bursts_mv) > 0.03 * 20.0


def test_amplitude_is_peak_differential(tmp_path):
    record = bursts_of(tmp_path / "a.raw", {-1: 10.0})
    assert burst_figures(record, FM).amplitude_mv == pytest.approx(10.0, rel=1e-3)


def test_short_burst_fails(tmp_path):
    record = bursts_of(tmp_path / "a.raw", {1: 20.0}, carriers=CARRIERS - 4)
    with pytest.raises(MeasurementError, match="short of"):
        burst_figures(record, FM)


def test_missing_burst_fails(tmp_path):
    record = bursts_of(tmp_path / "a.raw", {1: 20.0}, offsets=(0, 1 / 3))
    with pytest.raises(MeasurementError, match="2 bursts"):
        burst_figures(record, FM)


def test_uneven_bursts_fail(tmp_path):
    record = bursts_of(tmp_path / "a.raw", {1: 20.0}, offsets=(0, 1 / 4, 2 / 3))
    with pytest.raises(MeasurementError, match="apart"):
        burst_figures(record, FM)


def test_wrong_carrier_fails(tmp_path):
    record = bursts_of(tmp_path / "a.raw", {1: 20.0}, carrier=0.9 * FC)
    with pytest.raises(MeasurementError, match="does not run"):
        burst_figures(record, FM)


def test_burst_before_ready_fails(tmp_path):
    record = bursts_of(tmp_path / "a.raw", {1: 20.0}, ready_at=FIRST + 1e-6)
    with pytest.raises(MeasurementError, match="before READY"):
        burst_figures(record, FM)


def test_static_carrier_fails(tmp_path):
    time = np.linspace(0, 120e-6, 1000)
    traces = {"v(outp)": time, "v(outn)": time, "v(ready)": time, "v(lo90)": np.zeros_like(time)}
    record = read_record(write_raw(tmp_path / "a.raw", time, traces))
    with pytest.raises(MeasurementError, match="never runs"):
        burst_figures(record, FM)


def test_main_prints_amplitude(tmp_path, capsys, monkeypatch):
    bursts_of(tmp_path / "tx_narrow.raw", {1: 20.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    assert main(["bursts"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["amplitude_mv"]) == pytest.approx(20.0, rel=1e-3)


def test_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["bursts"]) == 1


def test_garbled_raw_fails(tmp_path, monkeypatch):
    (tmp_path / "tx_narrow.raw").write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n\x00\x01")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["bursts"]) == 1
