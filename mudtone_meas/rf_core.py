"""Figures of the RF core alone from its differential output, its V2 inputs and the Q sign."""

from dataclasses import dataclass

import numpy as np

from .record import MeasurementError
from .spectrum import tone_bins
from .transmitter import SPAN, db

CARRIER_RATIO = 64
TEST_TONE = 416e6 / CARRIER_RATIO
# At 16 points a carrier period the mixer's 15th and 17th harmonics fold onto the image bin near
# -65 dBc, so the record is resampled far more finely than the whole modulator's.
POINTS_PER_CARRIER = 256

# The first record ends GUARD tone periods before the sel swap. The second starts SETTLE_CARRIERS
# carrier periods after it, and the deck's stop time follows the same count.
GUARD = 0.01
SETTLE_CARRIERS = 16
INPUTS = ("v(vi2p)", "v(vi2n)", "v(vq2p)", "v(vq2n)")


@dataclass
class CoreFigures:
    tone_ok: int
    sideband_dbc: float
    carrier_dbc: float
    amplitude_mv: float
    input_mv: float

    def lines(self, suffix=""):
        return [
            f"tone_ok{suffix} = {self.tone_ok}",
            f"sideband_dbc{suffix} = {self.sideband_dbc:.4f}",
            f"carrier_dbc{suffix} = {self.carrier_dbc:.4f}",
            f"amplitude_mv{suffix} = {self.amplitude_mv:.4f}",
            f"input_mv{suffix} = {self.input_mv:.4f}",
        ]


def symbol_figures(record, data, fm, start, outputs=("v(outp)", "v(outn)"), inputs=INPUTS):
    """Figures over one tone period from start; data 1 wants fc + fm, data 0 wants fc - fm."""
    if data not in (0, 1):
        raise MeasurementError(f"data must be 0 or 1, not {data}")
    window = record.window([*outputs, *inputs], start, 1 / fm, CARRIER_RATIO * POINTS_PER_CARRIER)
    bins = np.abs(tone_bins(window[outputs[0]] - window[outputs[1]]))
    side = 1 if data else -1
    wanted = bins[CARRIER_RATIO + side]
    image = bins[CARRIER_RATIO - side]
    if wanted <= 0:
        raise MeasurementError("the wanted bin is empty")
    span = np.arange(CARRIER_RATIO - SPAN, CARRIER_RATIO + SPAN + 1)
    strongest = span[np.argmax(bins[span])]
    in_phase = abs(tone_bins(window[inputs[0]] - window[inputs[1]])[1])
    quadrature = abs(tone_bins(window[inputs[2]] - window[inputs[3]])[1])
    return CoreFigures(
        tone_ok=int(strongest == CARRIER_RATIO + side),
        sideband_dbc=db(wanted / max(image, 1e-30)),
        carrier_dbc=db(max(bins[CARRIER_RATIO], 1e-30) / wanted),
        amplitude_mv=float(wanted * 1e3),
        input_mv=float((in_phase + quadrature) / 2 * 1e3),
    )


def symbol_starts(record, fm, swap="v(sel)"):
    """Start time and data bit of each record: the first ends at the one swap of sel, the second
    starts SETTLE_CARRIERS carrier periods after it. Sel low (straight Q) carries data 0."""
    sel = record.trace(swap)
    low, high = float(np.min(sel)), float(np.max(sel))
    if high - low < 0.5:
        raise MeasurementError(f"{swap} never swaps")
    level = (low + high) / 2
    flips = record.crossings(swap, level, record.time[0])
    if len(flips) != 1:
        raise MeasurementError(f"{swap} swaps {len(flips)} times, not once")
    starts = (flips[0] - (GUARD + 1) / fm, flips[0] + SETTLE_CARRIERS / (CARRIER_RATIO * fm))
    return [(start, int(np.interp(start + 0.5 / fm, record.time, sel) > level)) for start in starts]


def core_figures(record, fm=TEST_TONE, swap="v(sel)"):
    """Figures of both symbols and their worse, keyed by data bit (None for the worse)."""
    symbols = {}
    for start, data in symbol_starts(record, fm, swap):
        if data in symbols:
            raise MeasurementError(f"both records carry data {data}")
        symbols[data] = symbol_figures(record, data, fm, start)
    zero, one = symbols[0], symbols[1]
    symbols[None] = CoreFigures(
        tone_ok=min(zero.tone_ok, one.tone_ok),
        sideband_dbc=min(zero.sideband_dbc, one.sideband_dbc),
        carrier_dbc=max(zero.carrier_dbc, one.carrier_dbc),
        amplitude_mv=min(zero.amplitude_mv, one.amplitude_mv),
        input_mv=min(zero.input_mv, one.input_mv),
    )
    return symbols


def core_lines(symbols):
    lines = symbols[None].lines()
    for data in (0, 1):
        lines += symbols[data].lines(f"_{data}")
    return lines
