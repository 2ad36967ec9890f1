#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ("failures", "unknown_outputs")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_bench"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "ctrl_tb.vvp"
    sources = [ROOT / "rtl" / "ctrl.sv", ROOT / "benches" / "ctrl" / "ctrl_tb.sv"]

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "ctrl_tb", "-o", str(image)]
                           + [str(source) for source in sources], capture_output=True, text=True)
    sys.stdout.write(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.exit(f"ctrl bench: iverilog failed with exit code {build.returncode}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / "ctrl_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stdout.write(run.stdout + run.stderr)
        sys.exit(f"ctrl bench: vvp failed with exit code {run.returncode}")

    # the bench prints each figure once, last; anything else means it did not finish
    values = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match:
            values.setdefault(match[1], []).append(int(match[2]))
    missing = [name for name in FIGURES if len(values.get(name, [])) != 1]
    if missing or set(values) - set(FIGURES):
        sys.stdout.write(run.stdout)
        sys.exit(f"ctrl bench: figures not printed exactly once: {', '.join(missing) or 'extra lines'}")

    for line in run.stdout.splitlines():
        if not line.startswith("UNKNOWN"):
            print(line)


if __name__ == "__main__":
    main()
