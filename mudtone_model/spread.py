"""Yield of the sideband from transistor I/Q spreads and draws of the model's baseband part."""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from mudtone_meas.baseband import baseband_figures, image_rejection_db, swap_turns
from mudtone_meas.record import MeasurementError, read_record

from . import deck
from .agreement import FIT_DECK, WIDE_TONE, signoff_paths
from .fit import FIRST_EDGE, HALF_EDGE, SEL, fit, gate_harmonics

# Eight draws, as in the wide-range I/Q spread rows: about 16 minutes of CPU, three at a time.
TRANSISTOR_DRAWS = 8
PARALLEL = 3
MODEL_DRAWS = 1000
MODEL_SEED = 20240
LIMIT_DBC = 30.0

SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*\S+", re.IGNORECASE | re.MULTILINE)
MISMATCH = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*\S+", re.IGNORECASE | re.MULTILINE)


def draw_header(header_text, seed):
    """The corner's header with mismatch on and the given seed; a header without either line fails."""
    if not SEED.search(header_text) or not MISMATCH.search(header_text):
        raise MeasurementError("the header has no '.option seed' or no MC_MM_SWITCH line to set a draw")
    text = SEED.sub(f".option seed={seed}", header_text)
    return MISMATCH.sub(".param MC_MM_SWITCH=1", text)


def transistor_draws(folder, header, netlist, draws=TRANSISTOR_DRAWS, parallel=PARALLEL):
    """Fit and straight and crossed I/Q errors of each fixed-seed draw of the static-carrier bench."""
    header_text = Path(header).read_text()
    results, cpu = [], 0.0
    seeds = list(range(1, draws + 1))
    while seeds:
        batch, seeds = seeds[:parallel], seeds[parallel:]
        runs = []
        for seed in batch:
            draw = folder / f"draw_{seed}"
            draw.mkdir(parents=True, exist_ok=True)
            (draw / "header.spice").write_text(draw_header(header_text, seed))
            text = deck.assemble(FIT_DECK, draw / "header.spice", netlist, {"range": 1})
            runs.append((seed, deck.start(draw, text)))
        failed = None
        for seed, run in runs:
            try:
                cpu += run.wait()[1]
            except deck.RunError as error:
                failed = failed or error
        if failed:
            raise failed
        for seed, run in runs:
            record = read_record(run.folder / "baseband_fit.raw")
            states = {data: baseband_figures(record, data, WIDE_TONE, turn=turn)
                      for turn, data in swap_turns(record, WIDE_TONE, SEL)}
            results.append({"seed": seed, "fit": fit(record, WIDE_TONE), "states": states})
    return results, cpu


def baseband_error(model_fit, gm_ratio, f0_ratio, fm=WIDE_TONE):
    """Q/I gain error (%) and phase error (deg) of the model's baseband part with the Q path's gm and
    f0 scaled, at the fundamental."""
    rising_i = FIRST_EDGE + HALF_EDGE
    rising_q = rising_i + 0.25 / fm
    i_path, q_path = model_fit.paths["i"], model_fit.paths["q"]
    i_tone = i_path.gm * gate_harmonics(i_path.f0, i_path.q, i_path.tau, fm, (1,), rising_i)[1]
    q_tone = q_path.gm * gm_ratio * gate_harmonics(q_path.f0 * f0_ratio, q_path.q, q_path.tau, fm, (1,), rising_q)[1]
    error = q_tone / i_tone / np.exp(-0.5j * np.pi)
    return (abs(error) - 1) * 100, np.degrees(np.angle(error))


