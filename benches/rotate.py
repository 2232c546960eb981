#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rotate.py  rotating reference, mean, ripple and supply current, at VREF and VREFB
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import measure, runs, spice

# One rotation cycle holds the whole periodic ripple, so a single cycle after
# the run-in gives the mean, the ripple and the gap.
CYCLES     = 1
STOP_S     = runs.RUN_IN_S + CYCLES * runs.CYCLE_S + runs.TAIL_S
MAX_STEP_S = runs.STEP_S
NAMES      = ["vref", "tap", "ph0", "ph1", "ph2", "idd", "vrefb"]
VECTORS    = "v(vref) v(xdut.xcore.tap) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) i(vdd) v(vrefb)"


def main():
    env = spice.environment()

    # start from the rotated mean, with the devices of the rotating run
    states = runs.frozen_states(env, spice.MID_CODE, sequencer=True)
    deck = runs.rotating_deck(env, spice.MID_CODE, runs.mean_state(states))
    spice.run(env, "rotate", deck,
              f"save {VECTORS}\ntran 20n {STOP_S:.6g} 0 {MAX_STEP_S:.6g}\nwrdata rotate.txt {VECTORS}")

    # window of whole rotation cycles, every phase visited
    data = measure.read_columns(env["folder"] / "rotate.txt", NAMES)
    time = data["time"]
    threshold = env["vdd"] / 2
    start, stop = measure.cycle_window(time, data["ph0"], threshold, runs.RUN_IN_S, CYCLES)
    measure.phase_shares(time, [data["ph0"], data["ph1"], data["ph2"]], threshold, start, stop)

    # rotating mean at the trim selector against the frozen phases
    frozen_taps = [state["xdut.xcore.tap"] for state in states]
    gap = measure.frozen_gap(time, data["tap"], start, stop, frozen_taps)

    print(f"vref_v = {measure.mean_over(time, data['vref'], start, stop):.6f}")
    print(f"ripple_mv = {1e3 * measure.peak_to_peak(time, data['vref'], start, stop):.4f}")
    print(f"vrefb_v = {measure.mean_over(time, data['vrefb'], start, stop):.6f}")
    print(f"ripple_vrefb_mv = {1e3 * measure.peak_to_peak(time, data['vrefb'], start, stop):.4f}")
    print(f"idd_ua = {-1e6 * measure.mean_over(time, data['idd'], start, stop):.4f}")
    print(f"frozen_gap_mv = {1e3 * gap:.4f}")


if __name__ == "__main__":
    main()
