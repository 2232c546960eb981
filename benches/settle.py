#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py  settling after a supply ramp, clock running
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import measure, runs, spice

RAMP_S     = 10e-6
# Any figure up to the specification's 300 us can be judged, with a dwell in
# the band after it that holds the three cycles of the final value and a
# fourth, and the closing PH0 edge.
LIMIT_S    = 300e-6
DWELL_S    = 4 * runs.CYCLE_S
STOP_S     = LIMIT_S + DWELL_S + 15e-6
MAX_STEP_S = 0.5e-6
TOLERANCE  = 0.01
CYCLES     = 3
FUNCTION_V = (0.864, 0.936)
PAIR_V     = 0.005
# ZN well below the threshold of the start-up pull-down (nfet_01v8)
RELEASED_V = 0.05
NAMES      = ["vref", "ph0", "a", "b", "zn"]
VECTORS    = "v(vref) v(xdut.ph0) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.xcore.xstart.zn)"


def final_state_faults(time, vref, node_a, node_b, zn, start, stop):
    """What is wrong with the state over the final cycles, if anything."""
    # A and B part by up to 15 mV for a few ns at each phase change, so their
    # mean over the cycles is held to the limit.
    final = measure.mean_over(time, vref, start, stop)
    pair = measure.mean_over(time, node_a - node_b, start, stop)
    start_up = measure.largest_over(time, zn, start, stop)
    faults = []
    if not FUNCTION_V[0] <= final <= FUNCTION_V[1]:
        faults.append(f"final VREF {final:.4f} V outside {FUNCTION_V[0]} to {FUNCTION_V[1]} V")
    if abs(pair) > PAIR_V:
        faults.append(f"A and B {1e3 * pair:+.2f} mV apart over the final cycles")
    if start_up > RELEASED_V:
        faults.append(f"start-up not released, ZN reaches {start_up:.3f} V over the final cycles")
    return faults


def main():
    env = spice.environment()

    # power-up from zero, as a real one starts
    supply = f"pwl(0 0 {RAMP_S} {{vsupply}})"
    deck = runs.rotating_deck(env, spice.MID_CODE, supply=supply, tied=True)
    spice.run(env, "settle", deck,
              f"save {VECTORS}\ntran 20n {STOP_S} 0 {MAX_STEP_S} uic\nwrdata settle.txt {VECTORS}")

    data = measure.read_columns(env["folder"] / "settle.txt", NAMES)
    time = data["time"]
    run_in = STOP_S - (CYCLES + 1.5) * runs.CYCLE_S
    start, stop = measure.cycle_window(time, data["ph0"], env["vdd"] / 2, run_in, CYCLES)

    final = measure.mean_over(time, data["vref"], start, stop)
    faults = final_state_faults(time, data["vref"], data["a"], data["b"], data["zn"], start, stop)
    if faults:
        sys.exit("settle: " + "; ".join(faults) + ", so there is no figure")

    # The ramp starts at 0, but a uic run writes its first point one step later.
    settled = measure.settling_time(time, data["vref"], final, TOLERANCE, time[0], DWELL_S) + time[0]

    print(f"final_v = {final:.6f}")
    print(f"settle_us = {1e6 * settled:.2f}")


if __name__ == "__main__":
    main()