def model_draws(model_fit, gain_mean, gain_sigma, phase_mean, phase_sigma, crossed, draws=MODEL_DRAWS,
                seed=MODEL_SEED):
    """Draws of the Q path's gm and f0 mapped from the transistor spreads through the model's own
    sensitivities; each draw's sideband is the worse of both mux states."""
    base_gain, base_phase = baseband_error(model_fit, 1.0, 1.0)
    step = 1e-4
    jacobian = np.array([
        np.subtract(baseband_error(model_fit, 1 + step, 1.0), (base_gain, base_phase)) / step,
        np.subtract(baseband_error(model_fit, 1.0, 1 + step), (base_gain, base_phase)) / step,
    ]).T
    generator = np.random.default_rng(seed)
    targets = np.column_stack([generator.normal(gain_mean, gain_sigma, draws),
                               generator.normal(phase_mean, phase_sigma, draws)])
    rows = []
    crossed_gain, crossed_phase = crossed
    for gain_target, phase_target in targets:
        # a few Newton steps, since the fitted chain may start far from the target
        gm_ratio, f0_ratio = 1.0, 1.0
        gain, phase = base_gain, base_phase
        for _ in range(4):
            gm_step, f0_step = np.linalg.solve(jacobian, [gain_target - gain, phase_target - phase])
            gm_ratio, f0_ratio = gm_ratio * (1 + gm_step), f0_ratio * (1 + f0_step)
            gain, phase = baseband_error(model_fit, gm_ratio, f0_ratio)
        straight = image_rejection_db(1 + gain / 100, phase)
        crossed_ratio = (1 + gain / 100) * (1 + crossed_gain / 100)
        crossed_db = image_rejection_db(crossed_ratio, phase + crossed_phase)
        rows.append((gain, phase, min(straight, crossed_db)))
    return rows


def main(argv=None):
    try:
        folder, header, netlist = signoff_paths()
        results, cpu = transistor_draws(folder, header, netlist)
        gains = np.array([result["states"][0].gain_error_pct for result in results])
        phases = np.array([result["states"][0].phase_error_deg for result in results])
        crossed_gain = np.mean([result["fit"].crossed_gain * 100 for result in results])
        crossed_phase = np.mean([
            result["states"][1].phase_error_deg - result["states"][0].phase_error_deg for result in results])
        nominal = results[0]["fit"]
        for path in ("i", "q"):
            for name in ("f0", "q", "tau", "gm"):
                setattr(nominal.paths[path], name,
                        float(np.median([getattr(result["fit"].paths[path], name) for result in results])))
        rows = model_draws(nominal, float(np.mean(gains)), float(np.std(gains, ddof=1)), float(np.mean(phases)),
                           float(np.std(phases, ddof=1)), (crossed_gain, crossed_phase))
    except (MeasurementError, deck.RunError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"model_yield: {error}", file=sys.stderr)
        return 1

    with open(folder / "yield_draws.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["gain_error_pct", "phase_error_deg", "sideband_dbc"])
        writer.writerows([(f"{gain:.5f}", f"{phase:.5f}", f"{sideband:.4f}") for gain, phase, sideband in rows])

    sidebands = np.array([row[2] for row in rows])
    worst = int(np.argmin(sidebands))
    lines = [
        f"yield_pct = {np.mean(sidebands >= LIMIT_DBC) * 100:.2f}",
        f"gain_sigma_pct = {np.std(gains, ddof=1):.4f}",
        f"gain_mean_pct = {np.mean(gains):.4f}",
        f"phase_sigma_deg = {np.std(phases, ddof=1):.4f}",
        f"phase_mean_deg = {np.mean(phases):.4f}",
        f"crossed_gain_pct = {crossed_gain:.4f}",
        f"crossed_phase_deg = {crossed_phase:.5f}",
        f"worst_sideband_dbc = {sidebands[worst]:.4f}",
        f"worst_gain_error_pct = {rows[worst][0]:.4f}",
        f"worst_phase_error_deg = {rows[worst][1]:.4f}",
        f"median_sideband_dbc = {np.median(sidebands):.4f}",
        f"transistor_draws = {len(results)}",
        f"transistor_worst_irr_db = {min(min(s.irr_db for s in r['states'].values()) for r in results):.4f}",
        f"baseband_cpu_min = {cpu / 60:.3f}",
    ]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
