"""Per-path parameters of the model from the drain currents that reach the outputs in a static-carrier run."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from mudtone_meas.baseband import drain_window, referred, swap_turns, turn_harmonics
from mudtone_meas.record import MeasurementError
from mudtone_meas.spectrum import harmonics

# pin timing of benches/pins.spice: the first BBI edge, and half of the 1.25 ns edge to the threshold
FIRST_EDGE = 10e-9
HALF_EDGE = 0.625e-9
ORDERS = (1, 3, 5)
SAMPLES = 512
STEP = 25e-3
FUNDAMENTAL_TOLERANCE = 1e-3
SEL = "v(xdut.sel)"
OUTPUT = "v(outp)"
SUPPLY = "v(vdda)"


@dataclass
class PathFit:
    f0: float
    q: float
    tau: float
    gm: float
    cubic: float
    square: float = 0.0
    offset: float = 0.0
    residual: dict = field(default_factory=dict)


@dataclass
class ModelFit:
    fm: float
    paths: dict
    drain_current: float
    load_conductance: float
    load_threshold: float
    crossed_gain: float = 0.0
    crossed_delay: float = 0.0
    measured: dict = field(default_factory=dict)

    def card(self, name="mudtone_fit"):
        """The .model card of the Verilog-A model with these parameters."""
        values = {"drain_current": self.drain_current, "load_conductance": self.load_conductance,
                  "load_threshold": self.load_threshold, "crossed_gain": self.crossed_gain,
                  "crossed_delay": self.crossed_delay}
        for path, fit in self.paths.items():
            values.update({
                f"f0_{path}": fit.f0, f"q_{path}": fit.q, f"tau_{path}": fit.tau, f"step_{path}": STEP,
                f"gm_{path}": fit.gm, f"cubic_{path}": fit.cubic, f"square_{path}": fit.square,
                f"offset_{path}": fit.offset,
            })
        lines = [f".model {name} mudtone"]
        lines += [f"+ {key}={value:.9g}" for key, value in values.items()]
        return "\n".join(lines) + "\n"

    def lines(self):
        lines = []
        for path, fit in self.paths.items():
            lines += [
                f"fit_f0_{path}_over_fm = {fit.f0 / self.fm:.6f}",
                f"fit_q_{path} = {fit.q:.5f}",
                f"fit_tau_{path}_ns = {fit.tau * 1e9:.5f}",
                f"fit_gm_{path}_us = {fit.gm * 1e6:.4f}",
                f"fit_cubic_{path} = {fit.cubic:.5g}",
                f"fit_residual_{path}_pct = {max(fit.residual.values()) * 100:.4f}",
            ]
        lines += [f"fit_crossed_gain_pct = {self.crossed_gain * 100:.4f}",
                  f"fit_crossed_delay_ps = {self.crossed_delay * 1e12:.3f}"]
        return lines


def gate_harmonics(f0, q, tau, fm, orders, rising):
    """Complex amplitudes of the Gm gate voltage at odd harmonics, time origin at zero."""
    amplitudes = {}
    for order in orders:
        s = 2j * np.pi * fm * order
        w0 = 2 * np.pi * f0
        biquad = w0**2 / (s**2 + s * w0 / q + w0**2)
        pole = 1 / (1 + s * tau)
        drive = -4j / (np.pi * order) * np.exp(-s * rising)
        amplitudes[order] = STEP * drive * biquad * pole
    return amplitudes


def synthesize(amplitudes, samples=SAMPLES):
    """One period of the real signal with the given complex harmonic amplitudes (peak)."""
    phase = 2 * np.pi * np.arange(samples) / samples
    signal = np.zeros(samples)
    for order, value in amplitudes.items():
        signal += np.real(value * np.exp(1j * order * phase))
    return signal


def drain_harmonics(f0, q, tau, gm, cubic, fm, rising, orders=ORDERS):
    gate = synthesize(gate_harmonics(f0, q, tau, fm, range(1, 32, 2), rising))
    current = gm * (gate + cubic * gate**3)
    bins = np.fft.rfft(current) / SAMPLES * 2
    return {order: bins[order] for order in orders}, gate


def fit_path(measured, fm, rising):
    """Least squares over f0, q, tau, gm and the cubic term. The fundamental is weighted a hundred
    times the harmonics, each relative to its own size, because the sideband depends on it alone."""
    weights = {1: 100.0, 3: 1.0, 5: 1.0}

    def residuals(vector):
        f0, q, tau, gm, cubic = vector
        model, _ = drain_harmonics(f0 * fm, q, tau / fm, gm, cubic, fm, rising)
        errors = []
        for order in ORDERS:
            error = (model[order] - measured[order]) / abs(measured[order]) * weights[order]
            errors += [error.real, error.imag]
        return errors

    best = None
    scale = abs(measured[1]) / (STEP * 4 / np.pi)
    for sign in (1, -1):
        guess = [1.0, 1.5, 0.005, sign * scale, 0.0]
        solution = least_squares(residuals, guess, bounds=([0.3, 0.2, 0.0, -np.inf, -1e3], [3.0, 20.0, 0.2, np.inf, 1e3]),
                                 x_scale=[0.1, 0.1, 0.01, scale, 10.0])
        if best is None or solution.cost < best.cost:
            best = solution
    f0, q, tau, gm, cubic = best.x
    model, gate = drain_harmonics(f0 * fm, q, tau / fm, gm, cubic, fm, rising)
    residual = {order: float(abs(model[order] - measured[order]) / abs(measured[order])) for order in ORDERS}
    if residual[1] > FUNDAMENTAL_TOLERANCE:
        raise MeasurementError(f"the fit misses the fundamental by {residual[1]:.2e} of its size")
    return PathFit(f0 * fm, q, tau / fm, gm, cubic, residual=residual), gate


def common_second(record, turn, fm):
    """2fm harmonic of each path's common-mode drain current, referred to time zero."""
    seconds = {}
    for path, periods, starts in (("i", turn.periods, (turn.i_before, turn.i_after)), ("q", turn.q_periods, (turn.q,))):
        values = []
        for start in starts:
            positive, negative, _ = drain_window(record, start, fm, periods)
            values.append(referred(harmonics((positive + negative) / 2, periods, (2,)), fm, start)[2])
        seconds[path] = np.mean(values)
    return seconds


