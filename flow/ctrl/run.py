#!/usr/bin/env python3

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "flow" / "ctrl"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "ctrl" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "ctrl" / "base"
LOGS = WORK / "logs" / "sky130hd" / "ctrl" / "base"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_LIBS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RC_RULES = PDK_ROOT / "sky130A" / "libs.tech" / "openlane"
CORNERS = {
    "slow": (CELL_LIBS / "sky130_fd_sc_hd__ss_100C_1v60.lib", RC_RULES / "rules.openrcx.sky130A.max.calibre"),
    "fast": (CELL_LIBS / "sky130_fd_sc_hd__ff_n40C_1v95.lib", RC_RULES / "rules.openrcx.sky130A.min.calibre"),
}
TIMING_LINE = re.compile(r"ctrl timing (\w+): setup_slack_ns (\S+) hold_slack_ns (\S+) "
                         r"antenna_nets (\d+) unannotated_nets (\d+)")


def stop(message, log=None):
    if log is not None and log.exists():
        sys.stdout.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.exit(f"ctrl flow: {message}")


def run_flow(flow_home):
    # make lvs is left out: the flow's LVS fails as installed, and the logic's rows ask for timing and routing only
    log = WORK / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={WORK}",
               "NUM_CORES=2", "finish"]
    with log.open("w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        stop(f"the flow failed with exit code {status}, see {log}", log)


def route_drc():
    # the router's own count; its report must exist even when it is empty
    if not (REPORTS / "5_route_drc.rpt").exists():
        stop("detailed-route DRC report missing")
    metrics = LOGS / "5_2_route.json"
    if not metrics.exists():
        stop(f"{metrics} missing")
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        stop(f"no detailed-route DRC count in {metrics}")
    return count


def layout_drc():
    # the kit's own deck on the final GDS, which also sees the cells' layers that the router does not
    deck = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    report = WORK / "drc" / "ctrl.lyrdb"
    log = WORK / "drc" / "klayout.log"
    report.parent.mkdir(parents=True, exist_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={RESULTS / '6_final.gds'}", "-rd", "top_cell=ctrl",
               "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true", "-rd", "thr=1"]
    with log.open("w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0 or not report.exists():
        stop(f"KLayout DRC of the final GDS failed with exit code {status}", log)
    text = report.read_text()
    if "<items>" not in text and "<items/>" not in text:
        stop(f"no item list in {report}")
    return text.count("<item>")


def time_corner(corner, flow_home):
    library, rules = CORNERS[corner]
    out = WORK / "timing"
    log = out / f"{corner}.log"
    platform = flow_home / "platforms" / "sky130hd" / "lef"
    environment = dict(os.environ,
                       CTRL_CORNER=corner, CTRL_OUT=str(out), CTRL_LIB=str(library), CTRL_RULES=str(rules),
                       CTRL_ODB=str(RESULTS / "6_final.odb"), CTRL_SDC=str(HERE / "constraint.sdc"),
                       TECH_LEF=str(platform / "sky130_fd_sc_hd.tlef"),
                       SC_LEF=str(platform / "sky130_fd_sc_hd_merged.lef"))
    with log.open("w") as stream:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(HERE / "timing.tcl")],
                                env=environment, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        stop(f"timing at {corner} failed with exit code {status}", log)

    found = [match for match in map(TIMING_LINE.fullmatch, log.read_text().splitlines()) if match]
    if len(found) != 1 or found[0][1] != corner:
        stop(f"no result line in the timing log at {corner}", log)
    setup, hold = float(found[0][2]), float(found[0][3])
    antenna, unannotated = int(found[0][4]), int(found[0][5])

    for name in ("setup", "hold", "check_setup", "electrical", "annotation", "antenna"):
        if not (out / f"{corner}.{name}.rpt").exists():
            stop(f"{corner}.{name}.rpt missing")
    if not (out / f"{corner}.setup.rpt").read_text().strip() or not (out / f"{corner}.hold.rpt").read_text().strip():
        stop(f"empty path report at {corner}")
    for name in ("check_setup", "electrical"):
        text = (out / f"{corner}.{name}.rpt").read_text().strip()
        if text:
            print(text)
            stop(f"{corner}.{name}.rpt is not clean")
    if unannotated:
        stop(f"{unannotated} loaded nets without parasitics at {corner}", log)
    return setup, hold, antenna


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").exists():
        stop(f"no flow at {flow_home}")
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "timing").mkdir(parents=True)

    run_flow(flow_home)
    drc = route_drc()
    layout = layout_drc()
    results = {corner: time_corner(corner, flow_home) for corner in CORNERS}

    for corner, (setup, hold, antenna) in results.items():
        print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns, antenna nets {antenna}")
    print(f"detailed-route DRC errors {drc}, KLayout DRC items on the final GDS {layout}")
    print(f"setup_slack_ns = {min(result[0] for result in results.values()):.4f}")
    print(f"hold_slack_ns = {min(result[1] for result in results.values()):.4f}")
    print(f"violations = {drc + layout + max(result[2] for result in results.values())}")


if __name__ == "__main__":
    main()
