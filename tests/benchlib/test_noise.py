# ---------------------------------------------------------------------------
# test_noise.py  tests of the noise spectrum readings
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from benchlib.measure import MeasureError
from benchlib.noise import (NoiseError, density_at, read_spectrum, rms_over, sparse_solver,
                           thermal_ratio, worst_phase)

CASES = Path(__file__).resolve().parent.parent / "cases"


# ---------------------------------------------------------------------------
# Spot density
# ---------------------------------------------------------------------------

def test_density_between_points():
    # 2.5 uV/rtHz at 10 Hz, falling as 1/sqrt(f); 10 Hz is not a grid point
    frequency, density = read_spectrum(CASES / "noise_power_law.txt")
    assert not any(abs(value - 10.0) < 0.1 for value in frequency)
    assert density_at(frequency, density, 10.0) == pytest.approx(2.5e-6, rel=1e-6)


def test_density_on_a_point():
    frequency, density = read_spectrum(CASES / "noise_phase_low.txt")
    assert density_at(frequency, density, 10.0) == pytest.approx(1.2e-6, rel=1e-6)


def test_density_outside_the_sweep():
    frequency, density = read_spectrum(CASES / "noise_above_10hz.txt")
    with pytest.raises(NoiseError, match="outside the sweep"):
        density_at(frequency, density, 10.0)


# ---------------------------------------------------------------------------
# Worst phase
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("files, expected", [
    (["noise_phase_low.txt", "noise_phase_high.txt"], 1),
    (["noise_phase_high.txt", "noise_phase_low.txt"], 0),
    (["noise_phase_low.txt", "noise_phase_high.txt", "noise_phase_low.txt"], 1),
])
def test_worst_phase_at_10hz(files, expected):
    spots = [density_at(*read_spectrum(CASES / name), 10.0) for name in files]
    assert worst_phase(spots) == (expected, pytest.approx(3.001e-6, rel=1e-6))


def test_worst_phase_above_the_crossing():
    # the phase that is lower at 10 Hz is the higher one at 1 kHz
    spots = [density_at(*read_spectrum(CASES / name), 1e3)
             for name in ("noise_phase_high.txt", "noise_phase_low.txt")]
    assert worst_phase(spots)[0] == 1


def test_worst_phase_refuses_nothing():
    with pytest.raises(NoiseError):
        worst_phase([])
    with pytest.raises(NoiseError):
        worst_phase([1e-6, float("nan")])


# ---------------------------------------------------------------------------
# Integrated noise
# ---------------------------------------------------------------------------

def test_rms_of_a_flat_floor():
    frequency, density = read_spectrum(CASES / "noise_flat.txt")
    assert rms_over(frequency, density, 1.0, 1e6) == pytest.approx(4e-9 * math.sqrt(1e6 - 1.0), rel=1e-9)
    assert rms_over(frequency, density, 10.0, 1e4) == pytest.approx(4e-9 * math.sqrt(1e4 - 10.0), rel=1e-9)


def test_rms_of_flicker():
    # 1 uV/rtHz at 1 Hz: the power per decade is 1e-12 ln 10 V^2
    frequency, density = read_spectrum(CASES / "noise_flicker.txt")
    assert rms_over(frequency, density, 1.0, 1e4) == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-6)
    assert rms_over(frequency, density, 3.0, 30.0) == pytest.approx(1e-6 * math.sqrt(math.log(10.0)), rel=1e-6)


def test_rms_band_outside_the_sweep():
    frequency, density = read_spectrum(CASES / "noise_flicker.txt")
    with pytest.raises(NoiseError, match="not inside"):
        rms_over(frequency, density, 0.1, 10.0)
    with pytest.raises(NoiseError, match="not inside"):
        rms_over(frequency, density, 100.0, 10.0)


# ---------------------------------------------------------------------------
# Thermal noise of a resistor
# ---------------------------------------------------------------------------

def test_thermal_ratio():
    # sqrt(4kTR) of 640 kOhm is 103.0 nV/rtHz at 27 C and 90.78 nV/rtHz at -40 C
    assert thermal_ratio(102.998e-9, 640e3, 27.0) == pytest.approx(1.0, rel=1e-4)
    assert thermal_ratio(90.778e-9, 640e3, -40.0) == pytest.approx(1.0, rel=1e-4)
    assert thermal_ratio(math.sqrt(2) * 102.998e-9, 640e3, 27.0) == pytest.approx(2.0, rel=1e-4)


def test_thermal_ratio_refuses_a_silent_resistor():
    with pytest.raises(NoiseError):
        thermal_ratio(0.0, 640e3, 27.0)
    with pytest.raises(NoiseError):
        thermal_ratio(1e-7, 640e3, "hot")


# ---------------------------------------------------------------------------
# Solver
# ---------------------------------------------------------------------------

def test_sparse_solver():
    sparse_solver((CASES / "noise_log_sparse.log").read_text())


@pytest.mark.parametrize("name, problem", [
    ("noise_log_klu.log",  "KLU"),
    ("noise_log_none.log", "no linear solver"),
])
def test_other_solver_fails(name, problem):
    with pytest.raises(NoiseError, match=problem):
        sparse_solver((CASES / name).read_text())


# ---------------------------------------------------------------------------
# Bad files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, problem", [
    ("noise_missing.txt",    "not found"),
    ("noise_empty.txt",      "empty"),
    ("noise_garbled.txt",    ":5: cannot parse"),
    ("noise_short_row.txt",  ":7: 1 columns"),
    ("noise_nan.txt",        ":4: NaN"),
    ("noise_zero.txt",       "zero or negative at 3.16228 Hz"),
    ("noise_unsorted.txt",   "not positive and increasing"),
])
def test_bad_spectrum_fails(name, problem):
    with pytest.raises(MeasureError, match=problem):
        read_spectrum(CASES / name)
