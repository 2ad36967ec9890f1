"""Draws the datasheet's plots from the run folders of a sign-off run."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .plot import spectra
from .record import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
PLOTS = ("spectrum", "sideband", "mismatch", "layout")
SAMPLES = 8
SIDEBAND_LIMIT = 30.0
SPAN = 4
SIZE = (8, 5)
DPI = 100
YIELD_CSV = "yield_draws.csv"
YIELD_COLUMNS = ("gain_error_pct", "phase_error_deg", "sideband_dbc")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class Runs:
    """Runs of one or more run folders, looked up by bench and point (tt, tt_ripple_0.02, tt_sample_3).

    A whole signoff run keeps every bench and corner under one folder's spec/, while each signoff sim
    --out folder holds only the bench and corners it was given, so several of those can stand together.
    """

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        if not self.folders:
            raise MeasurementError("no run folder given")
        for folder in self.folders:
            if not (folder / "spec").is_dir():
                raise MeasurementError(f"{folder} is not a signoff run folder (it has no spec/)")

    def where(self):
        return ", ".join(str(folder) for folder in self.folders)

    def point(self, bench, point):
        found = [folder / "spec" / bench / point for folder in self.folders]
        found = [path for path in found if path.is_dir()]
        if not found:
            raise MeasurementError(f"no {bench} run at {point} in {self.where()}")
        if len(found) > 1:
            raise MeasurementError(f"{bench} at {point} stands in more than one run folder: "
                                   f"{', '.join(map(str, found))}")
        return found[0]

    def samples(self, bench, corner):
        found = sorted(
            (path for folder in self.folders for path in (folder / "spec" / bench).glob(f"{corner}_sample_*")),
            key=lambda path: int(path.name.rsplit("_", 1)[1]),
        )
        if len(found) != SAMPLES:
            raise MeasurementError(f"{len(found)} {bench} mismatch samples at {corner} in {self.where()}, "
                                   f"not {SAMPLES}")
        return found

    def figure(self, folder, name):
        log = folder / "post.log"
        if not log.is_file():
            raise MeasurementError(f"{folder} has no post.log, so its figures were never printed")
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
        if name not in figures:
            raise MeasurementError(f"{log} prints no {name}")
        try:
            value = float(figures[name])
        except ValueError:
            raise MeasurementError(f"{log} prints {name} = {figures[name]}, not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{log} prints {name} = {value}")
        return value

    def raw(self, bench, point):
        path = self.point(bench, point) / f"{bench}.raw"
        if not path.is_file():
            raise MeasurementError(f"no raw file at {path}")
        return path

    def layout(self, cell):
        found = [folder / "cells" / cell / "flat.gds" for folder in self.folders]
        found = [path for path in found if path.is_file()]
        if not found:
            raise MeasurementError(f"no layout of {cell} (cells/{cell}/flat.gds) in {self.where()}")
        return found[0]


def yield_draws(runs):
    """Gain error, phase error and sideband of every model draw, one row a draw."""
    found = [folder / "spec/model_yield/tt" / YIELD_CSV for folder in runs.folders]
    found = [path for path in found if path.is_file()]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} files of model draws (spec/model_yield/tt/{YIELD_CSV}, written by "
                               f"the model_yield bench) in {runs.where()}, not one")
    path = found[0]
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in YIELD_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise MeasurementError(f"{path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise MeasurementError(f"{path} holds no draws")
    try:
        draws = np.array([[float(row[name]) for name in YIELD_COLUMNS] for row in rows])
    except (TypeError, ValueError):
        raise MeasurementError(f"{path} has a row that is not three numbers") from None
    if not np.all(np.isfinite(draws)):
        raise MeasurementError(f"{path} has a value that is not finite")
    return {name: draws[:, index] for index, name in enumerate(YIELD_COLUMNS)}


def corner_sidebands(runs, corners):
    return {corner: [runs.figure(runs.point("tx_wide", corner), f"sideband_dbc_{data}") for data in (0, 1)]
            for corner in corners}


def sample_sidebands(runs):
    return [runs.figure(folder, "sideband_dbc") for folder in runs.samples("tx_wide", "tt")]


def new_figure(columns=1):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 10})
    return plt.subplots(1, columns, figsize=SIZE, sharey=True, squeeze=False)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    print(f"wrote {path}")


def plot_spectrum(runs, corners, commit, path):
    levels = {corner: spectra(runs.raw("tx_wide", corner)) for corner in corners}
    figure, axes = new_figure(len(corners))
    for axis, corner in zip(axes[0], corners):
        offsets, symbols = levels[corner]
        shown = np.abs(offsets) <= SPAN
        for data, shift, colour in ((0, -0.08, "tab:blue"), (1, 0.08, "tab:orange")):
            wanted = symbols[data][np.argmin(np.abs(offsets - (1 if data else -1)))]
            dbc = symbols[data][shown] - wanted
            axis.vlines(offsets[shown] + shift, -100, dbc, colors=colour, linewidth=1.6, label=f"DATA = {data}")
        axis.axhline(-SIDEBAND_LIMIT, color="tab:red", linestyle="--", linewidth=1)
        axis.set_ylim(-90, 5)
        axis.set_xticks(range(-SPAN, SPAN + 1))
        axis.set_title(corner)
        axis.set_xlabel("offset from fc (fm)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("dBc (wanted tone of each symbol)")
    axes[0][0].legend(loc="upper left", fontsize=8)
    figure.suptitle(f"tx_wide output spectrum without ripple, run on commit {commit}")
    save(figure, path)


def plot_sideband(runs, corners, commit, path):
    sidebands = corner_sidebands(runs, corners)
    figure, axes = new_figure()
    axis = axes[0][0]
    places = np.arange(len(corners))
    for data, shift, colour in ((0, -0.2, "tab:blue"), (1, 0.2, "tab:orange")):
        heights = [sidebands[corner][data] for corner in corners]
        bars = axis.bar(places + shift, heights, width=0.38, color=colour, label=f"DATA = {data}")
        axis.bar_label(bars, fmt="%.1f", fontsize=9)
    axis.axhline(SIDEBAND_LIMIT, color="tab:red", linestyle="--", linewidth=1, label="limit, 30 dBc")
    axis.set_xticks(places, corners)
    axis.set_ylabel("unwanted sideband (dBc)")
    axis.set_ylim(0, max(max(values) for values in sidebands.values()) + 18)
    axis.legend(loc="upper center", ncol=3, fontsize=9)
    axis.grid(axis="y", alpha=0.3)
    figure.suptitle(f"tx_wide sideband suppression by corner and symbol, run on commit {commit}")
    save(figure, path)


def plot_mismatch(runs, commit, path):
    draws = yield_draws(runs)
    transistors = sample_sidebands(runs)
    model = draws["sideband_dbc"]
    passing = 100 * np.mean(model >= SIDEBAND_LIMIT)
    figure, axes = new_figure()
    axis = axes[0][0]
    counts, _, _ = axis.hist(model, bins=40, color="tab:gray",
                             label=f"model, {model.size} draws ({passing:.1f}% at 30 dBc or more)")
    marks = np.full(len(transistors), 1.1 * counts.max())
    axis.plot(transistors, marks, "v", color="tab:blue", markersize=10,
              label=f"transistors, {len(transistors)} draws (worse symbol)")
    axis.axvline(SIDEBAND_LIMIT, color="tab:red", linestyle="--", linewidth=1, label="30 dBc")
    axis.set_ylim(0, 1.35 * counts.max())
    axis.set_xlabel("unwanted sideband at tt (dBc)")
    axis.set_ylabel("model draws")
    axis.legend(loc="upper right", fontsize=9)
    axis.grid(alpha=0.3)
    figure.suptitle(f"Mismatch draws at tt, model against transistors, run on commit {commit}")
    save(figure, path)


def plot_layout(runs, path):
    width, height = (int(inches * DPI) for inches in SIZE)
    script = ROOT / "layout" / "plot_shaper.py"
    done = subprocess.run([sys.executable, str(script), str(width), str(height), str(runs.layout("shaper")), str(path)])
    if done.returncode:
        raise MeasurementError(f"{script.name} exited with {done.returncode}")


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mudtone_meas.datasheet")
    parser.add_argument("runs", nargs="+", metavar="RUN",
                        help="folder of a signoff run (build/signoff/mudtone), or several signoff sim --out folders")
    parser.add_argument("--commit", required=True, help="commit that the runs simulated, named in every title")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--plots", nargs="+", default=list(PLOTS), choices=PLOTS)
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    drawings = {
        "spectrum": lambda runs: plot_spectrum(runs, arguments.corners, arguments.commit, out / "spectrum_corners.png"),
        "sideband": lambda runs: plot_sideband(runs, arguments.corners, arguments.commit, out / "sideband_corners.png"),
        "mismatch": lambda runs: plot_mismatch(runs, arguments.commit, out / "mismatch_draws.png"),
        "layout": lambda runs: plot_layout(runs, out / "shaper_layout.png"),
    }
    try:
        runs = Runs(arguments.runs)
    except MeasurementError as error:
        print(f"mudtone_meas.datasheet: {error}", file=sys.stderr)
        return 1

    # draw every plot that can be drawn, then fail if any could not
    failed = []
    for name in arguments.plots:
        try:
            drawings[name](runs)
        except MeasurementError as error:
            print(f"mudtone_meas.datasheet: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"mudtone_meas.datasheet: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
