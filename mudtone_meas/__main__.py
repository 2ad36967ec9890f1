"""Prints a bench's figures as 'name = number' from the raw file of its run."""

import argparse
import os
import sys
from pathlib import Path

from .baseband import baseband_figures
from .record import MeasurementError, read_record
from .transmitter import transmitter_figures

TONES = {"transmitter": 1.625e6, "baseband": 81.25e3}
RAW_NAMES = {"transmitter": "tx_wide.raw", "baseband": "shaper_narrow.raw"}


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mudtone_meas")
    parser.add_argument("kind", choices=sorted(TONES))
    parser.add_argument("--raw", help="raw file (default: the bench's raw file in $SIGNOFF_DIR)")
    parser.add_argument("--data", type=int, help="data bit of the run (default: $SIGNOFF_DATA)")
    parser.add_argument("--fm", type=float, help="tone frequency in Hz")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        raw = arguments.raw
        if raw is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise MeasurementError("no --raw and no SIGNOFF_DIR")
            raw = Path(os.environ["SIGNOFF_DIR"], RAW_NAMES[arguments.kind])
        data = arguments.data
        if data is None:
            if "SIGNOFF_DATA" not in os.environ:
                raise MeasurementError("no --data and no SIGNOFF_DATA")
            data = int(float(os.environ["SIGNOFF_DATA"]))
        fm = arguments.fm or TONES[arguments.kind]
        record = read_record(raw)
        measure = transmitter_figures if arguments.kind == "transmitter" else baseband_figures
        figures = measure(record, data, fm)
    except (MeasurementError, ValueError) as error:
        print(f"mudtone_meas: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
