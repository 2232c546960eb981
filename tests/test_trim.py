# ---------------------------------------------------------------------------
# test_trim.py  tests of tester records and trim
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tanrota.record import Record, RecordError, read_record, write_record
from tanrota.trim import STEP_FRACTION, choose_code, main, trim, verify_step

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

STEPS = [STEP_FRACTION, 0.0013]
RECORD_STEP = 0.00135   # step that the case records were written for
CODES = [0, 1, 2, 17, 31, 32, 33, 48, 61, 62, 63]


def mid_vref(code, step, target=0.900):
    # VREF at code 32 of a part whose exact trim code is the one given
    return target / (1.0 + step * (code - 32))


def good_record(**changes):
    values = dict(part="W07-X12-Y03", temp_c=27.0, vdd_v=1.8, code=32, vref_v=0.912345,
                  clock_hz=100e3, rst_n="high", cycles=8, pin="VREFB", buf_en="high", load_ohm=1e6)
    values.update(changes)
    return Record(**values)


# ---------------------------------------------------------------------------
# Code choice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("code", CODES)
def test_choose_code_finds_known_code(code, step):
    assert choose_code(mid_vref(code, step), step) == code


@pytest.mark.parametrize("code", [5, 32, 58])
def test_choose_code_rounds_to_nearest(code):
    assert choose_code(mid_vref(code + 0.4, STEP_FRACTION)) == code
    assert choose_code(mid_vref(code + 0.6, STEP_FRACTION)) == code + 1
    assert choose_code(mid_vref(code - 0.4, STEP_FRACTION)) == code


def test_step_constant_follows_the_string():
    # the constant is the generator's, not a typed copy
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen_rstring", ROOT / "scripts/gen_rstring.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert STEP_FRACTION == pytest.approx(generator.trim_step(), abs=5e-7)
    assert 0.0 < STEP_FRACTION <= 0.0015
    assert 32 * STEP_FRACTION >= 0.04 and 31 * STEP_FRACTION >= 0.04


def test_choose_code_other_target():
    assert choose_code(mid_vref(12, 0.0013, target=1.2), 0.0013, target=1.2) == 12


def test_choose_code_clamps_within_one_step():
    assert choose_code(mid_vref(-0.8, STEP_FRACTION)) == 0
    assert choose_code(mid_vref(63.8, STEP_FRACTION)) == 63


@pytest.mark.parametrize("code", [-1.5, -10.0, 64.5, 80.0])
def test_choose_code_out_of_range(code):
    with pytest.raises(ValueError, match="out of trim range"):
        choose_code(mid_vref(code, STEP_FRACTION))


@pytest.mark.parametrize("vref", [0.0, -0.9, math.nan, math.inf])
def test_choose_code_bad_vref(vref):
    with pytest.raises(ValueError):
        choose_code(vref)


# ---------------------------------------------------------------------------
# Verify step
# ---------------------------------------------------------------------------

def test_verify_step_moves_toward_target():
    s = STEP_FRACTION
    assert verify_step(40, 0.9 * (1 + 0.6 * s)) == 39
    assert verify_step(40, 0.9 * (1 - 0.6 * s)) == 41
    assert verify_step(40, 0.9 * (1 + 3.0 * s)) == 39


def test_verify_step_keeps_code_within_half_step():
    s = STEP_FRACTION
    assert verify_step(40, 0.9) == 40
    assert verify_step(40, 0.9 * (1 + 0.4 * s)) == 40
    assert verify_step(40, 0.9 * (1 - 0.4 * s)) == 40


def test_verify_step_clamps():
    s = STEP_FRACTION
    assert verify_step(0, 0.9 * (1 + 2 * s)) == 0
    assert verify_step(63, 0.9 * (1 - 2 * s)) == 63
    assert verify_step(0, 0.9 * (1 - 2 * s)) == 1
    assert verify_step(63, 0.9 * (1 + 2 * s)) == 62


@pytest.mark.parametrize("code, vref", [(64, 0.9), (-1, 0.9), (40, 0.0), (40, math.nan)])
def test_verify_step_bad_input(code, vref):
    with pytest.raises(ValueError):
        verify_step(code, vref)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def test_read_record():
    record = read_record(CASES / "good_w07.rec")
    assert record == good_record()
    assert trim(record, step=RECORD_STEP) == 22


def test_read_record_comments_and_tolerance():
    record = read_record(CASES / "good_w02.rec")
    assert record.part == "W02-X05-Y11"
    assert trim(record, step=RECORD_STEP) == 41


@pytest.mark.parametrize("code", CODES)
def test_generated_records(tmp_path, code):
    path = tmp_path / "part.rec"
    write_record(path, good_record(vref_v=mid_vref(code, STEP_FRACTION)))
    assert trim(read_record(path)) == code


def test_write_read_round_trip(tmp_path):
    record = good_record(temp_c=26.6, vdd_v=1.791, vref_v=0.8876543210987)
    write_record(tmp_path / "part.rec", record)
    assert read_record(tmp_path / "part.rec") == record


GARBLED = [
    ("truncated.rec",       "missing key"),
    ("wrong_format.rec",    ":2: format"),
    ("nonnumeric_vref.rec", ":7: vref_v is not a number"),
    ("duplicate_key.rec",   ":6: duplicate key"),
    ("code31.rec",          "code 32"),
    ("frozen.rec",          "RST_N high"),
    ("clock_stopped.rec",   "clock running"),
    ("no_condition.rec",    "missing key.*clock_hz, rst_n, cycles, pin, buf_en, load_ohm"),
    ("at_vref.rec",         "measurement at VREFB"),
    ("buffer_off.rec",      "BUF_EN high"),
    ("low_load.rec",        "tester load of at least"),
    ("no_average.rec",      "whole rotation cycles"),
    ("wrong_temp.rec",      "27.0 C"),
    ("empty.rec",           "empty"),
    ("no_such_part.rec",    "not found"),
]


