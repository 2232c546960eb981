#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# psrr.py  rejection of a 10 kHz supply tone, rotating, at VREF and VREFB
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import measure, runs, spice

TONE_HZ    = 10e3
TONE_V     = 0.010
# Three tone periods are ten rotation cycles, so neither the rotation's
# harmonics nor their products with the tone fall into the tone's bin.
WINDOW_S   = 300e-6
CYCLES     = 10
# The tone is switched on at zero and its start still decays through the
# ladder after the run-in: at tt the window from 55 us reads 0.14 dB below
# one from 205 us.
STOP_S     = runs.RUN_IN_S + WINDOW_S + 1 / spice.CLOCK_HZ
MAX_STEP_S = 0.5e-6
NAMES      = ["vref", "vdd", "ph0", "ph1", "ph2", "vrefb"]
VECTORS    = "v(vref) v(vdd) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(vrefb)"


def main():
    env = spice.environment()

    state = runs.mean_state(runs.frozen_states(env, spice.MID_CODE))
    supply = f"dc {{vsupply}} sin({{vsupply}} {TONE_V} {TONE_HZ})"
    deck = runs.rotating_deck(env, spice.MID_CODE, state, supply=supply)
    spice.run(env, "psrr", deck,
              f"save {VECTORS}\ntran 20n {STOP_S:.6g} 0 {MAX_STEP_S:.6g}\nwrdata psrr.txt {VECTORS}")

    # window of whole tone periods and rotation cycles, every phase visited
    data = measure.read_columns(env["folder"] / "psrr.txt", NAMES)
    time = data["time"]
    threshold = env["vdd"] / 2
    start, stop = measure.cycle_window(time, data["ph0"], threshold, runs.RUN_IN_S, CYCLES)
    measure.phase_shares(time, [data["ph0"], data["ph1"], data["ph2"]], threshold, start, stop)
    stop = start + WINDOW_S

    print(f"tone_vref_uv = {1e6 * measure.tone_amplitude(time, data['vref'], TONE_HZ, start, stop):.3f}")
    print(f"psrr_db = {measure.rejection_db(time, data['vdd'], data['vref'], TONE_HZ, start, stop):.2f}")
    print(f"tone_vrefb_uv = {1e6 * measure.tone_amplitude(time, data['vrefb'], TONE_HZ, start, stop):.3f}")
    print(f"psrr_vrefb_db = {measure.rejection_db(time, data['vdd'], data['vrefb'], TONE_HZ, start, stop):.2f}")


if __name__ == "__main__":
    main()
