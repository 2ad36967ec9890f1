"""Wanted tone of the narrow range from short bursts of the running carrier."""

from dataclasses import dataclass

import numpy as np

from .record import MeasurementError
from .transmitter import ready_time

CARRIER = 416e6
POINTS_PER_CARRIER = 64
BURSTS = 3
# The outputs settle within a few carrier periods of a burst's start. Each burst's record starts at
# the edge SETTLE_CARRIERS periods in and holds RECORD_CARRIERS periods, and the burst must run one
# more edge so that the record ends before the carrier stops.
SETTLE_CARRIERS = 8
RECORD_CARRIERS = 16


@dataclass
class BurstFigures:
    amplitude_mv: float
    bursts_mv: list

    def lines(self):
        spread = 100 * (max(self.bursts_mv) - min(self.bursts_mv)) / self.amplitude_mv
        lines = [f"amplitude_mv = {self.amplitude_mv:.4f}", f"burst_spread_pct = {spread:.4f}"]
        lines += [f"amplitude_burst{index}_mv = {value:.4f}" for index, value in enumerate(self.bursts_mv, 1)]
        return lines


def burst_edges(record, fm, lo="v(lo90)", carrier=CARRIER):
    """Rising edges of the carrier phase lo, one list a burst, checked against the carrier period and
    against bursts a third of a tone period apart."""
    values = record.trace(lo)
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < 0.5:
        raise MeasurementError(f"{lo} never runs")
    edges = np.array(record.rises(lo, (low + high) / 2))
    period = 1 / carrier
    bursts = np.split(edges, np.flatnonzero(np.diff(edges) > 1.5 * period) + 1)
    if len(bursts) != BURSTS:
        raise MeasurementError(f"{lo} runs in {len(bursts)} bursts, not {BURSTS}")
    for index, burst in enumerate(bursts, 1):
        if burst.size < SETTLE_CARRIERS + RECORD_CARRIERS + 1:
            raise MeasurementError(f"burst {index} holds {burst.size} carrier periods, "
                                   f"short of {SETTLE_CARRIERS + RECORD_CARRIERS + 1}")
        steps = np.diff(burst)
        if np.max(np.abs(steps - period)) > 0.01 * period:
            raise MeasurementError(f"burst {index} does not run at {carrier / 1e6:g} MHz")
    gaps = np.diff([burst[0] for burst in bursts]) * fm
    if np.max(np.abs(gaps - 1 / BURSTS)) > 2 * period * fm:
        raise MeasurementError(f"the bursts start {', '.join(f'{gap:.4f}' for gap in gaps)} tone periods "
                               f"apart, not 1/{BURSTS} of a period")
    return bursts


def burst_figures(record, fm, outputs=("v(outp)", "v(outn)"), lo="v(lo90)", carrier=CARRIER):
    """Peak differential amplitude at the carrier over each burst's record, as the root mean square of
    one value a carrier period, and over all bursts. The wanted tone's beats against the carrier, the
    image and the 3fm spur take equally spaced phases in the three bursts and cancel in the mean square."""
    bursts = burst_edges(record, fm, lo, carrier)
    if bursts[0][0] < ready_time(record):
        raise MeasurementError("the first burst starts before READY")
    period = 1 / carrier
    turn = np.exp(-2j * np.pi * np.arange(POINTS_PER_CARRIER) / POINTS_PER_CARRIER)
    squares = []
    for burst in bursts:
        window = record.window(outputs, burst[SETTLE_CARRIERS], RECORD_CARRIERS * period,
                               RECORD_CARRIERS * POINTS_PER_CARRIER)
        differential = (window[outputs[0]] - window[outputs[1]]).reshape(RECORD_CARRIERS, POINTS_PER_CARRIER)
        phasors = 2 * differential @ turn / POINTS_PER_CARRIER
        squares.append(float(np.mean(np.abs(phasors) ** 2)))
    return BurstFigures(
        amplitude_mv=float(np.sqrt(np.mean(squares)) * 1e3),
        bursts_mv=[float(np.sqrt(square) * 1e3) for square in squares],
    )
