import re
from pathlib import Path

import numpy as np
import pytest

from mudtone_meas import MeasurementError, read_record, settling, two_symbol_figures
from mudtone_meas.__main__ import main
from mudtone_meas.transmitter import SETTLE
from rawfile import write_raw
from two_symbols import FC, FM, READY, SEL, STOP, SWAP

ROOT = Path(__file__).resolve().parent.parent


def mv(dbc, wanted=20.0):
    return wanted * 10 ** (dbc / 20)


def segments(path, parts, stop=STOP, first_data=0, swap_at=SWAP):
    """Differential output built from (start time, {k: mV peak}) parts, each tone at fc + k fm / 2 and
    held until the next part starts, with READY, DATA and sel as the deck drives them."""
    time = np.arange(0, stop, 1 / (FC * 32))
    differential = np.zeros_like(time)
    for index, (begin, tones) in enumerate(parts):
        end = parts[index + 1][0] if index + 1 < len(parts) else np.inf
        inside = (time >= begin) & (time < end)
        for half_offset, amplitude in tones.items():
            wave = amplitude * 1e-3 * np.cos(2 * np.pi * (FC + half_offset * FM / 2) * time + 0.3 * half_offset)
            differential += np.where(inside, wave, 0.0)
    swapped = time > swap_at
    traces = {
        "v(outp)": 1.1 + differential / 2,
        "v(outn)": 1.1 - differential / 2,
        "v(ready)": np.where(time > READY, 1.8, 0.0),
        "v(vdda)": np.full_like(time, 1.8),
        "i(vsense)": np.full_like(time, 0.4e-3),
        "v(data)": np.where(time > swap_at - 2.5 / FM, 1 - first_data, first_data) * 1.8,
        SEL: np.where(swapped, 1 - first_data, first_data) * 1.8,
    }
    return read_record(write_raw(path, time, traces))


def carriers(count):
    return count / FC


def test_settling_rows_follow_the_image_after_the_swap(tmp_path):
    # the image sits 30 dB under the tone for 32 carrier periods after the swap, then 60 dB
    # the output runs on unbroken through the swap, as it does in the circuit
    record = segments(tmp_path / "a.raw", [
        (0.0, {2: 20.0, -2: mv(-30)}),
        (SWAP + carriers(32), {2: 20.0, -2: mv(-60)}),
    ])
    data, rows = settling(record, FM, step=16)
    assert data == 1
    by_start = {row.carriers: row for row in rows}
    image = {0: (mv(-30) * 32 + mv(-60) * 224) / 256, 16: (mv(-30) * 16 + mv(-60) * 240) / 256,
             32: mv(-60), 48: mv(-60)}
    for start, level in image.items():
        assert by_start[start].sideband_dbc == pytest.approx(20 * np.log10(20.0 / level), abs=0.1)
    assert [row.carriers for row in rows] == list(range(0, rows[-1].carriers + 1, 16))


def test_settling_rows_follow_the_carrier(tmp_path):
    record = segments(tmp_path / "a.raw", [
        (0.0, {-2: 20.0, 0: mv(-30)}),
        (SWAP + carriers(64), {-2: 20.0, 0: mv(-50)}),
    ], first_data=1)
    data, rows = settling(record, FM, step=32, last=128)
    assert data == 0
    by_start = {row.carriers: row for row in rows}
    assert [row.carriers for row in rows] == [0, 32, 64, 96, 128]
    for start, level in ((0, (mv(-30) * 64 + mv(-50) * 192) / 256), (32, (mv(-30) * 32 + mv(-50) * 224) / 256),
                         (64, mv(-50))):
        assert by_start[start].carrier_dbc == pytest.approx(20 * np.log10(level / 20.0), abs=0.15)
    assert by_start[128].sideband_dbc > 100


def test_settling_rows_reach_the_end_of_the_record(tmp_path):
    record = segments(tmp_path / "a.raw", [(0.0, {-2: 20.0}), (SWAP, {2: 20.0})], stop=SWAP + 1.5 / FM + carriers(0.5))
    _, rows = settling(record, FM, step=1)
    assert rows[-1].carriers == 128


def test_first_period_after_the_swap(tmp_path):
    # the image steps down at the end of the second record's first period, so only that period reads 20 dBc
    second = SWAP + SETTLE / FM
    record = segments(tmp_path / "a.raw", [
        (0.0, {-2: 20.0, 2: mv(-60)}),
        (SWAP, {2: 20.0, -2: mv(-6), 0: mv(-40)}),
        (second, {2: 20.0, -2: mv(-20), 0: mv(-40)}),
        (second + 1 / FM, {2: 20.0, -2: mv(-60), 0: mv(-40)}),
    ])
    figures = two_symbol_figures(record, FM)
    assert figures.first.sideband_dbc == pytest.approx(20.0, abs=0.1)
    assert figures.first.carrier_dbc == pytest.approx(-40.0, abs=0.1)
    assert figures.symbols[1].sideband_dbc == pytest.approx(20 * np.log10(20.0 / ((mv(-20) + mv(-60)) / 2)), abs=0.1)

    # starting half a settle earlier, the window holds that much of the kicked segment
    early = two_symbol_figures(record, FM, settle=SETTLE / 2)
    kicked = SETTLE / 2
    image = kicked * mv(-6) + (1 - kicked) * mv(-20)
    assert early.first.sideband_dbc == pytest.approx(20 * np.log10(20.0 / image), abs=0.1)


