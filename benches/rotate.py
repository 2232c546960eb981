#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rotate.py  rotating reference, mean, ripple and supply current
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tanrota import measure, runs, spice

CYCLES = 2
STOP_S = runs.RUN_IN_S + (CYCLES + 1.5) * runs.CYCLE_S
VECTORS = "v(vref) v(xdut.ph0) i(vdd)"


def main():
    env = spice.environment()

    # start from the rotated mean
    state = runs.mean_state(runs.frozen_states(env, spice.MID_CODE))
    deck = runs.rotating_deck(env, spice.MID_CODE, state)
    spice.run(env, "rotate", deck,
              f"save {VECTORS}\ntran 20n {STOP_S:.6g} 0 0.5u\nwrdata rotate.txt {VECTORS}")

    # window of whole rotation cycles
    data = measure.read_columns(env["folder"] / "rotate.txt", ["vref", "ph0", "idd"])
    time = data["time"]
    start, stop = measure.cycle_window(time, data["ph0"], env["vdd"] / 2, runs.RUN_IN_S, CYCLES)

    print(f"vref_v = {measure.mean_over(time, data['vref'], start, stop):.6f}")
    print(f"ripple_mv = {1e3 * measure.peak_to_peak(time, data['vref'], start, stop):.4f}")
    print(f"idd_ua = {-1e6 * measure.mean_over(time, data['idd'], start, stop):.4f}")


if __name__ == "__main__":
    main()
