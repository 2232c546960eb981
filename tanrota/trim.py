# ---------------------------------------------------------------------------
# trim.py  one-point trim procedure
# ---------------------------------------------------------------------------

import argparse
import math
import operator
import sys

from tanrota.record import RecordError, check_trim_point, read_record
from tanrota.rstring import STEP_FRACTION

TARGET_V      = 0.900
MID_CODE      = 32
MIN_CODE      = 0
MAX_CODE      = 63


def _check_positive(name, value):
    if not (math.isfinite(value) and value > 0.0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")


def _clamp(code):
    return min(max(code, MIN_CODE), MAX_CODE)


# ---------------------------------------------------------------------------
# Output model
# ---------------------------------------------------------------------------

def vref_at_code(vref_mid, code, step=STEP_FRACTION):
    return vref_mid * (1.0 + step * (code - MID_CODE))


def ideal_code(vref_mid, step=STEP_FRACTION, target=TARGET_V):
    return MID_CODE + (target / vref_mid - 1.0) / step


def relative_error(vref, target=TARGET_V):
    return vref / target - 1.0


# ---------------------------------------------------------------------------
# Code choice and verify step
# ---------------------------------------------------------------------------

def choose_code(vref_mid, step=STEP_FRACTION, target=TARGET_V):
    _check_positive("vref_mid", vref_mid)
    _check_positive("step", step)
    _check_positive("target", target)

    wanted = ideal_code(vref_mid, step, target)

    # Up to one step beyond either end is still trimmed to the end code.
    if not MIN_CODE - 1 <= wanted <= MAX_CODE + 1:
        raise ValueError(f"out of trim range: VREF {vref_mid} V at code {MID_CODE} needs "
                         f"code {wanted:.1f}, the range is {MIN_CODE}..{MAX_CODE}")

    return _clamp(round(wanted))


def verify_step(code, vref_measured, step=STEP_FRACTION, target=TARGET_V):
    code = operator.index(code)
    if not MIN_CODE <= code <= MAX_CODE:
        raise ValueError(f"code {code} is outside {MIN_CODE}..{MAX_CODE}")
    _check_positive("vref_measured", vref_measured)
    _check_positive("step", step)
    _check_positive("target", target)

    error = relative_error(vref_measured, target)
    if abs(error) <= step / 2.0:
        return code
    if error > 0.0:
        return _clamp(code - 1)
    return _clamp(code + 1)


def trim(record, step=STEP_FRACTION, target=TARGET_V):
    check_trim_point(record)
    return choose_code(record.vref_v, step, target)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tanrota.trim",
                                     description="Choose the trim code from a tester record.")
    parser.add_argument("record", help="tester record at code 32, 27 C and 1.8 V")
    parser.add_argument("--step", type=float, default=STEP_FRACTION,
                        help=f"step fraction per code (default {STEP_FRACTION})")
    parser.add_argument("--target", type=float, default=TARGET_V,
                        help=f"target VREF in volts (default {TARGET_V})")
    args = parser.parse_args(argv)

    try:
        code = trim(read_record(args.record), args.step, args.target)
    except RecordError as err:
        print(err, file=sys.stderr)
        return 1
    except ValueError as err:
        print(f"{args.record}: {err}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