def test_first_period_wants_the_second_symbol(tmp_path):
    record = segments(tmp_path / "a.raw", [(0.0, {2: 20.0, -2: mv(-30)}), (SWAP, {-2: 20.0, 2: mv(-45)})],
                      first_data=1)
    figures = two_symbol_figures(record, FM)
    assert figures.first.sideband_dbc == pytest.approx(45.0, abs=0.1)


def test_first_period_printed(tmp_path, capsys, monkeypatch):
    path = tmp_path / "tx_wide.raw"
    segments(path, [(0.0, {-2: 20.0, 2: mv(-50)}), (SWAP, {2: 20.0, -2: mv(-35), 0: mv(-25)})])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RIPPLE", raising=False)
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    assert main(["transmitter"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sideband_first_dbc"]) == pytest.approx(35.0, abs=0.1)
    assert float(printed["carrier_first_dbc"]) == pytest.approx(-25.0, abs=0.1)


def test_settling_printed(tmp_path, capsys):
    path = tmp_path / "tx_wide.raw"
    segments(path, [(0.0, {-2: 20.0}), (SWAP, {2: 20.0, -2: mv(-35)})])
    assert main(["settling", "--raw", str(path), "--step", "64", "--last", "128"]) == 0
    lines = capsys.readouterr().out.splitlines()
    table = [line.split() for line in lines if not line.startswith("#")][1:]
    assert [int(row[0]) for row in table] == [0, 64, 128]
    assert [float(row[1]) for row in table] == [0.0, 0.25, 0.5]
    assert all(float(row[2]) == pytest.approx(35.0, abs=0.1) for row in table)


def test_settling_on_a_record_short_of_a_period_fails(tmp_path):
    record = segments(tmp_path / "a.raw", [(0.0, {-2: 20.0}), (SWAP, {2: 20.0})], stop=SWAP + 0.9 / FM)
    with pytest.raises(MeasurementError, match="short of one whole period"):
        settling(record, FM)


def test_settling_without_a_swap_fails(tmp_path):
    record = segments(tmp_path / "a.raw", [(0.0, {-2: 20.0})], swap_at=STOP * 2)
    with pytest.raises(MeasurementError, match="never swaps"):
        settling(record, FM)


def test_settling_step_below_a_carrier_period_fails(tmp_path):
    record = segments(tmp_path / "a.raw", [(0.0, {-2: 20.0}), (SWAP, {2: 20.0})])
    with pytest.raises(MeasurementError, match="whole carrier period"):
        settling(record, FM, step=0)


def test_first_period_cut_short_fails(tmp_path):
    record = segments(tmp_path / "a.raw", [(0.0, {-2: 20.0}), (SWAP, {2: 20.0})], stop=SWAP + 1.8 / FM)
    with pytest.raises(MeasurementError, match="not the window"):
        two_symbol_figures(record, FM, periods=2, settle=1.0)


def test_settling_missing_trace_fails(tmp_path):
    time = np.linspace(0, STOP, 1000)
    ready = np.where(time > READY, 1.8, 0.0)
    record = read_record(write_raw(tmp_path / "a.raw", time, {"v(outp)": time, "v(outn)": time, "v(ready)": ready}))
    with pytest.raises(MeasurementError, match="no trace"):
        settling(record, FM)


def test_settling_missing_or_garbled_raw_fails(tmp_path, capsys):
    assert main(["settling", "--raw", str(tmp_path / "none.raw")]) == 1
    garbled = tmp_path / "tx_wide.raw"
    garbled.write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n\x00\x01")
    assert main(["settling", "--raw", str(garbled)]) == 1
    assert "mudtone_meas:" in capsys.readouterr().err


def test_decks_stop_after_the_second_record():
    pins = (ROOT / "benches" / "pins.spice").read_text()
    settle = re.search(r"^\.param settle=(\S+)$", pins, re.MULTILINE)
    assert settle is not None
    assert float(settle.group(1)) == SETTLE
    assert re.search(r"^\.param tend=\{tflip \+ \(2\.5 \+ settle \+ 2\.1\)\*tbb\}$", pins, re.MULTILINE)
    for deck in ("tx_wide.sp", "model/model_tx.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert ".csparam tstop={tend}" in text.splitlines(), deck
    # the fit deck stops a tenth of a period after the I record that follows its carrier turn
    text = (ROOT / "benches" / "model" / "baseband_fit.sp").read_text()
    assert ".csparam tstop={lo_turn + lo_turn_width + 3.1*tbb}" in text.splitlines()
