# ---------------------------------------------------------------------------
# test_loopgain.py  tests of the loop gain and its margins
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from benchlib.loopgain import (LoopGainError, Margins, double_injection, margins, probe_loop,
                              read_ac, worst)

CASES = Path(__file__).resolve().parent.parent / "cases"
NAMES = ("driver", "load", "probe")


def grid(points_per_decade=40, first=0, last=9):
    return np.logspace(first, last, (last - first) * points_per_decade + 1)


def poles(frequency, dc_gain, *pole_hz):
    loop = np.full(frequency.size, dc_gain, dtype=complex)
    for pole in pole_hz:
        loop /= 1 + 1j * frequency / pole
    return loop


def two_pole_answer(dc_gain, first, second):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, margin


# ---------------------------------------------------------------------------
# Margins of analytic loops
# ---------------------------------------------------------------------------

def test_two_pole_margin():
    frequency = grid()
    result = margins(frequency, poles(frequency, 1e4, 100, 1e6))
    crossover, margin = two_pole_answer(1e4, 100, 1e6)
    assert 50 < margin < 55
    assert result.ugf_hz == pytest.approx(crossover, rel=2e-3)
    assert result.pm_deg == pytest.approx(margin, abs=0.2)
    assert result.gm_db == math.inf
    assert math.isnan(result.phase_crossover_hz)


def test_two_pole_margin_coarse_grid():
    frequency = grid(points_per_decade=5)
    result = margins(frequency, poles(frequency, 1e4, 100, 1e6))
    crossover, margin = two_pole_answer(1e4, 100, 1e6)
    assert result.ugf_hz == pytest.approx(crossover, rel=0.02)
    assert result.pm_deg == pytest.approx(margin, abs=1.5)


def test_three_equal_poles_gain_margin():
    # phase -180 at sqrt(3) times the pole, where |T| is a 1/8 of DC
    frequency = grid()
    result = margins(frequency, poles(frequency, 4.0, 1e4, 1e4, 1e4))
    crossover = 1e4 * math.sqrt(4 ** (2 / 3) - 1)
    assert result.ugf_hz == pytest.approx(crossover, rel=2e-3)
    assert result.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(crossover / 1e4)), abs=0.2)
    assert result.phase_crossover_hz == pytest.approx(1e4 * math.sqrt(3), rel=2e-3)
    assert result.gm_db == pytest.approx(20 * math.log10(8 / 4.0), abs=0.05)


def test_unstable_loop_has_negative_margin():
    frequency = grid()
    result = margins(frequency, poles(frequency, 100.0, 1e4, 1e4, 1e4))
    assert result.pm_deg < 0
    assert result.gm_db < 0


def test_frequency_in_radians_is_caught():
    # the same loop given against angular frequency crosses 2 pi times lower
    frequency = grid()
    loop = poles(frequency, 1e4, 100, 1e6)
    crossover, _ = two_pole_answer(1e4, 100, 1e6)
    result = margins(2 * math.pi * frequency, loop)
    assert result.ugf_hz != pytest.approx(crossover, rel=0.1)


@pytest.mark.parametrize("loop, problem", [
    (lambda f: -poles(f, 1e4, 100, 1e6),             "positive feedback"),
    (lambda f: poles(f, 0.5, 100),                   "no 0 dB crossover"),
    (lambda f: poles(f, 1e12, 1e3),                  "outside the sweep"),
    (lambda f: 1e4 / ((1 - 1j * f / 100) * (1 + 1j * f / 1e6)), "right-half-plane"),
])
def test_loops_without_a_margin_fail(loop, problem):
    frequency = grid()
    with pytest.raises(LoopGainError, match=problem):
        margins(frequency, loop(frequency))


@pytest.mark.parametrize("frequency, loop, problem", [
    ([1, 10], [10, 0.1],                  "at least 3"),
    ([1, 10, 5], [10, 1, 0.1],            "strictly increasing"),
    ([0, 10, 100], [10, 1, 0.1],          "positive"),
    ([1, 10, 100], [10, 1],               "3 frequencies and 2"),
    ([1, 10, 100], [10, math.nan, 0.1],   "NaN"),
    ([1, 10, 100], [10, 0, 0.1],          "zero"),
    ("abc", [10, 1, 0.1],                 "not numeric"),
])
def test_bad_vectors_fail(frequency, loop, problem):
    with pytest.raises(LoopGainError, match=problem):
        margins(frequency, loop)


# ---------------------------------------------------------------------------
# Double injection
# ---------------------------------------------------------------------------

