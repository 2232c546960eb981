# ---------------------------------------------------------------------------
# noise.py  output noise spectra from ngspice .noise
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23   # J/K
KELVIN    = 273.15
SOLVER    = re.compile(r"^\s*Using (.+?) as Direct Linear Solver", re.M)


class NoiseError(measure.MeasureError):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_spectrum(path, name="onoise_spectrum"):
    """Frequency and density written by wrdata, in Hz and V/rtHz.

    ngspice writes noise densities in V/rtHz unless sqrnoise is set, so a
    run must never set it.
    """
    frequency, (column,) = measure.read_wrdata(path, [name], axis="frequency")
    try:
        return _checked(frequency, column[:, 0])
    except NoiseError as err:
        raise NoiseError(f"{path}: {err}") from None


def sparse_solver(log):
    """Raise unless every analysis in the log used the default sparse solver.

    KLU gives wrong .noise results in this ngspice.
    """
    solvers = SOLVER.findall(log)
    if not solvers:
        raise NoiseError("the log names no linear solver")
    others = sorted({solver for solver in solvers if not solver.upper().startswith("SPARSE")})
    if others:
        raise NoiseError("the log names " + ", ".join(others) + " as linear solver, not SPARSE")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def _array(name, data):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise NoiseError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds NaN or inf")
    return array


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise NoiseError(f"{name} must be positive and finite, got {value!r}")
    return number


def _checked(frequency, density):
    frequency = _array("frequency", frequency)
    density = _array("density", density)
    if frequency.size != density.size:
        raise NoiseError(f"{density.size} densities for {frequency.size} frequencies")
    if frequency.size < 2:
        raise NoiseError(f"{frequency.size} point, at least 2 needed")
    if not np.all(frequency > 0.0) or not np.all(np.diff(frequency) > 0.0):
        raise NoiseError("frequencies are not positive and increasing")
    # A silent or negative generator would read as zero or negative here.
    if not np.all(density > 0.0):
        raise NoiseError(f"density is zero or negative at {frequency[density <= 0.0][0]:g} Hz")
    return frequency, density


def density_at(frequency, density, target):
    """Density at target, interpolated on log density against log frequency.

    A power law, such as a flicker or a thermal floor, is exact between
    points.
    """
    frequency, density = _checked(frequency, density)
    target = _positive("frequency", target)
    if not frequency[0] <= target <= frequency[-1]:
        raise NoiseError(f"{target:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(density))))


def rms_over(frequency, density, low, high):
    """RMS noise from low to high, in the unit of density times rtHz.

    Each segment is integrated as the power law through its ends, as ngspice
    does for onoise_total.
    """
    frequency, density = _checked(frequency, density)
    low = _positive("band start", low)
    high = _positive("band stop", high)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:g} to {high:g} Hz is not inside the sweep "
                         f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, point) for point in points]) ** 2

    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1.0) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 * (ratio ** (slope + 1.0) - 1.0) / (slope + 1.0)
    return math.sqrt(total)


def worst_phase(values):
    """Index and value of the largest figure, the first of equals."""
    values = _array("phase figures", values)
    index = int(np.argmax(values))
    return index, float(values[index])


def thermal_ratio(density, resistance, temp_c):
    """Noise power density over 4kTR, for a density in V/rtHz."""
    density = _positive("density", density)
    resistance = _positive("resistance", resistance)
    try:
        kelvin = _positive("temperature in K", float(temp_c) + KELVIN)
    except (TypeError, ValueError):
        raise NoiseError(f"temperature is not a number: {temp_c!r}") from None
    return density ** 2 / (4.0 * BOLTZMANN * kelvin * resistance)
