# ---------------------------------------------------------------------------
# record.py  tester record of one part
# ---------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

FORMAT = "tanrota-record 3"
KEYS   = ("format", "part", "temp_c", "vdd_v", "code", "vref_v", "clock_hz", "rst_n", "cycles",
          "pin", "buf_en", "load_ohm")

CODE_MIN = 0
CODE_MAX = 63
VREF_MAX = 1.8

TRIM_CODE   = 32
TRIM_TEMP_C = 27.0
TRIM_VDD_V  = 1.8
TEMP_TOL_C  = 0.5
VDD_TOL_V   = 0.01

# measurement condition: rotating, averaged over whole rotation cycles
CLOCK_HZ     = 100e3
CLOCK_TOL    = 0.05
RST_N_LEVELS = ("high", "low")

# measured pin and the tester's load on it
# VREF sits behind about 6.2 MOhm of ripple filter, so any meter pulls it
# down. Only the buffered pin, with the buffer on, is read for trim.
PINS          = ("VREFB", "VREF")
TRIM_PIN      = "VREFB"
BUF_EN_LEVELS = ("high", "low")
LOAD_MIN_OHM  = 1e6

# Limits are compared with this slack so that 1.81 V still counts as 1.8 V
# plus 10 mV after binary rounding.
SLACK = 1e-9


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    part:   str
    temp_c: float
    vdd_v:  float
    code:   int
    vref_v: float
    clock_hz: float = 0.0
    rst_n:  str = ""
    cycles: int = 0
    pin:    str = ""
    buf_en: str = ""
    load_ohm: float = 0.0
    source: str = field(default="", compare=False)


def _where(path, line=None):
    return f"{path}:{line}" if line is not None else f"{path}"


# ---------------------------------------------------------------------------
# Value checks
# ---------------------------------------------------------------------------

