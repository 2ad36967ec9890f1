"""Wiring capacitance of the carrier lines and the Gm drains in the extracted RF core, the
carrier skew that the spread between the lines gives with the carrier source resistance, and
the coupling between the I and Q paths.

Usage: python3 layout/rf_caps.py EXTRACTED
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CARRIERS = ["LO0", "LO90", "LO180", "LO270"]
DRAINS = ["mip", "min", "mqp", "mqn"]
MIXER_INPUTS = ["dip", "din", "dqp", "dqn"]
# I+, I-, Q+ and Q- of each group along the two paths
PATHS = [
    ("inputs", ["vi2p", "vi2n", "vq2p", "vq2n"]),
    ("gates", ["gip", "gin", "gqp", "gqn"]),
    ("Gm sources", ["xgm_i_sp", "xgm_i_sn", "xgm_q_sp", "xgm_q_sn"]),
    ("Gm drains", ["mip", "min", "mqp", "mqn"]),
    ("mixer inputs", ["dip", "din", "dqp", "dqn"]),
]
TAILS = ["xgm_i_tail", "xgm_q_tail"]
# nets that hold still during a symbol, which count as ground
QUIET = ["VSS", "VDDA", "VDDD", "sel", "selb", "en", "gmt", "gmc", "VBGM", "clamp", "clampb"]
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    number = float(found[1])
    return number * UNITS.get(found[2][:1].lower(), 1.0)


def capacitances(path):
    """Capacitance of every net to all others, and between every pair, in F."""
    total = {}
    pairs = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        first, second, farad = words[1], words[2], value(words[3])
        for net in (first, second):
            total[net] = total.get(net, 0.0) + farad
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + farad
    return total, pairs


def source_resistance():
    """The carrier's series resistance in the shared supplies (rlo0)."""
    for line in (ROOT / "benches/supplies.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "rlo0":
            return value(words[3])
    raise ValueError("benches/supplies.spice has no rlo0")


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    total, pairs = capacitances(argv[0])
    resistance = source_resistance()

    print(f"{'net':8} {'total (fF)':>11} {'to other carriers (fF)':>23}")
    for net in CARRIERS:
        others = sum(pairs.get(tuple(sorted((net, other))), 0.0) for other in CARRIERS if other != net)
        print(f"{net:8} {total.get(net, 0.0) * 1e15:11.2f} {others * 1e15:23.2f}")
    loads = [total.get(net, 0.0) for net in CARRIERS]
    spread = max(loads) - min(loads)
    # Elmore delay R C of each line, so the skew between two lines is R times their difference
    print(f"carrier spread {spread * 1e15:.2f} fF, skew {resistance * spread * 1e12:.3f} ps "
          f"with {resistance:.0f} ohm ({resistance * spread * 1e12 * 0.15:.3f} deg at 416 MHz)")
    print()
    for nets, name in ((DRAINS, "Gm drains"), (MIXER_INPUTS, "mixer inputs")):
        print(f"{'net':8} {'total (fF)':>11}")
        for net in nets:
            print(f"{net:8} {total.get(net, 0.0) * 1e15:11.2f}")
        i_side = total.get(nets[0], 0.0) + total.get(nets[1], 0.0)
        q_side = total.get(nets[2], 0.0) + total.get(nets[3], 0.0)
        print(f"{name}, I pair minus Q pair {(i_side - q_side) * 1e15:.2f} fF")
        ip, in_, qp, qn = (nets[0], nets[1]) + ((nets[2], nets[3]) if nets[2].endswith("p") else (nets[3], nets[2]))
        cross = sum(pairs.get(tuple(sorted(pair)), 0.0) * sign
                    for pair, sign in (((ip, qp), 1), ((in_, qn), 1), ((ip, qn), -1), ((in_, qp), -1)))
        print(f"{name}, differential coupling between the paths {cross * 1e15:.2f} fF")
        print()
    print_paths(total, pairs)
    return 0


def print_paths(total, pairs):
    """Coupling between the I and Q paths and the balance of each net's capacitance to ground."""
    def between(first, second):
        return pairs.get(tuple(sorted((first, second))), 0.0) * 1e15

    print(f"{'group':13} {'differential I/Q (fF)':>22} {'largest I/Q (fF)':>17} {'I-Q to ground (fF)':>19} "
          f"{'p-n to ground (fF)':>19} {'I-Q p-n (fF)':>13}")
    for name, (ip, in_, qp, qn) in PATHS:
        # Ip Qp + In Qn - Ip Qn - In Qp, which only a differential signal of one path sees
        cross = between(ip, qp) + between(in_, qn) - between(ip, qn) - between(in_, qp)
        largest = max(between(first, second) for first in (ip, in_) for second in (qp, qn))
        ground = {net: sum(between(net, supply) for supply in QUIET) for net in (ip, in_, qp, qn)}
        i_minus_q = max(abs(ground[ip] - ground[qp]), abs(ground[in_] - ground[qn]))
        p_minus_n = max(abs(ground[ip] - ground[in_]), abs(ground[qp] - ground[qn]))
        print(f"{name:13} {cross:22.2f} {largest:17.2f} {i_minus_q:19.2f} {p_minus_n:19.2f} "
              f"{between(ip, in_) - between(qp, qn):13.2f}")
    tails = [sum(between(net, supply) for supply in QUIET) for net in TAILS]
    print(f"tails coupled {between(*TAILS):.2f} fF, to ground I-Q {tails[0] - tails[1]:.2f} fF")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
