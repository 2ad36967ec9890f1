import numpy as np
import pytest

from mudtone_meas import MeasurementError
from mudtone_model import datarecord
from rawfile import write_raw

FM = 1.625e6


def tone_record(path, bits, image=0.01, periods=2):
    """A differential output that moves to fc + fm for a one and fc - fm for a zero, with an image."""
    starts = datarecord.symbol_starts(len(bits), FM, periods)
    stop = starts[-1] + (periods + 0.1) / FM
    time = np.arange(0, stop, 1 / (datarecord.CARRIER * 16))
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(bits) - 1)
    side = np.where(np.asarray(bits)[index] == 1, 1.0, -1.0)
    angle = 2 * np.pi * datarecord.CARRIER * time
    tone = 2 * np.pi * FM * time
    output = 0.02 * (np.cos(angle + side * tone) + image * np.cos(angle - side * tone))
    traces = {"v(out)": output, "v(sel)": 1.8 * np.asarray(bits)[index], "v(ready)": np.full_like(time, 1.8)}
    return write_raw(path, time, traces), starts


def test_known_sideband(tmp_path):
    bits = [0, 1, 1, 0]
    path, starts = tone_record(tmp_path / "a.raw", bits)
    columns = datarecord.read_columns(path)
    for start, bit in zip(starts, bits):
        symbol = datarecord.symbol_figures(columns, start, 2 / FM, bit, FM, 0.9)
        assert symbol.tone_ok and symbol.sel_ok
        assert symbol.sideband_dbc == pytest.approx(40.0, abs=0.05)


def test_swapped_bit_is_wrong(tmp_path):
    path, starts = tone_record(tmp_path / "a.raw", [0, 1])
    columns = datarecord.read_columns(path)
    symbol = datarecord.symbol_figures(columns, starts[1], 2 / FM, 0, FM, 0.9)
    assert not symbol.tone_ok and not symbol.sel_ok
    assert symbol.sideband_dbc == pytest.approx(-40.0, abs=0.05)


def test_data_file_leads_sel_by_the_synchroniser():
    lines = datarecord.data_file([1, 0, 1], FM, 2).splitlines()
    assert lines[0] == "0 1s"
    flip = float(lines[1].split()[0])
    assert datarecord.symbol_starts(3, FM, 2)[1] - flip == pytest.approx(2.5 / FM)
    assert datarecord.data_bits(8) == datarecord.data_bits(8)


def test_short_garbled_and_missing_raw_fail(tmp_path):
    path, starts = tone_record(tmp_path / "a.raw", [0, 1])
    columns = datarecord.read_columns(path)
    with pytest.raises(MeasurementError):
        datarecord.symbol_figures(columns, starts[1] + 1 / FM, 2 / FM, 1, FM, 0.9)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(MeasurementError):
        datarecord.read_columns(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Points: 3\n")
    with pytest.raises(MeasurementError):
        datarecord.read_columns(garbled)
    with pytest.raises(MeasurementError):
        datarecord.read_columns(tmp_path / "missing.raw")