def fit(record, fm):
    """Model parameters from a baseband_fit record: I and Q from the straight (data 0) state, the
    crossed (data 1) state kept for comparison. The drain currents are those that the mixer passes
    to the outputs, I with LO0 high and Q with LO90 high."""
    turns = {data: turn for turn, data in swap_turns(record, fm, SEL)}
    if set(turns) != {0, 1}:
        raise MeasurementError(f"the Q records hold mux state {sorted(turns)} only, not both")
    rising = {"i": FIRST_EDGE + HALF_EDGE, "q": FIRST_EDGE + HALF_EDGE + 0.25 / fm}
    measured, paths = {}, {}
    for data, turn in turns.items():
        i_tones, q_tones, _, _ = turn_harmonics(record, turn, fm, (0, 1, 2, 3, 5))
        for path, tones in (("i", i_tones), ("q", q_tones)):
            if abs(tones[1]) <= 0:
                raise MeasurementError(f"the {path} path carries no tone in the data {data} record")
            if path == "q" and data == 1:
                tones = {order: -value for order, value in tones.items()}
            measured[(path, data)] = tones

    straight = turns[0]
    seconds = common_second(record, straight, fm)
    for path in ("i", "q"):
        tones = measured[(path, 0)]
        path_fit, gate = fit_path(tones, fm, rising[path])
        gate_fundamental = np.fft.rfft(gate)[1] / SAMPLES * 2
        # square term: the common-mode tone at 2fm against gm v^2, whose 2fm part is V1^2 / 2
        reference = path_fit.gm * gate_fundamental**2 / 2
        path_fit.square = float(np.real(seconds[path] / reference)) if abs(reference) > 0 else 0.0
        path_fit.offset = float(np.real(tones[0]))
        paths[path] = path_fit

    # mean drain current of all four drains, each while it reaches the outputs
    means = []
    for start, periods in ((straight.i_before, straight.periods), (straight.q, straight.q_periods),
                           (straight.i_after, straight.periods)):
        positive, negative, _ = drain_window(record, start, fm, periods)
        means.append((np.mean(positive) + np.mean(negative)) / 2)
    drain = float((means[0] + means[2]) / 4 + means[1] / 2)

    # summer load: the I tone current against the tone it makes on OUTP, and the VSG that is left
    # at the mean drain current
    positive, _, window = drain_window(record, straight.i_before, fm, straight.periods, extra=(OUTPUT, SUPPLY))
    current = harmonics(positive, straight.periods, (1,))[1]
    voltage = harmonics(window[OUTPUT], straight.periods, (1,))[1]
    if abs(voltage) <= 0:
        raise MeasurementError("the summer output carries no tone")
    conductance = float(abs(current) / abs(voltage))
    threshold = float(np.mean(window[SUPPLY]) - np.mean(window[OUTPUT])) - drain / conductance

    # Crossed mux state: its Q/I ratio against the straight state's, as a gain and a change of the
    # Q pole's time constant. Both Q records sit about the swap as in tx_wide, so the crossed one
    # holds the same part of the Q path's response to the swap.
    crossed = (measured[("q", 1)][1] / measured[("i", 1)][1]) / (measured[("q", 0)][1] / measured[("i", 0)][1])
    omega = 2 * np.pi * fm
    tau = paths["q"].tau
    pole = 1 + 1j * omega * tau
    shifted = np.tan(np.arctan(omega * tau) - np.angle(crossed)) / omega
    delay = float(max(shifted, 0.0) - tau)
    new_pole = 1 + 1j * omega * (tau + delay)
    gain = float(abs(crossed) * abs(new_pole) / abs(pole) - 1)
    return ModelFit(fm, paths, drain, conductance, threshold, gain, delay, measured)
