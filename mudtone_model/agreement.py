"""Model against transistors on sideband suppression, one corner and mismatch draw."""

import os
import sys
from pathlib import Path

import numpy as np

from mudtone_meas.baseband import image_rejection_db
from mudtone_meas.record import MeasurementError, read_record
from mudtone_meas.transmitter import two_symbol_figures

from . import deck
from .fit import fit

FIT_DECK = deck.ROOT / "benches" / "model" / "baseband_fit.sp"
TX_DECK = deck.ROOT / "benches" / "tx_wide.sp"
MODEL_DECK = deck.ROOT / "benches" / "model" / "model_tx.sp"
WIDE_TONE = 1.625e6


def signoff_paths():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by signoff: {', '.join(missing)} not set")
    paths = [Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths[1:]:
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
    return paths


def baseband_lines(model_fit):
    """Image rejection of the fitted chain in each mux state, and the crossed state against the straight one."""
    lines = []
    for data in (0, 1):
        ratio = model_fit.measured[("q", data)][1] / model_fit.measured[("i", data)][1]
        expected = np.exp(-0.5j * np.pi)
        error = ratio / expected
        lines.append(f"baseband_irr_db_{data} = {image_rejection_db(abs(error), np.degrees(np.angle(error))):.4f}")
    measured = model_fit.measured
    crossed = (measured[("q", 1)][1] / measured[("i", 1)][1]) / (measured[("q", 0)][1] / measured[("i", 0)][1])
    lines.append(f"crossed_gain_pct = {(abs(crossed) - 1) * 100:.4f}")
    lines.append(f"crossed_phase_deg = {np.degrees(np.angle(crossed)):.5f}")
    return lines


def compare(transistor, model):
    """Figure lines of both sides, the error being the worse symbol's |model - transistor|."""
    errors = {data: abs(model.symbols[data].sideband_dbc - transistor.symbols[data].sideband_dbc) for data in (0, 1)}
    lines = [
        f"sideband_error_db = {max(errors.values()):.4f}",
        f"floor_dbc = {transistor.worst.ripple_spur_dbc:.4f}",
    ]
    for data in (0, 1):
        lines += [
            f"sideband_error_db_{data} = {errors[data]:.4f}",
            f"transistor_sideband_dbc_{data} = {transistor.symbols[data].sideband_dbc:.4f}",
            f"model_sideband_dbc_{data} = {model.symbols[data].sideband_dbc:.4f}",
        ]
    lines += [
        f"transistor_amplitude_mv = {transistor.worst.amplitude_mv:.4f}",
        f"model_amplitude_mv = {model.worst.amplitude_mv:.4f}",
        f"transistor_carrier_dbc = {transistor.worst.carrier_dbc:.4f}",
        f"model_carrier_dbc = {model.worst.carrier_dbc:.4f}",
        f"model_floor_dbc = {model.worst.ripple_spur_dbc:.4f}",
    ]
    return lines


def corner_params(header):
    """The header's own .param lines, which the model deck needs without the kit."""
    return "\n".join(line for line in Path(header).read_text().splitlines() if deck.PARAM.match(line))


def model_deck(model_fit, header, params):
    return deck.assemble(MODEL_DECK, params=params, extra=corner_params(header) + "\n" + model_fit.card())


def main(argv=None):
    try:
        folder, header, netlist = signoff_paths()
        if not deck.OSDI.is_file():
            raise MeasurementError(f"{deck.OSDI} is not built (make model)")
        params = {"range": 1}
        baseband = deck.start(folder / "baseband", deck.assemble(FIT_DECK, header, netlist, params))
        transistor = deck.start(folder / "tx_wide", deck.assemble(TX_DECK, header, netlist, params))
        try:
            baseband_time = baseband.wait()
            model_fit = fit(read_record(folder / "baseband" / "baseband_fit.raw"), WIDE_TONE)
            (folder / "model_card.spice").write_text(model_fit.card())
            model_time = deck.run(folder / "model", model_deck(model_fit, header, params))
            model = two_symbol_figures(read_record(folder / "model" / "model_tx.raw"), WIDE_TONE, swap="v(sel)")
            transistor_time = transistor.wait()
        finally:
            if transistor.process.poll() is None:
                transistor.process.kill()
        measured = two_symbol_figures(read_record(folder / "tx_wide" / "tx_wide.raw"), WIDE_TONE)
    except (MeasurementError, deck.RunError, ValueError, OSError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    lines = compare(measured, model) + baseband_lines(model_fit) + model_fit.lines()
    for name, (wall, cpu) in (("baseband", baseband_time), ("tx_wide", transistor_time), ("model", model_time)):
        lines += [f"{name}_cpu_min = {cpu / 60:.3f}", f"{name}_wall_min = {wall / 60:.3f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
