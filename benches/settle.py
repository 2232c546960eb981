#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py  settling after a supply ramp, clock running
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tanrota import measure, runs, spice

RAMP_S    = 10e-6
STOP_S    = 640e-6
TOLERANCE = 0.01
CYCLES    = 3
VECTORS   = "v(vref) v(xdut.ph0)"


def deck(env):
    """Power-up from zero with RST_N and the code tied to the supply."""
    period = 1 / spice.CLOCK_HZ
    width = period / 2 - spice.EDGE_S
    lines = [
        "* supply ramp, clock running",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {spice.project_file('ip/tanrota_core.spice')}",
        f".include {spice.project_file('ip/tanrota.spice')}",
        ".param vsupply={vdd}",
        f"vdd VDD 0 pwl(0 0 {RAMP_S} {{vsupply}})",
        f"vclk clkdrv 0 pulse(0 {{vsupply}} {period / 2} {spice.EDGE_S} {spice.EDGE_S} {width} {period})",
        f"rclk clkdrv CLK {spice.SOURCE_OHM}",
        f"rrst VDD RST_N {spice.SOURCE_OHM}",
    ]
    for bit in range(spice.TRIM_BITS):
        level = "VDD" if spice.MID_CODE >> bit & 1 else "0"
        lines.append(f"rtrim{bit} {level} TRIM[{bit}] {spice.SOURCE_OHM}")
    lines += [f"xdut {spice.TOP_PORTS} tanrota".replace(" VSS ", " 0 ", 1), spice.load_line()]
    return "\n".join(lines)


def main():
    env = spice.environment()
    spice.run(env, "settle", deck(env),
              f"save {VECTORS}\ntran 20n {STOP_S} 0 0.5u uic\nwrdata settle.txt {VECTORS}")

    data = measure.read_columns(env["folder"] / "settle.txt", ["vref", "ph0"])
    time = data["time"]
    run_in = STOP_S - (CYCLES + 1.5) * runs.CYCLE_S
    start, stop = measure.cycle_window(time, data["ph0"], env["vdd"] / 2, run_in, CYCLES)
    final = measure.mean_over(time, data["vref"], start, stop)

    # The ramp starts at 0, but a uic run writes its first point one step later.
    settled = measure.settling_time(time, data["vref"], final, TOLERANCE, time[0]) + time[0]

    print(f"final_v = {final:.6f}")
    print(f"settle_us = {1e6 * settled:.2f}")


if __name__ == "__main__":
    main()