def test_double_injection_keeps_loading():
    # a controlled source -A V(load) behind Ro, driving RL with CL
    frequency = grid(10)
    s = 2j * math.pi * frequency
    gain = 2e3 / (1 + s / (2 * math.pi * 50))
    source, load = 300e3, 1 / (1 / 2e6 + s * 15e-12)

    load_voltage = (1 / source) / ((gain + 1) / source + 1 / load)
    driver_voltage = load_voltage - 1
    node = 1 / ((gain + 1) / source + 1 / load)
    driver_current = -(gain + 1) * node / source
    load_current = node / load

    loop = double_injection(driver_voltage, load_voltage, driver_current, load_current)
    expected = gain * load / (load + source)
    assert np.allclose(loop, expected, rtol=1e-9)
    assert not np.allclose(loop, gain, rtol=0.05)


def test_double_injection_rejects_mismatched_vectors():
    with pytest.raises(LoopGainError, match="differ in length"):
        double_injection([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(LoopGainError, match="no signal"):
        double_injection([1, 2], [0, 2], [1, 2], [1, 2])


def test_probe_loop_of_ngspice_runs():
    # tests/cases/ac_ideal.sp wrote both files
    voltage = read_ac(CASES / "ac_ideal_voltage.txt", NAMES)
    current = read_ac(CASES / "ac_ideal_current.txt", NAMES)
    frequency, loop = probe_loop(voltage, current)

    dc_gain = 1000 * 1e6 / (1e6 + 100e3)
    pole = 1 / (2 * math.pi * 10e-12 * (1e6 * 100e3 / 1.1e6))
    expected = dc_gain / (1 + 1j * frequency / pole)
    assert np.allclose(loop, expected, rtol=1e-4)

    result = margins(frequency, loop)
    assert result.ugf_hz == pytest.approx(pole * math.sqrt(dc_gain ** 2 - 1), rel=0.01)
    assert result.pm_deg == pytest.approx(90.0, abs=0.5)


def test_probe_loop_needs_both_runs():
    voltage = read_ac(CASES / "ac_ideal_voltage.txt", NAMES)
    current = read_ac(CASES / "ac_ideal_current.txt", NAMES)
    with pytest.raises(LoopGainError, match="lacks probe"):
        probe_loop(voltage, {key: value for key, value in current.items() if key != "probe"})
    shorter = {key: value[:-1] for key, value in current.items()}
    with pytest.raises(LoopGainError, match="different frequencies"):
        probe_loop(voltage, shorter)


# ---------------------------------------------------------------------------
# Worst phase
# ---------------------------------------------------------------------------

def loop_margins(second_pole, third_pole):
    frequency = grid()
    return margins(frequency, poles(frequency, 1e4, 100, second_pole, third_pole))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_phase_is_picked(order):
    # phase 1 has the least phase margin, phase 2 the least gain margin
    loops = {0: loop_margins(3e6, 30e6), 1: loop_margins(0.8e6, 200e6), 2: loop_margins(2e6, 5e6)}
    assert loops[1].pm_deg < loops[2].pm_deg < loops[0].pm_deg
    assert loops[2].gm_db < loops[0].gm_db and loops[2].gm_db < loops[1].gm_db
    assert worst({phase: loops[phase] for phase in order}) == (1, 2)


def test_worst_of_nothing_fails():
    with pytest.raises(LoopGainError):
        worst({})


def test_infinite_gain_margin_loses_to_a_finite_one():
    finite = Margins(ugf_hz=1e5, pm_deg=60, gm_db=12, phase_crossover_hz=1e6)
    endless = Margins(ugf_hz=1e5, pm_deg=55, gm_db=math.inf, phase_crossover_hz=math.nan)
    assert worst({"a": finite, "b": endless}) == ("b", "a")
    assert worst({"b": endless, "a": finite}) == ("b", "a")


# ---------------------------------------------------------------------------
# Reading ngspice data
# ---------------------------------------------------------------------------

def test_read_ac():
    data = read_ac(CASES / "ac_ideal_voltage.txt", NAMES)
    assert data["frequency"].size == 46
    assert data["frequency"][0] == pytest.approx(1.0)
    assert data["load"][0] == pytest.approx(9.98901209e-04 - 6.26938507e-12j)
    assert data["driver"][0].real == pytest.approx(-0.999001099)


@pytest.mark.parametrize("name, names, problem", [
    ("ac_bad_number.txt",     NAMES,               ":3: cannot parse"),
    ("ac_short_row.txt",      NAMES,               ":4: 6 columns"),
    ("ac_frequency_skew.txt", NAMES,               "frequency column"),
    ("ac_empty.txt",          NAMES,               "empty"),
    ("ac_missing.txt",        NAMES,               "not found"),
    ("ac_ideal_voltage.txt",  ("driver", "load"),  "expected 6"),
    ("ac_ideal_voltage.txt",  (),                  "not empty"),
    ("ac_ideal_voltage.txt",  ("a", "a", "b"),     "unique"),
])
def test_read_ac_fails(name, names, problem):
    with pytest.raises(LoopGainError, match=problem):
        read_ac(CASES / name, names)
