"""Figures of the whole modulator from its differential output, READY and analog supply."""

from dataclasses import dataclass

import numpy as np

from .record import MeasurementError
from .spectrum import tone_bins

CARRIER_RATIO = 256
POINTS_PER_CARRIER = 16
SPAN = 4


@dataclass
class TransmitterFigures:
    tone_ok: int
    sideband_dbc: float
    spur3_dbc: float
    ripple_spur_dbc: float
    amplitude_mv: float
    power_mw: float

    def lines(self):
        return [
            f"tone_ok = {self.tone_ok}",
            f"sideband_dbc = {self.sideband_dbc:.4f}",
            f"spur3_dbc = {self.spur3_dbc:.4f}",
            f"ripple_spur_dbc = {self.ripple_spur_dbc:.4f}",
            f"amplitude_mv = {self.amplitude_mv:.4f}",
            f"power_mw = {self.power_mw:.5f}",
        ]


def db(ratio):
    return float(20 * np.log10(ratio))


def record_start(record, ready="v(ready)", margin=0.1, fm=1.625e6):
    """READY's rising edge at half its high level, plus a margin in tone periods."""
    high = float(np.max(record.trace(ready)))
    if high < 0.5:
        raise MeasurementError(f"{ready} never rises (highest {high:.3g} V)")
    return record.crossing(ready, high / 2) + margin / fm


def output_bins(record, fm, periods=2, start=None, outputs=("v(outp)", "v(outn)"), extra=()):
    """Magnitudes of the differential output's bins over whole tone periods, and the resampled window."""
    if start is None:
        start = record_start(record, fm=fm)
    points = periods * CARRIER_RATIO * POINTS_PER_CARRIER
    window = record.window([*outputs, *extra], start, periods / fm, points)
    return np.abs(tone_bins(window[outputs[0]] - window[outputs[1]])), window


def transmitter_figures(record, data, fm, periods=2, start=None, outputs=("v(outp)", "v(outn)"),
                        supply=("v(vdda)", "i(vsense)")):
    """Figures over a coherent window of whole tone periods; data 1 wants fc + fm, data 0 wants fc - fm."""
    if data not in (0, 1):
        raise MeasurementError(f"data must be 0 or 1, not {data}")
    if periods % 2:
        raise MeasurementError("the window needs an even number of tone periods for the fm/2 ripple bins")
    bins, window = output_bins(record, fm, periods, start, outputs, supply)

    carrier = CARRIER_RATIO * periods
    side = 1 if data else -1
    wanted = bins[carrier + side * periods]
    image = bins[carrier - side * periods]
    spur3 = bins[carrier - side * 3 * periods]
    if wanted <= 0:
        raise MeasurementError("the wanted bin is empty")

    span = np.arange(carrier - SPAN * periods, carrier + SPAN * periods + 1)
    strongest = span[np.argmax(bins[span])]
    ripple_offsets = [odd * periods // 2 for odd in range(1, 2 * SPAN, 2)]
    ripple = max(bins[carrier + sign * offset] for offset in ripple_offsets for sign in (-1, 1))
    power = float(np.mean(window[supply[0]] * window[supply[1]]))
    return TransmitterFigures(
        tone_ok=int(strongest == carrier + side * periods),
        sideband_dbc=db(wanted / max(image, 1e-30)),
        spur3_dbc=db(max(spur3, 1e-30) / wanted),
        ripple_spur_dbc=db(max(ripple, 1e-30) / wanted),
        amplitude_mv=float(wanted * 1e3),
        power_mw=power * 1e3,
    )
