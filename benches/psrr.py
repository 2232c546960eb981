#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# psrr.py  rejection of a 10 kHz supply tone, rotating
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tanrota import measure, runs, spice

TONE_HZ   = 10e3
TONE_V    = 0.010
WINDOW_S  = 300e-6          # 3 tone periods and 10 rotation cycles
STOP_S    = runs.RUN_IN_S + runs.CYCLE_S + WINDOW_S + 10e-6
VECTORS   = "v(vref) v(vdd) v(xdut.ph0)"


def main():
    env = spice.environment()

    state = runs.mean_state(runs.frozen_states(env, spice.MID_CODE))
    supply = f"dc {{vsupply}} sin({{vsupply}} {TONE_V} {TONE_HZ})"
    deck = runs.rotating_deck(env, spice.MID_CODE, state, supply=supply)
    spice.run(env, "psrr", deck,
              f"save {VECTORS}\ntran 20n {STOP_S:.6g} 0 0.5u\nwrdata psrr.txt {VECTORS}")

    data = measure.read_columns(env["folder"] / "psrr.txt", ["vref", "vdd", "ph0"])
    time = data["time"]
    start, _ = measure.cycle_window(time, data["ph0"], env["vdd"] / 2, runs.RUN_IN_S, 1)
    stop = start + WINDOW_S

    print(f"tone_vref_uv = {1e6 * measure.tone_amplitude(time, data['vref'], TONE_HZ, start, stop):.3f}")
    print(f"psrr_db = {measure.rejection_db(time, data['vdd'], data['vref'], TONE_HZ, start, stop):.2f}")


if __name__ == "__main__":
    main()
