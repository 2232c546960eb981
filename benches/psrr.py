#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# psrr.py  rejection of a 10 kHz supply tone, rotating, at VREF and VREFB
# ---------------------------------------------------------------------------
# VREFB carries 2 pF and no current unless the bench's cload (2 pF units) and
# rload parameters say otherwise.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import measure, runs, spice

TONE_HZ    = 10e3
TONE_V     = 0.010
# Each trace is first taken less itself one rotation cycle earlier, which
# removes the rotation's ripple exactly and scales the tone alike at VDD and at
# the output. The tone is then read over one of its periods. The start of the
# tone still decays through the ladder in that window, so the figure reads low:
# at ss_cold by 0.9 dB at VREF and 0.2 dB at VREFB against a plain 300 us
# window from 205 us, at tt by 1.5 and 0.8 dB against one from 25 us.
WINDOW_S   = 1 / TONE_HZ
LAG_S      = runs.CYCLE_S
CYCLES     = 4
STOP_S     = runs.RUN_IN_S + LAG_S + WINDOW_S + runs.TAIL_S
MAX_STEP_S = runs.STEP_S
NAMES      = ["vref", "vdd", "ph0", "ph1", "ph2", "vrefb"]
VECTORS    = "v(vref) v(vdd) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(vrefb)"


def main():
    env = spice.environment()
    load = spice.vrefb_load(env["cload"], env["rload"])

    state = runs.mean_state(runs.frozen_states(env, spice.MID_CODE, load=load))
    supply = f"dc {{vsupply}} sin({{vsupply}} {TONE_V} {TONE_HZ})"
    deck = runs.rotating_deck(env, spice.MID_CODE, state, supply=supply, load=load)
    spice.run(env, "psrr", deck,
              f"save {VECTORS}\ntran 20n {STOP_S:.6g} 0 {MAX_STEP_S:.6g}\nwrdata psrr.txt {VECTORS}")

    # every phase visited, then one tone period of the lagged difference
    data = measure.read_columns(env["folder"] / "psrr.txt", NAMES)
    time = data["time"]
    threshold = env["vdd"] / 2
    start, stop = measure.cycle_window(time, data["ph0"], threshold, runs.RUN_IN_S, CYCLES)
    measure.phase_shares(time, [data["ph0"], data["ph1"], data["ph2"]], threshold, start, stop)
    start = start + LAG_S
    stop = start + WINDOW_S
    lagged, supply_d = measure.lag_difference(time, data["vdd"], LAG_S)
    pins = {name: measure.lag_difference(time, data[name], LAG_S)[1] for name in ("vref", "vrefb")}

    # the difference scales the tone by 2 sin(pi f lag)
    scale = 2 * abs(math.sin(math.pi * TONE_HZ * LAG_S))
    for name, figure in (("vref", "psrr_db"), ("vrefb", "psrr_vrefb_db")):
        tone = measure.tone_amplitude(lagged, pins[name], TONE_HZ, start, stop) / scale
        print(f"tone_{name}_uv = {1e6 * tone:.3f}")
        print(f"{figure} = {measure.rejection_db(lagged, supply_d, pins[name], TONE_HZ, start, stop):.2f}")


if __name__ == "__main__":
    main()
