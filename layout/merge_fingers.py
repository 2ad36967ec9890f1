"""Merges the parallel fingers of an extracted netlist into one device each, with m and mult.

Magic writes every drawn finger as its own device, which triples the shaper's transistor count
and with it the cost of every whole-circuit transient. Fingers with the same terminals, model,
w and l are one device to the simulator; mult keeps the PDK's mismatch scaled to the whole area.
Usage: python3 layout/merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)\s+(.*)$", re.IGNORECASE)
SYMMETRIC = ("fet",)
AVERAGED = ("ad", "as", "pd", "ps")


def parameters(text):
    return OrderedDict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text))


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        found = DEVICE.match(line.strip())
        if not found or "m=" in found[4].lower().replace("mult=", ""):
            kept.append(("line", line))
            continue
        name, nodes, model, rest = found.groups()
        nodes = nodes.split()
        values = parameters(rest)
        if any(key in values for key in ("mult", "nf")):
            kept.append(("line", line))
            continue
        if any(kind in model.lower() for kind in SYMMETRIC) and len(nodes) == 4 and nodes[2] < nodes[0]:
            # drain and source of one finger may be swapped against its neighbour's
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            for drain, source in (("ad", "as"), ("pd", "ps")):
                if drain in values and source in values:
                    values[drain], values[source] = values[source], values[drain]
        key = (model.lower(), tuple(nodes), values.get("w"), values.get("l"))
        if key not in groups:
            groups[key] = (name, model, nodes, values, [])
            kept.append(("group", key))
        groups[key][4].append(values)
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        name, model, nodes, values, members = groups[item]
        count = len(members)
        merged = OrderedDict(values)
        for key in AVERAGED:
            if key in merged:
                merged[key] = f"{sum(float(member[key]) for member in members) / count:.6g}"
        text = " ".join(f"{key}={value}" for key, value in merged.items())
        if count > 1:
            text += f" m={count} mult={count}"
        out.append(f"{name} {' '.join(nodes)} {model} {text}\n")
    return out


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    with open(argv[0]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"merge_fingers: {argv[0]} holds no subcircuit", file=sys.stderr)
        return 1
    merged = merge(lines)
    with open(argv[1], "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {argv[0]}\n")
        handle.writelines(merged)
    devices = sum(1 for line in lines if DEVICE.match(line.strip()))
    left = sum(1 for line in merged if DEVICE.match(line.strip()))
    print(f"merge_fingers: {devices} devices in, {left} out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
