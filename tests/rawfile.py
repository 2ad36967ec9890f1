"""Writes ngspice binary raw files of known signals for the measurement tests."""

import numpy as np


def write_raw(path, time, traces):
    names = list(traces)
    kinds = {"v": "voltage", "i": "current"}
    header = [
        "Title: mudtone measurement test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {len(time)}",
        "Variables:",
        "\t0\ttime\ttime",
        *(f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names, 1)),
        "Binary:",
    ]
    rows = np.column_stack([time, *(traces[name] for name in names)]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(rows.tobytes())
    return path
