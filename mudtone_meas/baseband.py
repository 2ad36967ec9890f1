"""I/Q gain, phase and image rejection of the baseband chain from the drain currents that reach the
outputs while the carrier is held static."""

from dataclasses import dataclass

import numpy as np

from . import transmitter
from .record import MeasurementError
from .spectrum import harmonics
from .transmitter import db, ready_time

POINTS_PER_PERIOD = 1024
# Tone periods from a record to the turn of the carrier after it, and from a turn to the record after
# it. A turn moves one path's drains between the outputs and dump, which changes the Miller load on
# that path's Gm gates and so on its shaper, and the shaper takes about SETTLE periods to recover.
GUARD = 0.1
SETTLE = 2.0
CARRIER = "v(lo0)"
LOADS = ("i(vload_p)", "i(vload_n)")
CAPACITORS = ("i(vcap_p)", "i(vcap_n)")


@dataclass
class Turn:
    """Start times of the records around one turn of the static carrier from LO0 to LO90: I before
    it, Q while LO90 is high, and I again after LO0 is back, with the lengths of the I and Q records."""
    i_before: float
    q: float
    i_after: float
    periods: int
    q_periods: int


@dataclass
class BasebandFigures:
    gain_error_db: float
    gain_error_pct: float
    phase_error_deg: float
    irr_db: float
    spur3_dbc: float
    current_ua: float
    drift_deg: float
    drift_pct: float

    def lines(self):
        return [
            f"gain_error_db = {self.gain_error_db:.5f}",
            f"gain_error_pct = {self.gain_error_pct:.4f}",
            f"phase_error_deg = {self.phase_error_deg:.5f}",
            f"irr_db = {self.irr_db:.4f}",
            f"spur3_dbc = {self.spur3_dbc:.4f}",
            f"current_ua = {self.current_ua:.4f}",
            f"i_drift_deg = {self.drift_deg:.5f}",
            f"i_drift_pct = {self.drift_pct:.4f}",
        ]


def image_rejection_db(gain, phase_error_deg):
    """Image rejection of a quadrature upconverter with Q/I gain ratio and phase error."""
    cosine = np.cos(np.radians(phase_error_deg))
    image = max(1 - 2 * gain * cosine + gain**2, 1e-30)
    return float(10 * np.log10((1 + 2 * gain * cosine + gain**2) / image))


def carrier_turns(record, fm, periods=1, guard=GUARD, settle=SETTLE, carrier=CARRIER):
    """Every whole turn of the carrier in the record, LO0 being high before the first."""
    values = record.trace(carrier)
    level = float(np.max(values)) / 2
    if values[0] < level:
        raise MeasurementError(f"{carrier} is not high at the start of the record")
    edges = record.crossings(carrier, level, record.time[0])
    turns = []
    for fall, rise in zip(edges[0::2], edges[1::2]):
        turn = Turn(fall - (periods + guard) / fm, fall + settle / fm, rise + settle / fm, periods, periods)
        if turn.q + (periods + guard) / fm > rise:
            raise MeasurementError(f"LO90 is high for {(rise - fall) * fm:.3g} tone periods, "
                                   f"less than a record of {periods} with its settling time and guard")
        if turn.i_after + periods / fm <= record.time[-1]:
            turns.append(turn)
    if not turns:
        raise MeasurementError(f"{carrier} never turns and returns within the record")
    return turns


