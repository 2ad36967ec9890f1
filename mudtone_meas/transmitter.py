"""Figures of the whole modulator from its differential output, READY, the data pin and the Q sign."""

from dataclasses import dataclass

import numpy as np

from .record import MeasurementError
from .spectrum import tone_bins

CARRIER_RATIO = 256
POINTS_PER_CARRIER = 16
SPAN = 4

# The first record ends GUARD tone periods before the sel swap and must start within
# START_TOLERANCE of READY. The second starts SETTLE periods (sixteen carrier periods) after the
# swap, which sits after the Gm stages and moves no stored charge. The decks' stop time follows
# the settle parameter of the pin drivers, which must hold the same value.
GUARD = 0.01
SETTLE = 0.0625
START_TOLERANCE = 0.05
SYNCHRONISER = 3


@dataclass
class TransmitterFigures:
    tone_ok: int
    sideband_dbc: float
    spur3_dbc: float
    ripple_spur_dbc: float
    carrier_dbc: float
    amplitude_mv: float
    power_mw: float

    def lines(self, suffix="", floor=False):
        lines = [
            f"tone_ok{suffix} = {self.tone_ok}",
            f"sideband_dbc{suffix} = {self.sideband_dbc:.4f}",
            f"spur3_dbc{suffix} = {self.spur3_dbc:.4f}",
            f"ripple_spur_dbc{suffix} = {self.ripple_spur_dbc:.4f}",
            f"carrier_dbc{suffix} = {self.carrier_dbc:.4f}",
            f"amplitude_mv{suffix} = {self.amplitude_mv:.4f}",
            f"power_mw{suffix} = {self.power_mw:.5f}",
        ]
        if floor:
            # without ripple the half-integer bins hold only numerical error
            lines.append(f"floor_dbc{suffix} = {self.ripple_spur_dbc:.4f}")
        return lines


@dataclass
class PeriodFigures:
    sideband_dbc: float
    carrier_dbc: float


@dataclass
class TwoSymbolFigures:
    worst: TransmitterFigures
    symbols: dict
    first: PeriodFigures = None

    def lines(self, floor=False):
        lines = self.worst.lines(floor=floor)
        for data in sorted(self.symbols):
            lines += self.symbols[data].lines(f"_{data}", floor)
        if self.first is not None:
            lines += [
                f"sideband_first_dbc = {self.first.sideband_dbc:.4f}",
                f"carrier_first_dbc = {self.first.carrier_dbc:.4f}",
            ]
        return lines


def db(ratio):
    return float(20 * np.log10(ratio))


def record_start(record, ready="v(ready)", margin=0.1, fm=1.625e6):
    """READY's rising edge at half its high level, plus a margin in tone periods."""
    return ready_time(record, ready) + margin / fm


def ready_time(record, ready="v(ready)"):
    high = float(np.max(record.trace(ready)))
    if high < 0.5:
        raise MeasurementError(f"{ready} never rises (highest {high:.3g} V)")
    return record.crossing(ready, high / 2)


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
        carrier_dbc=db(max(bins[carrier], 1e-30) / wanted),
        amplitude_mv=float(wanted * 1e3),
        power_mw=power * 1e3,
    )


def period_figures(record, data, fm, start, outputs=("v(outp)", "v(outn)")):
    """Sideband and carrier of one tone period from start; data 1 wants fc + fm."""
    if data not in (0, 1):
        raise MeasurementError(f"data must be 0 or 1, not {data}")
    bins, _ = output_bins(record, fm, 1, start, outputs)
    side = 1 if data else -1
    wanted = bins[CARRIER_RATIO + side]
    if wanted <= 0:
        raise MeasurementError("the wanted bin is empty")
    image = bins[CARRIER_RATIO - side]
    return PeriodFigures(
        sideband_dbc=db(wanted / max(image, 1e-30)),
        carrier_dbc=db(max(bins[CARRIER_RATIO], 1e-30) / wanted),
    )


def symbol_records(record, fm, periods=2, ready="v(ready)", swap="v(xdut.sel)", data="v(data)",
                   settle=SETTLE):
    """Start time and data bit of each record: the first ends at the one swap of sel after READY,
    the second starts settle tone periods after the swap."""
    ready_at = ready_time(record, ready)
    sel = record.trace(swap)
    level = (float(np.min(sel)) + float(np.max(sel))) / 2
    flips = record.crossings(swap, level, ready_at - 0.5 / fm)
    if float(np.max(sel)) - float(np.min(sel)) < 0.5 or not flips:
        raise MeasurementError(f"{swap} never swaps after READY")
    if len(flips) > 1:
        raise MeasurementError(f"{swap} swaps {len(flips)} times after READY, not once")
    swapped_at = flips[0]

    first = swapped_at - (GUARD + periods) / fm
    if abs(first - ready_at) > START_TOLERANCE / fm:
        raise MeasurementError(
            f"{swap} swaps {(swapped_at - ready_at) * fm:.3f} tone periods after READY, "
            f"not at the end of a {periods}-period record from READY"
        )
    if settle < 0:
        raise MeasurementError(f"the second record can't start {-settle:g} periods before the swap")
    starts = (first, swapped_at + settle / fm)

    pin = record.trace(data)
    threshold = float(np.max(record.trace(ready))) / 2
    bits = []
    for start in starts:
        # sel follows the pin through the synchroniser, up to three tone periods later
        sampled = start + (periods - SYNCHRONISER) / fm
        bits.append(int(np.interp(sampled, record.time, pin) > threshold))
    if bits[0] == bits[1]:
        raise MeasurementError(f"both records carry data {bits[0]}")
    return list(zip(starts, bits))


def two_symbol_figures(record, fm, periods=2, settle=SETTLE, **names):
    """Figures of both records, each locked figure being the worse of the two symbols, and the
    sideband and carrier of the first tone period of the second record."""
    symbols = {}
    records = symbol_records(record, fm, periods, settle=settle, **names)
    for start, data in records:
        symbols[data] = transmitter_figures(record, data, fm, periods, start)
    first = period_figures(record, records[1][1], fm, records[1][0])
    zero, one = symbols[0], symbols[1]
    worst = TransmitterFigures(
        tone_ok=min(zero.tone_ok, one.tone_ok),
        sideband_dbc=min(zero.sideband_dbc, one.sideband_dbc),
        spur3_dbc=max(zero.spur3_dbc, one.spur3_dbc),
        ripple_spur_dbc=max(zero.ripple_spur_dbc, one.ripple_spur_dbc),
        carrier_dbc=max(zero.carrier_dbc, one.carrier_dbc),
        amplitude_mv=min(zero.amplitude_mv, one.amplitude_mv),
        power_mw=(zero.power_mw + one.power_mw) / 2,
    )
    return TwoSymbolFigures(worst, symbols, first)
