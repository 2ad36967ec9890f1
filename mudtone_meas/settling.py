"""Sideband and carrier of a one-period window against its start after the sel swap."""

from dataclasses import dataclass

import numpy as np

from .record import MeasurementError
from .transmitter import CARRIER_RATIO, period_figures, symbol_records


@dataclass
class SettlingRow:
    carriers: int
    sideband_dbc: float
    carrier_dbc: float


def settling(record, fm, step=8, last=None, **names):
    """One row every step carrier periods from the swap, up to last carrier periods or to the last
    whole tone period that the record holds."""
    if step < 1:
        raise MeasurementError(f"the step must be a whole carrier period or more, not {step}")
    (_, _), (swapped_at, data) = symbol_records(record, fm, settle=0.0, **names)
    carrier_period = 1 / (CARRIER_RATIO * fm)
    room = int(np.floor((record.time[-1] - swapped_at - 1 / fm) / carrier_period + 1e-9))
    if room < 0:
        raise MeasurementError(
            f"the record ends {(record.time[-1] - swapped_at) * fm:.3f} tone periods after the swap, "
            "short of one whole period"
        )
    if last is not None:
        room = min(room, last)
    rows = []
    for carriers in range(0, room + 1, step):
        figures = period_figures(record, data, fm, swapped_at + carriers * carrier_period)
        rows.append(SettlingRow(carriers, figures.sideband_dbc, figures.carrier_dbc))
    return data, rows


def settling_lines(data, rows):
    lines = [f"# data {data} after the swap; window start after the swap in carrier and tone periods",
             "carriers  periods  sideband_dbc  carrier_dbc"]
    for row in rows:
        lines.append(f"{row.carriers:8d}  {row.carriers / CARRIER_RATIO:7.4f}  {row.sideband_dbc:12.4f}  "
                     f"{row.carrier_dbc:11.4f}")
    return lines
