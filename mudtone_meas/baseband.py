"""I/Q gain, phase and image rejection of the baseband chain from its Gm drain currents."""

from dataclasses import dataclass

import numpy as np

from .record import MeasurementError
from .spectrum import harmonics
from .transmitter import db, record_start

POINTS_PER_PERIOD = 1024


@dataclass
class BasebandFigures:
    gain_error_db: float
    gain_error_pct: float
    phase_error_deg: float
    irr_db: float
    spur3_dbc: float
    current_ua: float

    def lines(self):
        return [
            f"gain_error_db = {self.gain_error_db:.5f}",
            f"gain_error_pct = {self.gain_error_pct:.4f}",
            f"phase_error_deg = {self.phase_error_deg:.5f}",
            f"irr_db = {self.irr_db:.4f}",
            f"spur3_dbc = {self.spur3_dbc:.4f}",
            f"current_ua = {self.current_ua:.4f}",
        ]


def image_rejection_db(gain, phase_error_deg):
    """Image rejection of a quadrature upconverter with Q/I gain ratio and phase error."""
    cosine = np.cos(np.radians(phase_error_deg))
    image = max(1 - 2 * gain * cosine + gain**2, 1e-30)
    return float(10 * np.log10((1 + 2 * gain * cosine + gain**2) / image))


def baseband_figures(record, data, fm, periods=2, start=None,
                     currents=("i(vsip)", "i(vsin)", "i(vsqp)", "i(vsqn)")):
    """Figures over whole tone periods from start. Straight Q (data 0) lags I by 90 degrees, crossed Q leads."""
    if data not in (0, 1):
        raise MeasurementError(f"data must be 0 or 1, not {data}")
    if start is None:
        start = record_start(record, fm=fm)
    window = record.window(currents, start, periods / fm, periods * POINTS_PER_PERIOD)
    in_phase = window[currents[0]] - window[currents[1]]
    quadrature = window[currents[2]] - window[currents[3]]
    i_tones = harmonics(in_phase, periods, (1, 3))
    q_tones = harmonics(quadrature, periods, (1, 3))
    if abs(i_tones[1]) <= 0 or abs(q_tones[1]) <= 0:
        raise MeasurementError("a path carries no tone")

    expected = 90.0 if data else -90.0
    ratio = q_tones[1] / i_tones[1]
    gain = float(abs(ratio))
    phase_error = float((np.degrees(np.angle(ratio)) - expected + 180) % 360 - 180)
    sign = -1 if data else 1
    wanted = abs(i_tones[1] + sign * 1j * q_tones[1])
    spur3 = abs(i_tones[3] - sign * 1j * q_tones[3])
    return BasebandFigures(
        gain_error_db=db(gain),
        gain_error_pct=(gain - 1) * 100,
        phase_error_deg=phase_error,
        irr_db=image_rejection_db(gain, phase_error),
        spur3_dbc=db(max(spur3, 1e-30) / wanted),
        current_ua=float(abs(i_tones[1]) / 2 * 1e6),
    )
