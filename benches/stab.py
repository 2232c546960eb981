#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stab.py  core loop gain at GP in each frozen phase
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import loopgain, runs, spice

SWEEP   = "dec 20 1 1e9"
DRIVER  = "xdut.xcore.xamp.gpo"
LOAD    = "xdut.xcore.gp"
PROBE   = "v.xdut.xcore.xamp.vloop"
VECTORS = f"v({DRIVER}) v({LOAD}) i({PROBE})"
NAMES   = ("driver", "load", "probe")
GMINS   = tuple(gmin for fresh, gmin in runs.RETRIES if fresh)

# The probe sits between the amplifier's output (the drains of the output
# stage and the Miller capacitor) and GP, so that the bias filter, the mirror
# gates and the start-up are on the load side and the bias loop is broken too.
# The Miller capacitor must stay on the driver side. On the load side it
# leaves the loop X, Cc, GP, core, X unbroken, which is positive feedback, and
# the loop gain then has right-half-plane poles and no readable margin.
# Output stage by device type and gate, since the extraction renumbers devices
OUTPUT_STAGE = (("pfet", "X"), ("nfet", "NB"))

PROBE_LINES = """* loop probe, voltage and current injection
vloop GP GPO dc 0 ac {stab_voltage}
iloop 0 GP dc 0 ac {stab_current}"""


# ---------------------------------------------------------------------------
# Netlist with the loop broken
# ---------------------------------------------------------------------------

def broken_amplifier(text):
    """tanrota_amp with its output stage and Miller capacitor moved onto GPO."""
    pattern = r"(?ims)^\.subckt\s+tanrota_amp\b.*?^\.ends\b[^\n]*"
    blocks = re.findall(pattern, text)
    if len(blocks) != 1:
        raise spice.SimulationError(f"tanrota_amp found {len(blocks)} times in the netlist")
    block = blocks[0]
    if re.search(r"\bGPO\b", block, re.IGNORECASE):
        raise spice.SimulationError("tanrota_amp already holds a node GPO")
    for kind, gate in OUTPUT_STAGE:
        block, count = re.subn(rf"(?im)^(x\w+\s+)(?:GP(\s+{gate}\s+\S+)|(\S+\s+{gate}\s+)GP)"
                               rf"(\s+\S+\s+sky130_fd_pr__{kind}_01v8\w*\s)",
                               lambda m: m[1] + (f"GPO{m[2]}" if m[2] else f"{m[3]}GPO") + m[4], block)
        if count != 1:
            raise spice.SimulationError(f"tanrota_amp: {kind} with gate {gate} on GP found {count} times")
    block, count = re.subn(r"(?im)^(x\w+\s+(?:\S+\s+)?)GP(\s+(?:\S+\s+)?sky130_fd_pr__cap_mim_m3_1\b)",
                           r"\1GPO\2", block)
    if count == 0:
        raise spice.SimulationError("tanrota_amp: no Miller capacitor on GP")
    block = re.sub(r"(?im)^(\.ends\b)", PROBE_LINES + r"\n\1", block)
    return re.sub(pattern, lambda _: block, text)


def probe_netlist(env):
    path = env["folder"] / "cells_stab.spice"
    path.write_text(broken_amplifier(spice.inlined(env["netlist"])) + "\n")
    return path


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def control(gmins):
    lines = []
    for phase in range(3):
        for injection, (voltage, current) in (("voltage", (1, 0)), ("current", (0, 1))):
            lines += spice.phase_change(phase)
            lines += [f"alterparam stab_voltage={voltage}", f"alterparam stab_current={current}",
                      "reset", f"option gmin={gmins[phase]}"]
            if injection == "voltage":
                lines += ["op", f"echo point {phase}",
                          "print v(vref) v(xdut.xcore.a) v(xdut.xcore.b)"]
            lines += [f"ac {SWEEP}", f"wrdata stab_p{phase}_{injection}.txt {VECTORS}"]
    return "\n".join(lines)


def operating_points(log):
    pattern = (r"point (\d)\s*\n\s*v\(vref\) = (\S+)\s*\n\s*v\(xdut\.xcore\.a\) = (\S+)"
               r"\s*\n\s*v\(xdut\.xcore\.b\) = (\S+)")
    found = {int(phase): tuple(map(float, values)) for phase, *values in re.findall(pattern, log)}
    if sorted(found) != [0, 1, 2]:
        raise spice.SimulationError(f"operating points of phases {sorted(found)} in the log, 0 to 2 needed")
    return found


def solved_run(env, deck):
    """Operating points of the three phases, each checked.

    A phase whose point lands on a false state of the poly resistors is run
    again at the next smaller gmin, which leads Newton another way, and that
    gmin also serves its AC runs, which solve their own operating point.
    """
    gmins = dict.fromkeys(range(3), GMINS[0])
    for attempt in range(len(GMINS)):
        points = operating_points(spice.run(env, "stab", deck, control(gmins)))
        false = [phase for phase, point in points.items() if not runs.valid(*point)]
        if not false:
            return points, gmins
        if attempt + 1 < len(GMINS):
            for phase in false:
                gmins[phase] = GMINS[attempt + 1]
    vref, node_a, node_b = points[false[0]]
    raise spice.SimulationError(f"phase {false[0]}: no valid operating point "
                                f"(VREF {vref:.4f} V, A {node_a:.4f} V, B {node_b:.4f} V)")


def loop_of(folder, phase):
    voltage = loopgain.read_ac(folder / f"stab_p{phase}_voltage.txt", NAMES)
    current = loopgain.read_ac(folder / f"stab_p{phase}_current.txt", NAMES)
    return loopgain.probe_loop(voltage, current)


def main():
    env = spice.environment()
    netlist = probe_netlist(env)
    deck = spice.frozen_core_deck(env, 0, spice.MID_CODE, netlist,
                                  extra=[".param stab_voltage=1 stab_current=0"])
    points, gmins = solved_run(env, deck)

    results = {}
    for phase in range(3):
        frequency, loop = loop_of(env["folder"], phase)
        results[phase] = loopgain.margins(frequency, loop)
    pm_phase, gm_phase = loopgain.worst(results)

    for phase, result in results.items():
        if gmins[phase] != runs.GMIN:
            print(f"* phase {phase} was solved at gmin {gmins[phase]:g}")
        print(f"vref_p{phase}_v = {points[phase][0]:.5f}")
        print(f"pm_p{phase}_deg = {result.pm_deg:.2f}")
        print(f"ugf_p{phase}_khz = {result.ugf_hz / 1e3:.2f}")
        if result.gm_db < float("inf"):
            print(f"gm_p{phase}_db = {result.gm_db:.2f}")
    print(f"pm_deg = {results[pm_phase].pm_deg:.2f}")
    print(f"ugf_khz = {results[pm_phase].ugf_hz / 1e3:.2f}")
    if results[gm_phase].gm_db < float("inf"):
        print(f"gm_db = {results[gm_phase].gm_db:.2f}")
    else:
        print("* the phase stays above -180 deg up to 1 GHz in every phase, so there is no gain margin")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, loopgain.LoopGainError) as err:
        sys.exit(f"stab: {err}")
