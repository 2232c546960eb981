#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dem.py  mirror mismatch alone, frozen against rotated
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import runs, spice


def mirror_only_netlist(env):
    """A copy of the cells in which only tanrota_mirror keeps its mismatch."""
    text = env["netlist"].read_text()
    text, count = re.subn(r"(?im)^(\.subckt\s+tanrota_mirror\b[^\n]*(?:\n\+[^\n]*)*)",
                          r"\1\n.param mismatch_factor=1", text)
    if count != 1:
        raise spice.SimulationError(f"{env['netlist']}: tanrota_mirror found {count} times")
    path = env["folder"] / "cells_mirror_mismatch.spice"
    path.write_text(text)
    return path


def main():
    env = spice.environment()
    netlist = mirror_only_netlist(env)
    extra = [".param mismatch_factor=0"]
    # one step from 27 C to the corner's temperature
    span = (min(env["temp"], runs.ROOM_C), max(env["temp"], runs.ROOM_C), 200)
    _, points = runs.sweep(env, spice.MID_CODE, (env["vdd"],), span, netlist=netlist, extra=extra)
    phases = points[(env["vdd"], env["temp"])]
    print(f"frozen_mv = {1e3 * phases[0]:.4f}")
    print(f"rotating_mv = {1e3 * sum(phases) / 3:.4f}")


if __name__ == "__main__":
    main()
