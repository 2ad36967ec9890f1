"""A long pseudo-random data record through the carrier-rate model, both ranges."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mudtone_meas.record import MeasurementError, read_record

from . import deck
from .agreement import FIT_DECK
from .fit import FIRST_EDGE, fit

RECORD_DECK = deck.ROOT / "benches" / "model" / "model_record.sp"
SHAPER = deck.ROOT / "build" / "merged" / "shaper.spice"
CARRIER = 416e6
TONES = {1: 1.625e6, 0: 81.25e3}
# one tone period a symbol in the narrow range keeps its 3.3 ms record near 20 minutes
SYMBOL_PERIODS = {1: 2, 0: 1}
SYMBOLS = 256
POINTS = 16
# Time steps a carrier period: 32 reads the wide-range sideband within 0.02 dB of 64, 16 only
# within 0.5 dB, which the narrow range must accept to stay near 20 minutes.
STEPS = {1: 32, 0: 16}
SEED = 1625
SPAN = 4
PLOT_SYMBOLS = 24
# the logic moves sel 2.5 tone periods after DATA, on a rising BBI edge
SYNCHRONISER = 2.5
FIRST_FLIP = 6.5


@dataclass
class Symbol:
    bit: int
    start: float
    sel_ok: bool
    tone_ok: bool
    sideband_dbc: float


def data_bits(count=SYMBOLS, seed=SEED):
    return [int(bit) for bit in np.random.default_rng(seed).integers(0, 2, count)]


def data_file(bits, fm, periods):
    """d_source lines: the first bit from time zero, each later one half a tone period before the
    rising BBI edge that is to carry it to sel."""
    lines = [f"0 {bits[0]}s"]
    for index, bit in enumerate(bits[1:], 1):
        lines.append(f"{FIRST_EDGE + (FIRST_FLIP + periods * (index - 1)) / fm:.12e} {bit}s")
    return "\n".join(lines) + "\n"


def symbol_starts(count, fm, periods):
    return [FIRST_EDGE + (FIRST_FLIP + SYNCHRONISER + periods * (index - 1)) / fm for index in range(count)]


def read_columns(path):
    """Time and traces of a binary ngspice raw file, mapped from disk rather than read."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no raw file at {path}")
    with open(path, "rb") as handle:
        header = b""
        while not header.endswith(b"Binary:\n"):
            line = handle.readline()
            if not line:
                raise MeasurementError(f"{path} has no binary section")
            header += line
        offset = handle.tell()
    text = header.decode(errors="replace")
    fields = dict(line.split(":", 1) for line in text.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} has no variable or point count") from None
    names = [line.split()[1].lower() for line in text.split("\nVariables:", 1)[1].splitlines()[1:variables + 1]]
    if path.stat().st_size < offset + points * variables * 8:
        raise MeasurementError(f"{path} is shorter than its {points} points")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, variables))
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if "time" not in columns:
        raise MeasurementError(f"{path} has no time axis")
    return columns


def symbol_figures(columns, start, length, bit, fm, threshold):
    """Bins from fc - SPAN fm to fc + SPAN fm over one symbol, resampled at POINTS a carrier period."""
    time = columns["time"]
    first, last = np.searchsorted(time, [start, start + length])
    if first == 0 or last >= time.size:
        raise MeasurementError(f"the record does not cover the symbol at {start:.4g} s")
    span = slice(first - 1, last + 1)
    count = int(round(length * CARRIER)) * POINTS
    grid = start + np.arange(count) * (length / count)
    output = np.interp(grid, time[span], columns["v(out)"][span])
    sel = np.interp(start + length / 2, time[span], columns["v(sel)"][span]) > threshold
    offsets = np.arange(-SPAN, SPAN + 1)
    phases = 2 * np.pi * np.outer(CARRIER + offsets * fm, grid - start)
    bins = np.abs(np.exp(-1j * phases) @ output) * 2 / count
    side = 1 if bit else -1
    wanted, image = bins[SPAN + side], bins[SPAN - side]
    return Symbol(bit, start, bool(sel) == bool(bit), int(np.argmax(bins)) == SPAN + side,
                  float(20 * np.log10(wanted / max(image, 1e-30))))


def instantaneous_frequency(columns, start, stop, fm):
    """Output frequency against the carrier, in tone frequencies, one value a carrier period."""
    time = columns["time"]
    first, last = np.searchsorted(time, [start, stop])
    periods = int((stop - start) * CARRIER)
    grid = start + np.arange(periods * POINTS) / (CARRIER * POINTS)
    output = np.interp(grid, time[first - 1:last + 1], columns["v(out)"][first - 1:last + 1])
    envelope = (output * np.exp(-2j * np.pi * CARRIER * grid)).reshape(periods, POINTS).mean(axis=1)
    phase = np.unwrap(np.angle(envelope))
    return grid[::POINTS][1:], np.diff(phase) * CARRIER / (2 * np.pi * fm)


