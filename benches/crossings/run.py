#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings and write doc/crossings.rst."""

import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/crossings/crossings.toml"
LIMITS = "benches/crossings/crossings.limits.toml"
GENERATOR = "benches/crossings/run.py"

# biquad f0 over the tone, against the same bench at tt
F0_SPREAD = (0.8, 1.2)

SHOWN = ("tone_ok", "amplitude_mv", "sideband_dbc", "floor_dbc", "carrier_dbc", "spur3_dbc", "irr_db",
         "settle_periods", "biquad_pm_deg", "cmfb_pm_deg", "f0_over_fm")

# bench, range; None leaves the deck's own range
BENCHES = [
    ("tx_wide", None),
    ("shaper_narrow", None),
    ("startup", 0),
    ("startup", 1),
    ("loops", 0),
    ("loops", 1),
]

TITLES = {
    "ss_hot": "ss, 1.62 V, 85 C, resistors and capacitors high",
    "ff_cold": "ff, 1.98 V, -20 C, resistors and capacitors low",
    "ff_hot_low_supply": "ff, 1.62 V, 85 C, resistors and capacitors low",
    "ss_cold_rc_low": "ss, 1.62 V, -20 C, resistors and capacitors low",
    "ff_hot_rc_high": "ff, 1.98 V, 85 C, resistors and capacitors high",
}

NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
FIGURE = re.compile(rf"([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})(?:\.\.({NUMBER}))?")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
POSTED = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*) = ({NUMBER})$", re.M)


def job_name(corner, bench, rng):
    return f"{corner}/{bench}" + ("" if rng is None else f"_range{rng}")