def _to_float(key, text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {key} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {key} is not finite: {text!r}")
    return value


def _to_code(text, where):
    try:
        value = int(text)
    except ValueError:
        raise RecordError(f"{where}: code is not an integer: {text!r}") from None
    if not CODE_MIN <= value <= CODE_MAX:
        raise RecordError(f"{where}: code {value} is outside {CODE_MIN}..{CODE_MAX}")
    return value


def _to_cycles(text, where):
    try:
        value = int(text)
    except ValueError:
        raise RecordError(f"{where}: cycles is not an integer: {text!r}") from None
    if value < 0:
        raise RecordError(f"{where}: cycles {value} is negative")
    return value


def _check_choice(key, allowed, text, where):
    if text not in allowed:
        raise RecordError(f"{where}: {key} must be one of {', '.join(allowed)}, got {text!r}")
    return text


def _check_load(value, where):
    if not value > 0.0:
        raise RecordError(f"{where}: load_ohm {value} is not positive")
    return value


def _check_vref(value, where):
    if not 0.0 < value < VREF_MAX:
        raise RecordError(f"{where}: vref_v {value} is outside (0, {VREF_MAX})")
    return value


def _check_part(text, where):
    if len(text.split()) != 1 or "#" in text:
        raise RecordError(f"{where}: part must be one word: {text!r}")
    return text


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_record(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RecordError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise RecordError(f"{path}: cannot read file ({err})") from None

    entries = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = _where(path, number)
        words = line.split(None, 1)
        key = words[0]
        if key not in KEYS:
            raise RecordError(f"{where}: unknown key {key!r}")
        if key in entries:
            first = entries[key][1]
            raise RecordError(f"{where}: duplicate key {key!r}, first given on line {first}")
        if len(words) < 2:
            raise RecordError(f"{where}: key {key!r} has no value")
        if not entries and key != "format":
            raise RecordError(f"{where}: first entry must be 'format {FORMAT}'")
        entries[key] = (words[1].strip(), number)

    if not entries:
        raise RecordError(f"{path}: file is empty")

    # format line, ahead of the keys that an older format lacks
    value, number = entries["format"]
    if " ".join(value.split()) != FORMAT:
        raise RecordError(f"{_where(path, number)}: format is {value!r}, expected {FORMAT!r}")

    missing = [key for key in KEYS if key not in entries]
    if missing:
        raise RecordError(f"{path}: missing key(s) {', '.join(missing)}")

    # values
    values = {}
    for key in ("temp_c", "vdd_v", "vref_v", "clock_hz", "load_ohm"):
        value, number = entries[key]
        values[key] = _to_float(key, value, _where(path, number))
    value, number = entries["vref_v"]
    _check_vref(values["vref_v"], _where(path, number))
    value, number = entries["code"]
    values["code"] = _to_code(value, _where(path, number))
    value, number = entries["part"]
    values["part"] = _check_part(value, _where(path, number))
    value, number = entries["rst_n"]
    values["rst_n"] = _check_choice("rst_n", RST_N_LEVELS, value, _where(path, number))
    value, number = entries["cycles"]
    values["cycles"] = _to_cycles(value, _where(path, number))
    value, number = entries["pin"]
    values["pin"] = _check_choice("pin", PINS, value, _where(path, number))
    value, number = entries["buf_en"]
    values["buf_en"] = _check_choice("buf_en", BUF_EN_LEVELS, value, _where(path, number))
    _check_load(values["load_ohm"], _where(path, entries["load_ohm"][1]))

    return Record(source=str(path), **values)


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def write_record(path, record):
    path = Path(path)

    # Refuse anything the reader would reject, so every written file reads back.
    _check_part(str(record.part), path)
    for key in ("temp_c", "vdd_v", "vref_v", "clock_hz", "load_ohm"):
        value = getattr(record, key)
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise RecordError(f"{path}: {key} is not a number: {value!r}")
        _to_float(key, repr(float(value)), path)
    _check_vref(float(record.vref_v), path)
    if isinstance(record.code, bool) or not isinstance(record.code, numbers.Integral):
        raise RecordError(f"{path}: code is not an integer: {record.code!r}")
    _to_code(str(int(record.code)), path)
    _check_choice("rst_n", RST_N_LEVELS, record.rst_n, path)
    if isinstance(record.cycles, bool) or not isinstance(record.cycles, numbers.Integral):
        raise RecordError(f"{path}: cycles is not an integer: {record.cycles!r}")
    _to_cycles(str(int(record.cycles)), path)
    _check_choice("pin", PINS, record.pin, path)
    _check_choice("buf_en", BUF_EN_LEVELS, record.buf_en, path)
    _check_load(float(record.load_ohm), path)

    # repr() gives the shortest text that reads back to the same float
    rows = [
        ("format", FORMAT),
        ("part",   record.part),
        ("temp_c", repr(float(record.temp_c))),
        ("vdd_v",  repr(float(record.vdd_v))),
        ("code",   str(int(record.code))),
        ("vref_v", repr(float(record.vref_v))),
        ("clock_hz", repr(float(record.clock_hz))),
        ("rst_n",  record.rst_n),
        ("cycles", str(int(record.cycles))),
        ("pin",    record.pin),
        ("buf_en", record.buf_en),
        ("load_ohm", repr(float(record.load_ohm))),
    ]
    lines = ["# Tanrota tester record"]
    lines += [f"{key:<11} {value}" for key, value in rows]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


# ---------------------------------------------------------------------------
# Trim conditions
# ---------------------------------------------------------------------------

def check_trim_point(record):
    where = record.source or f"part {record.part}"
    if record.code != TRIM_CODE:
        raise RecordError(f"{where}: trim needs a record at code {TRIM_CODE}, got code {record.code}")
    if abs(record.temp_c - TRIM_TEMP_C) > TEMP_TOL_C + SLACK:
        raise RecordError(f"{where}: trim needs {TRIM_TEMP_C} C within {TEMP_TOL_C} C, "
                          f"got {record.temp_c} C")
    if abs(record.vdd_v - TRIM_VDD_V) > VDD_TOL_V + SLACK:
        raise RecordError(f"{where}: trim needs {TRIM_VDD_V} V within {VDD_TOL_V} V, "
                          f"got {record.vdd_v} V")

    # A frozen part carries its phase-0 mirror error, which rotation later
    # removes, so a record that was not taken rotating is refused.
    if record.rst_n != "high":
        raise RecordError(f"{where}: trim needs RST_N high (rotating), got {record.rst_n!r}")
    if abs(record.clock_hz / CLOCK_HZ - 1.0) > CLOCK_TOL + SLACK:
        raise RecordError(f"{where}: trim needs the {CLOCK_HZ:g} Hz clock running, "
                          f"got {record.clock_hz:g} Hz")
    if record.cycles < 1:
        raise RecordError(f"{where}: trim needs VREF averaged over whole rotation cycles, "
                          f"got {record.cycles}")

    # VREF behind its filter moves by 0.6% under a 1 GOhm meter, and the
    # verify step would read through the same load.
    if record.pin != TRIM_PIN:
        raise RecordError(f"{where}: trim needs the measurement at {TRIM_PIN}, got {record.pin!r}")
    if record.buf_en != "high":
        raise RecordError(f"{where}: trim needs BUF_EN high (buffer on), got {record.buf_en!r}")
    if record.load_ohm < LOAD_MIN_OHM * (1 - SLACK):
        raise RecordError(f"{where}: trim needs a tester load of at least {LOAD_MIN_OHM:g} Ohm, "
                          f"got {record.load_ohm:g} Ohm")
