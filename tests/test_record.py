import numpy as np
import pytest

from mudtone_meas import MeasurementError, read_record
from mudtone_meas.__main__ import main
from rawfile import write_raw


def good(path):
    time = np.linspace(0, 1e-6, 2001)
    return write_raw(path, time, {"v(a)": np.sin(time * 1e7), "i(vsense)": np.cos(time * 1e7)})


def test_reads_what_was_written(tmp_path):
    record = read_record(good(tmp_path / "a.raw"))
    assert record.time[-1] == pytest.approx(1e-6)
    assert record.trace("V(A)")[1000] == pytest.approx(np.sin(5.0))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no raw file"):
        read_record(tmp_path / "absent.raw")


def test_truncated_file_fails(tmp_path):
    path = good(tmp_path / "a.raw")
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(MeasurementError):
        read_record(path)


def test_garbled_header_fails(tmp_path):
    path = good(tmp_path / "a.raw")
    path.write_bytes(path.read_bytes().replace(b"No. Points: 2001", b"No. Points: 2x01"))
    with pytest.raises(MeasurementError):
        read_record(path)


def test_garbled_values_fail(tmp_path):
    path = good(tmp_path / "a.raw")
    data = bytearray(path.read_bytes())
    data[-8 * 500:-8 * 499] = b"\xff" * 8
    path.write_bytes(bytes(data))
    with pytest.raises(MeasurementError):
        read_record(path)


def test_text_in_place_of_raw_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("ngspice aborted\n")
    with pytest.raises(MeasurementError):
        read_record(path)


def test_command_fails_on_missing_raw(tmp_path, capsys):
    assert main(["transmitter", "--raw", str(tmp_path / "absent.raw"), "--data", "1"]) == 1
    assert "no raw file" in capsys.readouterr().err
