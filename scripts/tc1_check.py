#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tc1_check.py  effect of the poly resistor tc1 ngspice drops
# ---------------------------------------------------------------------------
"""Compare the reference with the kit's res_xhigh_po as ngspice runs it (body
flat over temperature) and with the body tc1 and tc2 restored, which is what
every sign-off run simulates. The corrected resistor comes from
scripts/make_models.py. The flat figures are for the record only.
"""

import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

sys.path.insert(0, str(ROOT / "scripts"))

import make_models
from benchlib import measure, runs, spice

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
LEAVES = ("mirror", "switch", "pnp", "rstring", "trim", "amp", "startup", "filter", "sequencer")
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def environment(folder, corrected):
    header = folder / "header.spice"
    header.write_text(f".lib {KIT}/sky130.lib.spice tt\n.param vdd=1.8\n.temp 27\n")
    cells = f".include {CELLS}\n" + "".join((ROOT / f"ip/tanrota_{leaf}.spice").read_text() for leaf in LEAVES)
    if corrected:
        cells = make_models.corrected_model(KIT) + "\n" + make_models.renamed(cells)
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    return spice.environment()


def core_sweep(env):
    temps, points = runs.sweep(env, spice.MID_CODE, (1.8,), (-40, 105, 29))
    curve = [sum(points[(1.8, temp)]) / 3 for temp in temps]
    return temps, curve


def filter_figures(env):
    """Settling of the ladder at -40 C and its attenuation at 105 C."""
    deck = "\n".join([
        "* filter alone, driven through the tap impedance",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "vin drive 0 dc 0 ac 1 pwl(0 0 1n 0.9)",
        "rtap drive IN 320k",
        "xfilter IN VREF 0 tanrota_filter",
        spice.load_line(),
    ])
    control = "\n".join([
        "option temp=-40", "tran 0.2u 600u", "wrdata step_cold.txt v(vref)",
        "option temp=105", "ac lin 1 33.333k 33.333k",
        "let attenuation = -db(v(vref))", "print attenuation",
    ])
    log = spice.run(env, "filter", deck, control)
    data = measure.read_columns(env["folder"] / "step_cold.txt", ["vref"])
    settle = measure.settling_time(data["time"], data["vref"], 0.9, 0.01, data["time"][0])
    attenuation = float(re.search(r"attenuation = (\S+)", log)[1])
    return settle, attenuation


def main():
    for corrected in (False, True):
        with tempfile.TemporaryDirectory() as folder:
            env = environment(Path(folder), corrected)
            temps, curve = core_sweep(env)
            settle, attenuation = filter_figures(env)
        label = "with_tc1" if corrected else "without_tc1"
        print(f"{label}_vref_mv = " + " ".join(f"{1e3 * value:.2f}" for value in curve)
              + f" (at {', '.join(f'{temp:g}' for temp in temps)} C)")
        print(f"{label}_tc_ppm = {measure.box_tc_ppm(temps, [curve]):.1f}")
        print(f"{label}_ladder_settle_cold_us = {1e6 * settle:.1f}")
        print(f"{label}_ladder_attenuation_hot_db = {attenuation:.2f}")


if __name__ == "__main__":
    main()