def fit_header(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not kit.is_file():
        raise MeasurementError(f"no kit library at {kit}")
    header = folder / "header.spice"
    header.write_text(f"* typical corner, no mismatch\n.lib {kit} tt\n.temp 27\n.param vdd=1.8\n.param vddd=1.8\n")
    return header


def run_ranges(folder):
    """Fits at both ranges side by side, then both records side by side."""
    if not SHAPER.is_file():
        raise MeasurementError(f"{SHAPER} is not built (make extracted)")
    if not deck.OSDI.is_file():
        raise MeasurementError(f"{deck.OSDI} is not built (make model)")
    header = fit_header(folder)
    fits = {wide: deck.start(folder / f"fit_range_{wide}", deck.assemble(FIT_DECK, header, SHAPER, {"range": wide}))
            for wide in (1, 0)}
    cpu = {}
    for wide, run in fits.items():
        cpu[f"fit_{wide}"] = run.wait()[1]
    records, bits = {}, data_bits()
    for wide in (1, 0):
        fm = TONES[wide]
        model_fit = fit(read_record(folder / f"fit_range_{wide}" / "baseband_fit.raw"), fm)
        record_folder = folder / f"record_range_{wide}"
        record_folder.mkdir(parents=True, exist_ok=True)
        (record_folder / "data.txt").write_text(data_file(bits, fm, SYMBOL_PERIODS[wide]))
        params = {"range": wide, "symbols": len(bits), "symbol_periods": SYMBOL_PERIODS[wide], "points": STEPS[wide]}
        records[wide] = deck.start(record_folder, deck.assemble(RECORD_DECK, params=params, extra=model_fit.card()))
    for wide, run in records.items():
        cpu[f"record_{wide}"] = run.wait()[1]
    return bits, cpu


def measure(folder, bits, wide):
    fm = TONES[wide]
    periods = SYMBOL_PERIODS[wide]
    columns = read_columns(folder / f"record_range_{wide}" / "model_record.raw")
    threshold = float(np.max(columns["v(ready)"])) / 2
    if threshold < 0.25:
        raise MeasurementError("READY never rises in the record")
    sel = columns["v(sel)"]
    time = columns["time"]
    starts = symbol_starts(len(bits), fm, periods)
    # the logic's own delay, from the first sel edge after the first symbol
    after = np.flatnonzero((time > starts[0] + 0.5 / fm) & (np.abs(np.diff(sel > threshold, prepend=sel[0] > threshold)) > 0))
    delay = float(time[after[0]] - min(starts, key=lambda start: abs(start - time[after[0]]))) if after.size else 0.0
    symbols = [symbol_figures(columns, start + delay, periods / fm, bit, fm, threshold) for start, bit in zip(starts, bits)]
    return symbols, columns, delay


def plot(path, traces):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(traces), 1, figsize=(6.4, 1.9 * len(traces)), dpi=110)
    for axis, (label, (time, frequency, steps)) in zip(np.atleast_1d(axes), traces.items()):
        axis.plot(time, frequency, linewidth=0.6, color="tab:blue")
        axis.step(*steps, where="post", linewidth=0.8, color="tab:red", alpha=0.6)
        axis.set_ylim(-2.5, 2.5)
        axis.set_ylabel("(f - fc) / fm")
        axis.set_title(label, fontsize=9)
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[-1].set_xlabel("time (tone periods from the first symbol)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mudtone_model record")
    parser.add_argument("--out", default="build/record", help="run folder")
    parser.add_argument("--plot", default="doc/model_record.png", help="instantaneous frequency plot")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bits, cpu = run_ranges(folder)
        lines, traces = [], {}
        for wide in (1, 0):
            fm = TONES[wide]
            symbols, columns, delay = measure(folder, bits, wide)
            name = "wide" if wide else "narrow"
            right = [symbol.tone_ok and symbol.sel_ok for symbol in symbols]
            worst = min(symbols, key=lambda symbol: symbol.sideband_dbc)
            lines += [
                f"{name}_symbols = {len(symbols)}",
                f"{name}_right_pct = {np.mean(right) * 100:.2f}",
                f"{name}_worst_sideband_dbc = {worst.sideband_dbc:.4f}",
                f"{name}_median_sideband_dbc = {np.median([symbol.sideband_dbc for symbol in symbols]):.4f}",
                f"{name}_sel_delay_ns = {delay * 1e9:.3f}",
                f"{name}_fit_cpu_min = {cpu[f'fit_{wide}'] / 60:.3f}",
                f"{name}_record_cpu_min = {cpu[f'record_{wide}'] / 60:.3f}",
            ]
            periods = SYMBOL_PERIODS[wide]
            origin = symbols[0].start
            stop = symbols[min(PLOT_SYMBOLS, len(symbols)) - 1].start + periods / fm
            time, frequency = instantaneous_frequency(columns, origin, stop, fm)
            edges = [(symbol.start - origin) * fm for symbol in symbols[:PLOT_SYMBOLS]]
            steps = (edges + [(stop - origin) * fm], [2 * symbol.bit - 1 for symbol in symbols[:PLOT_SYMBOLS]] + [2 * symbols[PLOT_SYMBOLS - 1].bit - 1])
            label = f"{name} range, fm = {fm / 1e3:g} kHz, {periods} tone period{'s' if periods > 1 else ''} a symbol"
            traces[label] = ((time - origin) * fm, frequency, steps)
            del columns
        plot(arguments.plot, traces)
    except (MeasurementError, deck.RunError, ValueError, OSError) as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
