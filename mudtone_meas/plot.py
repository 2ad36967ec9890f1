"""Plots the output spectrum of a tx_wide run near the carrier: python3 -m mudtone_meas.plot RUNS PNG."""

import re
import sys
from pathlib import Path

import numpy as np

from .record import MeasurementError, read_record
from .transmitter import CARRIER_RATIO, output_bins, symbol_records

FM = 1.625e6
PERIODS = 2
SPAN = 8


def spectra(path):
    """Offsets from fc in tone periods and levels in dB re 1 mV of each symbol's record."""
    record = read_record(path)
    carrier = CARRIER_RATIO * PERIODS
    offsets = np.arange(-SPAN * PERIODS, SPAN * PERIODS + 1)
    levels = {}
    for start, data in symbol_records(record, FM, PERIODS):
        bins, _ = output_bins(record, FM, PERIODS, start)
        levels[data] = 20 * np.log10(np.maximum(bins[carrier + offsets], 1e-12) / 1e-3)
    return offsets / PERIODS, levels


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m mudtone_meas.plot RUN_FOLDER PNG", file=sys.stderr)
        return 2
    runs = [
        path for path in sorted(Path(argv[0]).rglob("tx_wide.raw"))
        if path.parent.name.startswith("tt") and not re.search(r"ripple|sample", path.parent.name)
    ]
    if not runs:
        print(f"mudtone_meas.plot: no tx_wide run at tt without ripple under {argv[0]}", file=sys.stderr)
        return 1
    try:
        offsets, levels = spectra(runs[0])
    except MeasurementError as error:
        print(f"mudtone_meas.plot: {error}", file=sys.stderr)
        return 1

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    for axis, data in zip(axes, (0, 1)):
        axis.vlines(offsets, -120, levels[data], linewidth=1.5)
        axis.set_ylim(max(-120, levels[data].max() - 90), levels[data].max() + 5)
        axis.set_title(f"DATA = {data}")
        axis.set_xlabel("offset from fc (fm)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB relative to 1 mV peak diff.")
    figure.suptitle(f"tx_wide output spectrum, {runs[0].parent.name} run", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=90)
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
