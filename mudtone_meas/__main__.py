"""Prints a bench's figures as 'name = number' from the raw file of its run."""

import argparse
import os
import sys
from pathlib import Path

from .baseband import baseband_figures
from .bursts import burst_figures
from .record import MeasurementError, read_record
from .rf_core import TEST_TONE, core_figures, core_lines
from .settling import settling, settling_lines
from .transmitter import two_symbol_figures

WIDE_TONE = 1.625e6
NARROW_TONE = 81.25e3
RAW_NAMES = {
    "transmitter": "tx_wide.raw",
    "baseband": "shaper_narrow.raw",
    "bursts": "tx_narrow.raw",
    "settling": "tx_wide.raw",
    "rf_core": "rf_core.raw",
}


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mudtone_meas")
    parser.add_argument("kind", choices=sorted(RAW_NAMES))
    parser.add_argument("--raw", help="raw file (default: the bench's raw file in $SIGNOFF_DIR)")
    parser.add_argument("--data", type=int, help="baseband: data bit of the run (default: $SIGNOFF_DATA)")
    parser.add_argument("--fm", type=float, help="tone frequency in Hz (default: fc/64 for the RF core, else from "
                        "$SIGNOFF_RANGE, else the wide tone for the transmitter and the narrow one for the baseband "
                        "and the bursts)")
    parser.add_argument("--ripple", type=float, help="transmitter: supply ripple of the run in V "
                        "(default: $SIGNOFF_RIPPLE, else the deck's 0)")
    parser.add_argument("--step", type=int, default=8, help="settling: carrier periods between window starts")
    parser.add_argument("--last", type=int, help="settling: latest window start in carrier periods "
                        "(default: the last that the record holds)")
    return parser.parse_args(argv)


def environment_number(name, given, default=None):
    if given is not None:
        return given
    if name in os.environ:
        return float(os.environ[name])
    if default is None:
        raise MeasurementError(f"no value given and no {name}")
    return default


def main(argv=None):
    arguments = parse(argv)
    try:
        raw = arguments.raw
        if raw is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise MeasurementError("no --raw and no SIGNOFF_DIR")
            raw = Path(os.environ["SIGNOFF_DIR"], RAW_NAMES[arguments.kind])
        wide = environment_number("SIGNOFF_RANGE", None, float(arguments.kind not in ("baseband", "bursts"))) > 0.5
        fm = arguments.fm or (WIDE_TONE if wide else NARROW_TONE)
        record = read_record(raw)
        if arguments.kind == "rf_core":
            lines = core_lines(core_figures(record, arguments.fm or TEST_TONE))
        elif arguments.kind == "transmitter":
            ripple = environment_number("SIGNOFF_RIPPLE", arguments.ripple, 0.0)
            lines = two_symbol_figures(record, fm).lines(floor=ripple == 0)
        elif arguments.kind == "bursts":
            lines = burst_figures(record, fm).lines()
        elif arguments.kind == "settling":
            lines = settling_lines(*settling(record, fm, arguments.step, arguments.last))
        else:
            data = int(environment_number("SIGNOFF_DATA", arguments.data))
            lines = baseband_figures(record, data, fm).lines()
    except (MeasurementError, ValueError) as error:
        print(f"mudtone_meas: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