@pytest.mark.parametrize("name, problem", GARBLED)
def test_garbled_record(name, problem):
    with pytest.raises(RecordError, match=problem) as caught:
        trim(read_record(CASES / name))
    assert name in str(caught.value)


def record_text(**changes):
    rows = dict(format="tanrota-record 3", part="W07-X12-Y03", temp_c="27.0",
                vdd_v="1.800", code="32", vref_v="0.912345", clock_hz="100000.0",
                rst_n="high", cycles="8", pin="VREFB", buf_en="high", load_ohm="1e6")
    rows.update(changes)
    return "".join(f"{key} {value}\n" for key, value in rows.items())


@pytest.mark.parametrize("key, value, problem", [
    ("vref_v", "nan",  "not finite"),
    ("vref_v", "1.9",  "outside"),
    ("vref_v", "-0.1", "outside"),
    ("code",   "64",   "outside"),
    ("code",   "32.0", "not an integer"),
    ("spare",  "1",    "unknown key"),
    ("vref_v", "",     "no value"),
    ("part",   "W07 X12", "one word"),
    ("rst_n",  "1",    "rst_n must be"),
    ("cycles", "2.5",  "not an integer"),
    ("cycles", "-1",   "negative"),
    ("clock_hz", "fast", "not a number"),
    ("pin",    "vrefb", "pin must be"),
    ("pin",    "TAP",  "pin must be"),
    ("buf_en", "1",    "buf_en must be"),
    ("load_ohm", "1M", "not a number"),
    ("load_ohm", "0",  "not positive"),
    ("load_ohm", "-1e6", "not positive"),
    ("format", "tanrota-record 2", "format"),
])
def test_bad_values(tmp_path, key, value, problem):
    path = tmp_path / "part.rec"
    path.write_text(record_text(**{key: value}))
    with pytest.raises(RecordError, match=problem):
        read_record(path)


def test_format_line_first(tmp_path):
    path = tmp_path / "part.rec"
    lines = (CASES / "good_w07.rec").read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(RecordError, match=":2: first entry"):
        read_record(path)


@pytest.mark.parametrize("changes", [dict(vdd_v=1.75), dict(temp_c=27.6), dict(code=40),
                                     dict(rst_n="low"), dict(clock_hz=0.0), dict(clock_hz=50e3),
                                     dict(cycles=0), dict(rst_n="", clock_hz=0.0, cycles=0)])
def test_trim_point(changes):
    with pytest.raises(RecordError):
        trim(good_record(**changes))
    assert trim(good_record(temp_c=27.5, vdd_v=1.81), step=RECORD_STEP) == 22


def test_read_record_high_impedance_meter():
    # a 10 GOhm meter on VREFB is as good as the 1 MOhm channel
    record = read_record(CASES / "good_w11.rec")
    assert (record.pin, record.buf_en, record.load_ohm) == ("VREFB", "high", 1e10)
    assert trim(record, step=RECORD_STEP) == 41


@pytest.mark.parametrize("changes, problem", [
    (dict(pin="VREF"), "measurement at VREFB"),
    (dict(pin="VREF", load_ohm=1e12), "measurement at VREFB"),
    (dict(buf_en="low"), "BUF_EN high"),
    (dict(load_ohm=999e3), "tester load"),
    (dict(load_ohm=10e3), "tester load"),
])
def test_unbuffered_measurement_refused(changes, problem):
    with pytest.raises(RecordError, match=problem):
        trim(good_record(**changes), step=RECORD_STEP)


@pytest.mark.parametrize("load", [1e6, 1e7, 1e9])
def test_buffered_measurement_accepted(load):
    # the same part read at VREFB, buffer on, through any load of 1 MOhm or more
    assert trim(good_record(load_ohm=load), step=RECORD_STEP) == 22


def test_rotating_condition_accepted():
    # the same part, taken rotating, trims; taken frozen it is refused
    assert trim(good_record(clock_hz=104e3, cycles=1), step=RECORD_STEP) == 22
    with pytest.raises(RecordError, match="RST_N high"):
        trim(good_record(rst_n="low"), step=RECORD_STEP)


def test_write_refuses_bad_record(tmp_path):
    with pytest.raises(RecordError):
        write_record(tmp_path / "part.rec", good_record(vref_v=math.nan))
    with pytest.raises(RecordError):
        write_record(tmp_path / "part.rec", good_record(part="W07 X12"))
    with pytest.raises(RecordError):
        write_record(tmp_path / "part.rec", good_record(rst_n="open"))
    with pytest.raises(RecordError):
        write_record(tmp_path / "part.rec", good_record(pin="TAP"))
    with pytest.raises(RecordError):
        write_record(tmp_path / "part.rec", good_record(buf_en=""))
    with pytest.raises(RecordError):
        write_record(tmp_path / "part.rec", good_record(load_ohm=0.0))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_trim(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "tanrota.trim", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_command_line():
    result = run_trim(CASES / "good_w07.rec", "--step", RECORD_STEP)
    assert result.returncode == 0
    assert result.stdout.strip() == "code = 22"


def test_command_line_options(capsys):
    path = CASES / "good_w07.rec"
    assert main([str(path), "--step", "0.0013", "--target", "0.912345"]) == 0
    assert capsys.readouterr().out.strip() == "code = 32"


@pytest.mark.parametrize("name", ["duplicate_key.rec", "code31.rec", "out_of_range.rec"])
def test_command_line_fails(name):
    result = run_trim(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr
