#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py  one-point trim at 27 C, then supply and temperature
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tanrota import record, trim
from benchlib import measure, runs, spice

TEST_TEMP    = 27.0
TEST_SUPPLY  = 1.8
SUPPLIES     = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 105, 29)       # first, last and step of the DC sweep, C
PROBE_A      = 1e-9                 # drawn out of VREF for its output resistance


def tester_means(run, codes):
    """VREFB through the tester channel, averaged over the phases, and VREF beside it."""
    vref = run.codes(codes, TEST_SUPPLY, TEST_TEMP)
    return {code: {"vref": sum(vref[code]) / 3, "vrefb": sum(run.buffered[code]) / 3} for code in codes}


def main():
    env = spice.environment()
    with runs.FrozenRun(env, "trim", extra=[runs.PROBE_LINE]) as run:

        # tester measurement at mid code through the tester channel
        run.tester(spice.TESTER_OHM)
        means = tester_means(run, (trim.MID_CODE,))
        untrimmed, untrimmed_vref = means[trim.MID_CODE]["vrefb"], means[trim.MID_CODE]["vref"]

        # The mean of the three frozen phases stands for the average over
        # whole rotation cycles, which the rotate bench's frozen gap confirms.
        tester = record.Record(part=f"sim-{env['corner']}-{env['seed'] or 'nominal'}",
                               temp_c=TEST_TEMP, vdd_v=TEST_SUPPLY, code=trim.MID_CODE,
                               vref_v=untrimmed, clock_hz=spice.CLOCK_HZ, rst_n="high",
                               cycles=1, pin=record.TRIM_PIN, buf_en="high",
                               load_ohm=spice.TESTER_OHM)
        path = env["folder"] / "tester.rec"
        record.write_record(path, tester)

        # trim and verify through the same channel
        code = trim.trim(record.read_record(path))
        verified = tester_means(run, (code,))[code]["vrefb"]
        final = trim.verify_step(code, verified)

        # The trim range and the channel's own drop are the design's, not the
        # seed's, so they are taken at the nominal run of each corner alone.
        nominal = not env["seed"]
        if nominal:
            span = tester_means(run, (trim.MIN_CODE, trim.MAX_CODE))
        run.tester(spice.OPEN_OHM)
        if nominal:
            open_mid = tester_means(run, (trim.MID_CODE,))[trim.MID_CODE]
            run.probe(PROBE_A)
            probed = tester_means(run, (trim.MID_CODE,))[trim.MID_CODE]
            run.probe(0.0)

        # supply and temperature, VREF with its gate load and VREFB unloaded
        temps, points = run.sweep(final, SUPPLIES, TEMPERATURES)
        buffered = run.buffered

    # both pins over supply and temperature from the same solutions
    pins = {}
    for name, values in (("vref", points), ("vrefb", buffered)):
        means = {key: sum(phases) / len(phases) for key, phases in values.items()}
        curves = [[means[(supply, temp)] for temp in temps] for supply in SUPPLIES]
        pins[name] = {"means": means,
                      "error": measure.worst_error_pct(list(means.values()), trim.TARGET_V),
                      "tc": measure.box_tc_ppm(temps, curves)}
    offset = measure.signed_worst([pins["vrefb"]["means"][key] - pins["vref"]["means"][key]
                                   for key in pins["vref"]["means"]])
    print(f"trim_code = {final}")
    print(f"first_code = {code}")
    if nominal:
        low, high = span[trim.MIN_CODE]["vrefb"], span[trim.MAX_CODE]["vrefb"]
        step = (high - low) / (trim.MAX_CODE - trim.MIN_CODE) / untrimmed
        print(f"span_low_pct = {100 * (low / untrimmed - 1):.3f}")
        print(f"span_high_pct = {100 * (high / untrimmed - 1):.3f}")
        print(f"step_pct = {100 * step:.5f}")
        print(f"step_constant_pct = {100 * trim.STEP_FRACTION:.5f}")
        print(f"tester_drop_mv = {1e3 * (open_mid['vrefb'] - untrimmed):.4f}")
        print(f"vref_rout_mohm = {(open_mid['vref'] - probed['vref']) / PROBE_A / 1e6:.3f}")
    print(f"untrimmed_pct = {100 * (untrimmed / trim.TARGET_V - 1):.4f}")
    print(f"untrimmed_vref_pct = {100 * (untrimmed_vref / trim.TARGET_V - 1):.4f}")
    print(f"error_vref_pct = {pins['vref']['error']:.4f}")
    print(f"error_vrefb_pct = {pins['vrefb']['error']:.4f}")
    print(f"error_pct = {max(pins['vref']['error'], pins['vrefb']['error']):.4f}")
    print(f"tc_vref_ppm = {pins['vref']['tc']:.3f}")
    print(f"tc_vrefb_ppm = {pins['vrefb']['tc']:.3f}")
    print(f"tc_ppm = {max(pins['vref']['tc'], pins['vrefb']['tc']):.3f}")
    print(f"buffer_offset_mv = {1e3 * offset:.4f}")


if __name__ == "__main__":
    main()
