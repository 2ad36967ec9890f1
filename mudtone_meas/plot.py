"""Plots the output spectrum of tx_wide runs near the carrier: python3 -m mudtone_meas.plot RUNS PNG."""

import re
import sys
from pathlib import Path

import numpy as np

from .record import MeasurementError, read_record
from .transmitter import CARRIER_RATIO, output_bins

FM = 1.625e6
PERIODS = 2
SPAN = 8


def spectrum(path):
    bins, _ = output_bins(read_record(path), FM, PERIODS)
    carrier = CARRIER_RATIO * PERIODS
    offsets = np.arange(-SPAN * PERIODS, SPAN * PERIODS + 1)
    return offsets / PERIODS, 20 * np.log10(np.maximum(bins[carrier + offsets], 1e-12) / 1e-3)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m mudtone_meas.plot RUN_FOLDER PNG", file=sys.stderr)
        return 2
    runs = {}
    for path in sorted(Path(argv[0]).rglob("tx_wide.raw")):
        folder = path.parent.name
        found = re.search(r"data[=_](\d)", folder)
        rippled = re.search(r"ripple[=_][0.]*[1-9]", folder)
        if found and not rippled and "sample" not in folder and folder.startswith("tt"):
            runs.setdefault(int(found[1]), path)
    if sorted(runs) != [0, 1]:
        print(f"mudtone_meas.plot: no tx_wide runs for both symbols under {argv[0]}", file=sys.stderr)
        return 1

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    for axis, data in zip(axes, (0, 1)):
        try:
            offsets, levels = spectrum(runs[data])
        except MeasurementError as error:
            print(f"mudtone_meas.plot: {error}", file=sys.stderr)
            return 1
        axis.vlines(offsets, -120, levels, linewidth=1.5)
        axis.set_ylim(max(-120, levels.max() - 80), levels.max() + 5)
        axis.set_title(f"DATA = {data}")
        axis.set_xlabel("offset from fc (fm)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB relative to 1 mV peak diff.")
    figure.suptitle(f"tx_wide output spectrum, typical corner, from {argv[0]}", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=90)
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