def swap_turns(record, fm, sel="v(xdut.sel)", q_periods=2):
    """The one turn of the carrier in a record whose sel swaps once while LO90 is high: one turn for
    each mux state, sharing the I records, with Q records placed about the swap as in tx_wide (the
    first ends at the swap, the second starts transmitter.SETTLE periods after it)."""
    ready = ready_time(record)
    values = record.trace(CARRIER)
    level = float(np.max(values)) / 2
    edges = record.crossings(CARRIER, level, record.time[0])
    if values[0] < level or len(edges) != 2:
        raise MeasurementError(f"{CARRIER} does not turn exactly once from high")
    fall, rise = edges
    swap = record.trace(sel)
    middle = (float(np.min(swap)) + float(np.max(swap))) / 2
    flips = record.crossings(sel, middle, ready)
    if float(np.max(swap)) - float(np.min(swap)) < 0.5 or len(flips) != 1:
        raise MeasurementError(f"{sel} does not swap exactly once after READY")
    straight = flips[0] - (transmitter.GUARD + q_periods) / fm
    crossed = flips[0] + transmitter.SETTLE / fm
    if straight < fall + SETTLE / fm or crossed + (q_periods + GUARD) / fm > rise:
        raise MeasurementError(f"{sel} does not swap within the turn of the carrier with room for both Q records")
    i_before = fall - (1 + GUARD) / fm
    i_after = rise + SETTLE / fm
    if i_before < ready or i_after + 1 / fm > record.time[-1]:
        raise MeasurementError("the I records do not fit between READY and the end of the record")
    states = []
    for start in (straight, crossed):
        bit = int(np.interp(start + q_periods / (2 * fm), record.time, swap) > middle)
        states.append((Turn(i_before, start, i_after, 1, q_periods), bit))
    return states


def drain_window(record, start, fm, periods, extra=()):
    """Currents that the mixer passes to each output (load current less the load capacitor's),
    resampled over whole tone periods from start."""
    names = (*LOADS, *CAPACITORS, *extra)
    window = record.window(names, start, periods / fm, periods * POINTS_PER_PERIOD)
    positive = window[LOADS[0]] - window[CAPACITORS[0]]
    negative = window[LOADS[1]] - window[CAPACITORS[1]]
    return positive, negative, window


def referred(tones, fm, start):
    """Harmonics of a window that starts at start, referred to time zero."""
    return {order: value * np.exp(-2j * np.pi * fm * order * start) for order, value in tones.items()}


def path_harmonics(record, start, fm, periods, orders):
    positive, negative, _ = drain_window(record, start, fm, periods)
    return referred(harmonics(positive - negative, periods, orders), fm, start)


def turn_harmonics(record, turn, fm, orders):
    """I (mean of the records before and after) and Q harmonics of one turn, and the I records apart."""
    before = path_harmonics(record, turn.i_before, fm, turn.periods, orders)
    after = path_harmonics(record, turn.i_after, fm, turn.periods, orders)
    in_phase = {order: (before[order] + after[order]) / 2 for order in orders}
    quadrature = path_harmonics(record, turn.q, fm, turn.q_periods, orders)
    return in_phase, quadrature, before, after


def baseband_figures(record, data, fm, periods=1, turn=None):
    """Figures from one turn of the carrier, by default the first after READY. Straight Q (data 0)
    lags I by 90 degrees, crossed Q leads."""
    if data not in (0, 1):
        raise MeasurementError(f"data must be 0 or 1, not {data}")
    if turn is None:
        ready = ready_time(record)
        turns = [turn for turn in carrier_turns(record, fm, periods) if turn.i_before >= ready]
        if not turns:
            raise MeasurementError("no turn of the carrier leaves a whole I record after READY")
        turn = turns[0]
    i_tones, q_tones, before, after = turn_harmonics(record, turn, fm, (1, 3))
    if abs(i_tones[1]) <= 0 or abs(q_tones[1]) <= 0:
        raise MeasurementError("a path carries no tone")

    expected = 90.0 if data else -90.0
    ratio = q_tones[1] / i_tones[1]
    gain = float(abs(ratio))
    phase_error = float((np.degrees(np.angle(ratio)) - expected + 180) % 360 - 180)
    sign = -1 if data else 1
    wanted = abs(i_tones[1] + sign * 1j * q_tones[1])
    spur3 = abs(i_tones[3] - sign * 1j * q_tones[3])
    drift = after[1] / before[1]
    return BasebandFigures(
        gain_error_db=db(gain),
        gain_error_pct=(gain - 1) * 100,
        phase_error_deg=phase_error,
        irr_db=image_rejection_db(gain, phase_error),
        spur3_dbc=db(max(spur3, 1e-30) / wanted),
        current_ua=float(abs(i_tones[1]) / 2 * 1e6),
        drift_deg=float(np.degrees(np.angle(drift))),
        drift_pct=float((abs(drift) - 1) * 100),
    )
