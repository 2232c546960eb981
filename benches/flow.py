#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py  routed sequencer: violations and slack at slow and fast
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchlib import flow
from benchlib.spice import record_cpu

FLOW_SCRIPT = ROOT / "scripts/flow.sh"
STA_SCRIPT  = ROOT / "scripts/flow/sta.tcl"
ANT_SCRIPT  = ROOT / "scripts/flow/antenna.tcl"
CORNERS     = ("slow", "fast")
SETTINGS    = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE",
               "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
TIMEOUT_S   = 1200


def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise flow.FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def openroad(script, log, **variables):
    environment = dict(os.environ, **variables)
    run(["openroad", "-no_init", "-no_splash", "-exit", script], log, environment)


def main():
    if "SIGNOFF_DIR" in os.environ:
        record_cpu(os.environ["SIGNOFF_DIR"])
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build/flow"
    work.mkdir(parents=True, exist_ok=True)
    start = time.perf_counter()

    # layout
    run(["bash", FLOW_SCRIPT, work], work / "flow_script.log")
    setting = flow.settings(work / "flow.env", SETTINGS)
    if sorted(setting["CORNERS"].split()) != sorted(CORNERS):
        raise flow.FlowError(f"flow corners are {setting['CORNERS']!r}, expected slow and fast")
    results = Path(setting["RESULTS_DIR"])
    flops = flow.state_register(results / "1_2_yosys.v")

    # The flow places conb_1 without the padding that keeps npc.2 clean, and
    # neither the router nor the antenna check sees that rule.
    ties = flow.tie_cells(results / "6_final.v")
    if ties:
        raise flow.FlowError(f"tie cells {', '.join(ties)} need placement padding (npc.2)")

    # timing, one corner a run
    by_corner = {}
    for corner in CORNERS:
        log = work / f"sta_{corner}.log"
        openroad(STA_SCRIPT, log,
                 FLOW_ODB=str(results / "6_final.odb"),
                 FLOW_SPEF=str(results / "6_final.spef"),
                 FLOW_SDC=setting["SDC_FILE"],
                 FLOW_LIBERTY=setting[f"{corner.upper()}_LIB_FILES"])
        by_corner[corner] = flow.slacks(log)

    # routing and antenna violations
    drc = flow.drc_errors(Path(setting["LOG_DIR"]) / "5_2_route.json",
                          Path(setting["REPORTS_DIR"]) / "5_route_drc.rpt")
    openroad(ANT_SCRIPT, work / "antenna.log", FLOW_ODB=str(results / "6_final.odb"))
    antennas = flow.antenna_violations(work / "antenna.log")
    size = flow.design_size(Path(setting["LOG_DIR"]) / "6_report.json")
    worst = flow.worst(by_corner)

    # summary
    print(f"state register: {', '.join(flops)}")
    print(f"design: {size['cells']:.0f} cells, {size['cell_area_um2']:.1f} um2 of cells, "
          f"{size['die_area_um2']:.1f} um2 die")
    for corner, slack in by_corner.items():
        print(f"{corner}: setup {slack['setup']:.4f} ns, hold {slack['hold']:.4f} ns")
    print(f"worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}")
    print(f"routing DRC errors: {drc}, antenna pin violations: {antennas}")
    print(f"elapsed: {time.perf_counter() - start:.0f} s")
    print(f"violations = {drc + antennas}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
