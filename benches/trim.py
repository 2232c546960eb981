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


def rotated_means(run, codes):
    values = run.codes(codes, TEST_SUPPLY, TEST_TEMP)
    return {code: sum(phases) / len(phases) for code, phases in values.items()}


def main():
    env = spice.environment()
    with runs.FrozenRun(env, "trim") as run:

        # tester measurement at mid code, and the trim range
        means = rotated_means(run, (trim.MID_CODE, trim.MIN_CODE, trim.MAX_CODE))
        untrimmed, low, high = means[trim.MID_CODE], means[trim.MIN_CODE], means[trim.MAX_CODE]

        # The mean of the three frozen phases stands for the average over
        # whole rotation cycles, which the rotate bench's frozen gap confirms.
        tester = record.Record(part=f"sim-{env['corner']}-{env['seed'] or 'nominal'}",
                               temp_c=TEST_TEMP, vdd_v=TEST_SUPPLY, code=trim.MID_CODE,
                               vref_v=untrimmed, clock_hz=spice.CLOCK_HZ, rst_n="high",
                               cycles=1)
        path = env["folder"] / "tester.rec"
        record.write_record(path, tester)

        # trim and verify
        code = trim.trim(record.read_record(path))
        verified = rotated_means(run, (code,))[code]
        final = trim.verify_step(code, verified)

        # supply and temperature
        temps, points = run.sweep(final, SUPPLIES, TEMPERATURES)

    means = {key: sum(values) / len(values) for key, values in points.items()}
    curves = [[means[(supply, temp)] for temp in temps] for supply in SUPPLIES]
    step = (high - low) / (trim.MAX_CODE - trim.MIN_CODE) / untrimmed

    print(f"trim_code = {final}")
    print(f"first_code = {code}")
    print(f"span_low_pct = {100 * (low / untrimmed - 1):.3f}")
    print(f"span_high_pct = {100 * (high / untrimmed - 1):.3f}")
    print(f"step_pct = {100 * step:.5f}")
    print(f"step_constant_pct = {100 * trim.STEP_FRACTION:.5f}")
    print(f"untrimmed_pct = {100 * (untrimmed / trim.TARGET_V - 1):.4f}")
    print(f"error_pct = {measure.worst_error_pct(list(means.values()), trim.TARGET_V):.4f}")
    print(f"tc_ppm = {measure.box_tc_ppm(temps, curves):.3f}")


if __name__ == "__main__":
    main()
