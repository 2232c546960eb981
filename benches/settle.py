#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py  settling after a supply ramp, clock running, at VREF and VREFB
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import measure, runs, spice

RAMP_S     = 10e-6
# Any figure up to the specification's 300 us can be judged, with a dwell in
# the band after it that holds the two cycles of the final value and a third,
# and the closing PH0 edge.
LIMIT_S    = 300e-6
DWELL_S    = 3 * runs.CYCLE_S
STOP_S     = LIMIT_S + DWELL_S + 15e-6
MAX_STEP_S = runs.STEP_S
TOLERANCE  = 0.01
CYCLES     = 2
FUNCTION_V = (0.864, 0.936)
PAIR_V     = 0.005
# ZN well below the threshold of the start-up pull-down (nfet_01v8)
RELEASED_V = 0.05
FALSE_V    = 0.1          # beyond a rail, a false solution
FINER      = 4            # step reduction of a repeated run
# The run stops once both outputs have stayed in a band a tenth narrower than
# the tolerance, about the mean of the frozen phases, for the dwell and 2 us.
# A run that never gets there goes on to STOP_S. The frozen mean
# lies within the frozen gap (at most 0.30 mV) of the rotating mean.
STOP_BAND  = 0.9 * TOLERANCE
STOP_DWELL = DWELL_S + 2e-6
NAMES      = ["vref", "ph0", "a", "b", "zn", "vrefb"]
VECTORS    = "v(vref) v(xdut.ph0) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.xcore.xstart.zn) v(vrefb)"


# Bench instruments: a node that counts the time for which both outputs have
# stayed in the band, in volts, and falls back to zero within nanoseconds
# when either leaves it. They load nothing.
TIMER_V_PER_S = 1e3
TIMER_F       = 1e-12


def timer_lines(vref, vrefb):
    inside = " && ".join(f"abs(v({node}) - {level:.6f}) < {STOP_BAND * level:.6f}"
                         for node, level in (("vref", vref), ("vrefb", vrefb)))
    return [f"bsettleinb settleinb 0 v=({inside}) ? 1 : 0",
            f"bsettletmr 0 settletmr i=(v(settleinb) > 0.5) ? {TIMER_V_PER_S * TIMER_F:g} : -1e-3*v(settletmr)",
            f"csettletmr settletmr 0 {TIMER_F:g}"]


def false_solution(data, supply):
    """A node of the core outside the rails, which only a false solution of the poly resistors gives."""
    nodes = [data[name] for name in ("vref", "a", "b", "vrefb")]
    return max(float(values.max()) for values in nodes) > supply + FALSE_V or \
        min(float(values.min()) for values in nodes) < -FALSE_V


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

    # where the outputs go
    states = runs.frozen_states(env, spice.MID_CODE)
    mean = {node: sum(state[node] for state in states) / len(states) for node in ("vref", "vrefb")}

    # power-up from zero, as a real one starts
    supply = f"pwl(0 0 {RAMP_S} {{vsupply}})"
    deck = "\n".join([runs.rotating_deck(env, spice.MID_CODE, supply=supply, tied=True),
                      *timer_lines(mean["vref"], mean["vrefb"])])
    # A run that jumps to a false solution of the poly resistors stops there
    # and is run once more with a finer step, and fails if it jumps again.
    for attempt, max_step in enumerate((MAX_STEP_S, MAX_STEP_S / FINER)):
        spice.run(env, "settle" if attempt == 0 else "settle_finer", deck,
                  f"save {VECTORS} v(settletmr)\nstop when v(settletmr) > {TIMER_V_PER_S * STOP_DWELL:.6g}\n"
                  f"stop when v(xdut.xcore.b) > {env['vdd'] + FALSE_V:g}\n"
                  f"tran 20n {STOP_S} 0 {max_step:g} uic\nwrdata settle.txt {VECTORS}")
        data = measure.read_columns(env["folder"] / "settle.txt", NAMES)
        if not false_solution(data, env["vdd"]):
            break
    else:
        sys.exit("settle: false solution of the poly resistors, with the finer step too")
    print(f"retried = {attempt}")
    time = data["time"]
    run_in = time[-1] - (CYCLES + 1.5) * runs.CYCLE_S
    start, stop = measure.cycle_window(time, data["ph0"], env["vdd"] / 2, run_in, CYCLES)

    final = measure.mean_over(time, data["vref"], start, stop)
    final_b = measure.mean_over(time, data["vrefb"], start, stop)
    faults = final_state_faults(time, data["vref"], data["a"], data["b"], data["zn"], start, stop)
    if faults:
        sys.exit("settle: " + "; ".join(faults) + ", so there is no figure")

    # Settling is judged against the mean of the frozen phases, the level that
    # the output approaches, since a run that stops early ends before its last
    # millivolt of creep. The ramp starts at 0, but a uic run writes its first
    # point one step later.
    settled = measure.settling_time(time, data["vref"], mean["vref"], TOLERANCE, time[0], DWELL_S) + time[0]
    settled_b = measure.settling_time(time, data["vrefb"], mean["vrefb"], TOLERANCE, time[0], DWELL_S) + time[0]
    # the buffer's power-up: how far VREFB ever runs above that level
    overshoot = measure.largest_over(time, data["vrefb"], time[0], time[-1]) - mean["vrefb"]

    print(f"frozen_mean_v = {mean['vref']:.6f}")
    print(f"final_v = {final:.6f}")
    print(f"settle_us = {1e6 * settled:.2f}")
    print(f"final_vrefb_v = {final_b:.6f}")
    print(f"settle_vrefb_us = {1e6 * settled_b:.2f}")
    print(f"powerup_mv = {1e3 * overshoot:.3f}")


if __name__ == "__main__":
    main()