def run_job(job, out, lock, results, slots, reuse):
    corner, bench, rng, config = job
    name = job_name(corner, bench, rng)
    folder = out / name
    folder.parent.mkdir(parents=True, exist_ok=True)
    usage_file = Path(f"{folder}.usage.json")
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(folder)]
    if rng is not None:
        command += ["--at", f"range={rng}"]
    if not (reuse and usage_file.exists()):
        with slots:
            start = time.time()
            with open(f"{folder}.log", "w") as log:
                process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
                _, status, usage = os.wait4(process.pid, 0)
            usage_file.write_text(json.dumps({
                "command": " ".join(command), "exit": os.waitstatus_to_exitcode(status),
                "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.time() - start}))
    result = parse(corner, bench, rng, folder)
    with lock:
        results[name] = result
        print(f"{name}: exit {result['exit']}, {result['cpu_s'] / 60:.1f} core-min, "
              f"{result['figures']}", flush=True)


def broken(result):
    """A run that printed no figure; signoff also exits non-zero on a missed row, which is no failure here."""
    return result is not None and not result["figures"]


def parse(corner, bench, rng, folder):
    """Figures from the summary line of signoff sim; a figure printed more than once is a range."""
    result = json.loads(Path(f"{folder}.usage.json").read_text())
    result.update({"corner": corner, "bench": bench, "range": rng, "figures": {}, "rows": {},
                   "log": f"{folder}.log"})
    for line in Path(f"{folder}.log").read_text().splitlines():
        if line.startswith(f"{bench} {corner}") and ":" in line:
            for key, low, high in FIGURE.findall(line.split(":", 1)[1]):
                result["figures"][key] = [float(low), float(high or low)]
        match = ROW.match(line)
        if match:
            result["rows"][match.group(1)] = f"{match.group(2)}: {match.group(3)}"

    # the summary line names only the first figures, so the rest come from the measurement's own log
    for log in sorted(Path(folder).glob(f"spec/{bench}/*/post.log")):
        for key, value in POSTED.findall(log.read_text()):
            result["figures"].setdefault(key, [float(value), float(value)])
    return result


def typical_f0(results, rng):
    """Mean of the I and Q paths' f0/fm at tt."""
    span = results.get(job_name("tt", "loops", rng), {}).get("figures", {}).get("f0_over_fm")
    return None if span is None else (span[0] + span[1]) / 2


def judge(rows, results):
    """Every row at every crossing, from the printed figures; a missing figure fails."""
    table = []
    for corner in TITLES:
        for rng, where in ((1, "wide"), (0, "narrow")):
            span = results.get(job_name(corner, "loops", rng), {}).get("figures", {}).get("f0_over_fm")
            typical = typical_f0(results, rng)
            row = {"name": f"f0_{where}", "unit": "of typical", "min": F0_SPREAD[0], "max": F0_SPREAD[1]}
            if span is None or typical is None:
                table.append((corner, row["name"], rng, None, row, "no figure"))
                continue
            ratio = max((value / typical for value in span), key=lambda ratio: abs(ratio - 1))
            met = all(F0_SPREAD[0] <= value / typical <= F0_SPREAD[1] for value in span)
            table.append((corner, row["name"], rng, ratio, row, "met" if met else "missed"))
        for row in rows:
            bench, figure = row["figure"].split(".")
            ranges = row.get("at", {}).get("range")
            ranges = ranges if isinstance(ranges, list) else [ranges]
            for rng in ranges:
                key = job_name(corner, bench, None if rng is None else int(rng))
                result = results.get(key)
                span = None if result is None else result["figures"].get(figure)
                value = None
                if span is None:
                    verdict = "not run" if result is None else "no figure"
                else:
                    low, high = row.get("min"), row.get("max")
                    met = (low is None or span[0] >= low) and (high is None or span[1] <= high)
                    verdict = "met" if met else "missed"
                    # the worst end of what was printed
                    if low is not None and (high is None or span[0] < low):
                        value = span[0]
                    else:
                        value = span[1]
                table.append((corner, row["name"], rng, value, row, verdict))
    return table


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return out


def write_doc(path, results, rows, commit, dirty, extra):
    table = judge(rows, results)
    reference = {rng: typical_f0(results, rng) for rng in (0, 1)}
    lines = [
        f".. generated by {GENERATOR} on commit {commit}; edit the generator, not this file",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners pair slow devices with cold, low supply and high passives, and fast devices with hot,",
        "high supply and low passives. The runs below take each block's shortest bench to the combinations that",
        "those corners leave out. They run outside CI with the configuration in ``benches/crossings/``, every",
        "block as transistors, and are judged by the specification's rows and the plan's budgets. A row that",
        "could not be measured counts as missed.",
        "",
    ]
    lines += rst_table(["Crossing", "Process, supply, temperature, passives"],
                       [(name, title) for name, title in TITLES.items()])
    lines += ["", "Results", "-------", ""]
    body = []
    for corner, name, rng, value, row, verdict in table:
        where = "" if rng is None else ("wide" if int(rng) else "narrow")
        body.append((corner, name, where, "" if value is None else f"{value:.4g}",
                     row.get("unit", ""), limit_text(row), verdict))
    lines += rst_table(["Crossing", "Row", "Range", "Value", "Unit", "Limit", "Verdict"], body)
    lines += ["", f"The f0 rows hold f0/fm to {F0_SPREAD[0]:g} to {F0_SPREAD[1]:g} times its value at tt, "
              "measured with the same bench, which is "
              + ", ".join(f"{'wide' if rng else 'narrow'} {reference[rng]:.4g}" if reference[rng] else
                          f"{'wide' if rng else 'narrow'} not measured" for rng in (1, 0)) + ".", ""]
    detail = []
    for key in sorted(results):
        result = results[key]
        shown = {k: v for k, v in result["figures"].items()
                 if k in SHOWN}
        figures = ", ".join(f"{k} {v[0]:.4g}" + (f" to {v[1]:.4g}" if v[1] != v[0] else "")
                            for k, v in shown.items()) or "none"
        detail.append((key, result["exit"], f"{result['cpu_s'] / 60:.1f}", figures))
    lines += ["Runs", "----", "",
              "Each run is one ``signoff sim`` of one bench at one corner. CPU time is user plus system time of",
              "the run and its simulator, with up to three runs side by side on a shared machine. floor_dbc is",
              "the numerical floor of the whole-circuit spectrum, and a sideband figure close to its magnitude",
              "is set by numerical error rather than by the circuit. carrier_dbc is a datasheet figure.", ""]
    lines += rst_table(["Run", "Exit", "CPU (min)", "Figures"], detail)
    lines += ["", "signoff exits with 1 when a row is missed, so an exit of 1 with figures is a judged run."]
    missed = [entry for entry in table if entry[5] != "met"]
    lines += ["", "Misses", "------", ""]
    if missed:
        for corner, name, rng, value, row, verdict in missed:
            where = "" if rng is None else (" wide" if int(rng) else " narrow")
            shown = "no figure" if value is None else f"{value:.4g} {row.get('unit', '')}".rstrip()
            lines.append(f"- {name}{where} at {corner}: {shown}, limit {limit_text(row)} ({verdict}).")
    else:
        lines.append("Every row was met at every crossing.")
    failed = [key for key in sorted(results) if broken(results[key])]
    lines += ["", "Failed runs", "-----------", ""]
    if failed:
        lines += ["A run that ended with an error gives no figure, and every row it holds counts as missed.", ""]
        for key in failed:
            first = Path(results[key]["log"]).read_text().splitlines()[:1] or ["(empty log)"]
            reason = re.sub(r"; see \S+$", "", first[0])
            lines.append(f"- {key}: {reason}")
    else:
        lines.append("Every run ended without error.")
    lines += ramp_section(results, rows)
    if dirty:
        lines += ["", "The runs used the working tree, where these files differed from the commit above:", ""]
        lines += [f"- ``{entry}``" for entry in dirty]
    lines += extra
    lines.append("")
    Path(path).write_text("\n".join(lines))


def ramp_section(results, spec):
    ramp = results.get(job_name("tt", "startup_ramp", None))
    lines = ["", "Start-up from a supply ramp", "---------------------------", ""]
    if ramp is None:
        return lines + ["The supply-ramp run was not made."]
    figures = ramp["figures"]
    normal = results.get(job_name("tt", "startup", 1), {}).get("figures", {}).get("settle_periods")

    def shown(name):
        return f"{figures[name][1]:.4g}" if name in figures else "not printed"

    lines += [
        "``benches/startup_ramp.sp`` ramps VDDA and VDDD from 0 to 1.8 V over 2 us with ENABLE low, the carrier",
        "held with LO0 high and every input following VDDD, and raises ENABLE just before the sixth BBI edge,",
        "about 1 us after the supplies reach their level. It ran at tt in the wide range with",
        f"``{ramp['command']}`` (exit {ramp['exit']}, {ramp['cpu_s'] / 60:.1f} core-minutes).",
        "",
    ]
    rows = [
        ("VDDA at ENABLE (V)", shown("vdda_at_enable")),
        ("VDDD at ENABLE (V)", shown("vddd_at_enable")),
        ("Highest READY before ENABLE (V)", shown("ready_before_enable_v")),
        ("Highest run before ENABLE (V)", shown("run_before_enable_v")),
        ("Highest DUMP above VDDA before ENABLE (V)", shown("dump_over_vdda_v")),
        ("clamp at ENABLE (V)", shown("clamp_at_enable")),
        ("Lowest clamp from ENABLE until it opens (V)", shown("clamp_while_held_v")),
        ("clamp falls (tone periods after ENABLE)", shown("clamp_open_periods")),
        ("run rises (tone periods after ENABLE)", shown("run_periods")),
        ("READY rises (tone periods after ENABLE)", shown("ready_periods")),
        ("Bias and common-mode nodes settled to 1% (tone periods, worst)", shown("settle_periods")),
        ("The same from the operating point, startup bench at tt (tone periods)",
         "not run" if normal is None else f"{normal[1]:.4g}"),
    ]
    lines += rst_table(["Quantity", "Value"], rows)
    settle = figures.get("settle_periods")
    limit = next((row["max"] for row in spec if row["figure"] == "startup.settle_periods"), None)
    if settle is not None and limit is not None:
        verdict = "meets" if settle[1] <= limit else "misses"
        lines += ["", f"The start-up row allows {limit:g} tone periods, so the start-up from a supply "
                  f"ramp {verdict} it."]
    log = Path(ramp["log"][:-len(".log")]) / "spec" / "startup_ramp" / "tt" / "run.log"
    nodes = []
    if log.exists():
        for line in log.read_text().splitlines():
            match = re.match(r"^(\w+) final (\S+) V, settled (\S+) periods after enable", line)
            if match:
                nodes.append((match.group(1), f"{float(match.group(2)):.4g}", f"{float(match.group(3)):.3g}"))
    if nodes:
        lines += ["", "Each node, with its value just before the clamp opens:", ""]
        lines += rst_table(["Node", "Final (V)", "Settled (tone periods)"], nodes)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="/tmp/crossings/runs", help="run folder")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at a time")
    parser.add_argument("--doc", default=str(ROOT / "doc/crossings.rst"))
    parser.add_argument("--corners", nargs="*", default=list(TITLES))
    parser.add_argument("--benches", nargs="*",
                        default=sorted({bench for bench, _ in BENCHES} | {"startup_ramp"}))
    parser.add_argument("--append", default=None, help="reStructuredText appended to the document")
    parser.add_argument("--reuse", action="store_true", help="parse runs already in the run folder again")
    parser.add_argument("--report-only", action="store_true", help="write the document from finished runs alone")
    parser.add_argument("--commit", default=None, help="commit of an exported tree")
    parser.add_argument("--merge", nargs="*", default=[], help="other run folders whose results to keep")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    store = out / "results.json"
    results = {}
    for folder in args.merge:
        results.update(json.loads((Path(folder) / "results.json").read_text()))

    # typical reference for f0, then the long runs first
    jobs = [("tt", "loops", rng, CONFIG) for rng in (1, 0) if "loops" in args.benches]
    if "startup_ramp" in args.benches:
        jobs += [("tt", "startup_ramp", None, CONFIG), ("tt", "startup", 1, CONFIG)]
    jobs += [(corner, bench, rng, CONFIG) for bench, rng in BENCHES for corner in args.corners
             if bench in args.benches]

    if args.report_only:
        for corner, bench, rng, _ in jobs:
            folder = out / job_name(corner, bench, rng)
            if Path(f"{folder}.usage.json").exists():
                results[job_name(corner, bench, rng)] = parse(corner, bench, rng, folder)
        jobs = []

    lock = threading.Lock()
    slots = threading.Semaphore(args.jobs)
    threads = [threading.Thread(target=run_job, args=(job, out, lock, results, slots, args.reuse))
               for job in jobs]
    for thread in threads:
        thread.start()
        time.sleep(0.5)
    for thread in threads:
        thread.join()
    store.write_text(json.dumps(results, indent=1))

    rows = tomllib.loads((ROOT / LIMITS).read_text())["spec"]
    # An exported tree has no history, so its commit is given on the command line.
    if args.commit:
        commit, dirty = args.commit, []
    else:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "mudtone_meas",
                                "rtl"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.splitlines()
    extra = Path(args.append).read_text().splitlines() if args.append else []
    write_doc(args.doc, results, rows, commit, dirty, [""] + extra if extra else [])
    failed = [key for key, result in results.items() if broken(result)]
    if failed:
        print("runs that failed: " + ", ".join(failed), file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
