# ---------------------------------------------------------------------------
# loopgain.py  loop gain, phase margin and gain margin
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, read_wrdata

MIN_POINTS     = 3
DC_PHASE_LIMIT = 90.0      # deg, beyond this the loop is positive feedback
LEAD_LIMIT     = 45.0      # deg, most phase lead below the crossover


class LoopGainError(ValueError):
    pass


@dataclass(frozen=True)
class Margins:
    ugf_hz: float           # 0 dB crossover with the least phase margin
    pm_deg: float
    gm_db: float            # inf when the phase never reaches -180 deg
    phase_crossover_hz: float


# ---------------------------------------------------------------------------
# Reading ngspice data
# ---------------------------------------------------------------------------

def read_ac(path, names):
    """Complex vectors written by wrdata after an AC run.

    Returns {"frequency": array, name: complex array, ...}.
    """
    names = list(names)
    if not names or len(set(names)) != len(names) or "frequency" in names:
        raise LoopGainError(f"vector names must be unique, not empty and not 'frequency': {names}")
    try:
        frequency, vectors = read_wrdata(path, names, axis="frequency", parts=2)
    except MeasureError as err:
        raise LoopGainError(str(err)) from None
    columns = {"frequency": frequency}
    for name, vector in zip(names, vectors):
        columns[name] = vector[:, 0] + 1j * vector[:, 1]
    return columns


# ---------------------------------------------------------------------------
# Double injection
# ---------------------------------------------------------------------------

def double_injection(driver_voltage, load_voltage, driver_current, load_current):
    """Loop gain from Middlebrook's two injections at one break.

    The voltage run gives the voltages on the driver and load sides of the
    probe source. The current run gives the current that the driver sends
    through the probe and the current that enters the load side, which
    differ by the injected current. The result is the return ratio, positive
    at DC for negative feedback, and it keeps the loading of both sides.
    """
    arrays = [_as_complex(name, value) for name, value in
              (("driver voltage", driver_voltage), ("load voltage", load_voltage),
               ("driver current", driver_current), ("load current", load_current))]
    if len({array.size for array in arrays}) != 1:
        raise LoopGainError("the four vectors differ in length")
    driver_voltage, load_voltage, driver_current, load_current = arrays
    if np.any(load_voltage == 0) or np.any(load_current == 0):
        raise LoopGainError("no signal on the load side of the probe")

    voltage_gain = -driver_voltage / load_voltage
    current_gain = -driver_current / load_current
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise LoopGainError("the two injections cancel, so the loop gain is undefined")
    return (voltage_gain * current_gain - 1) / denominator


def probe_loop(voltage_run, current_run):
    """Loop gain from the two runs of a probe pair at a break.

    The probe is a voltage source from the load side (positive) to the driver
    side and a unit current source into the load side. Each run holds the
    complex vectors "driver" and "load" (node voltages) and "probe" (the
    current of the voltage source) over "frequency".
    """
    for name, run in (("voltage", voltage_run), ("current", current_run)):
        missing = {"frequency", "driver", "load", "probe"} - set(run)
        if missing:
            raise LoopGainError(f"{name} run lacks {', '.join(sorted(missing))}")
    frequency = _as_real("frequency", voltage_run["frequency"])
    other = _as_real("frequency", current_run["frequency"])
    if frequency.size != other.size or np.any(frequency != other):
        raise LoopGainError("the two runs have different frequencies")

    # ngspice counts a source's current from its positive node through it, so
    # the driver's current through the probe is the negative of it.
    driver_current = -_as_complex("probe current", current_run["probe"])
    load_current = driver_current + 1
    loop = double_injection(voltage_run["driver"], voltage_run["load"], driver_current, load_current)
    return frequency, loop


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

def margins(frequency, loop):
    """Phase margin at the 0 dB crossover and gain margin at -180 deg.

    Magnitude in dB and unwrapped phase are interpolated linearly in log
    frequency. Where the loop crosses 0 dB more than once, the crossing with
    the least margin counts.
    """
    frequency = _as_real("frequency", frequency)
    loop = _as_complex("loop gain", loop)
    if frequency.size != loop.size:
        raise LoopGainError(f"{frequency.size} frequencies and {loop.size} loop gain points")
    if frequency.size < MIN_POINTS:
        raise LoopGainError(f"{frequency.size} point(s), at least {MIN_POINTS} needed")
    if np.any(frequency <= 0) or not np.all(np.diff(frequency) > 0):
        raise LoopGainError("frequency must be positive and strictly increasing")
    if np.any(loop == 0):
        raise LoopGainError("loop gain is zero at some frequency")

    log_frequency = np.log10(frequency)
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > DC_PHASE_LIMIT:
        raise LoopGainError(f"phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, so the loop is "
                            f"positive feedback there and has no phase margin")
    if gain[0] <= 0:
        raise LoopGainError(f"loop gain {gain[0]:.2f} dB at the lowest frequency, {frequency[0]:g} Hz, "
                            f"so there is no 0 dB crossover")
    if gain[-1] >= 0:
        raise LoopGainError(f"loop gain {gain[-1]:.2f} dB at the highest frequency, {frequency[-1]:g} Hz, "
                            f"so the crossover lies outside the sweep")

    # A loop with a dominant pole lags below its crossover. A phase that leads
    # there points to right-half-plane poles, usually a local positive
    # feedback loop left unbroken, and 180 deg plus the phase is then no
    # margin at all.
    last = np.nonzero(gain > 0)[0][-1]
    if phase[:last + 1].max() > LEAD_LIMIT:
        peak = int(np.argmax(phase[:last + 1]))
        raise LoopGainError(f"phase leads by {phase[peak]:.1f} deg at {frequency[peak]:g} Hz, below the "
                            f"crossover, so the loop gain has right-half-plane poles and no phase margin")

    crossings = [(10 ** at, 180 + value)
                 for at, value in _crossings(log_frequency, gain, phase, 0.0)]
    ugf, pm = min(crossings, key=lambda item: item[1])

    turns = [(10 ** at, -value)
             for at, value in _crossings(log_frequency, phase, gain, -180.0)]
    if turns:
        phase_crossover, gm = min(turns, key=lambda item: item[1])
    else:
        phase_crossover, gm = math.nan, math.inf
    return Margins(ugf_hz=float(ugf), pm_deg=float(pm), gm_db=float(gm),
                   phase_crossover_hz=float(phase_crossover))


def worst(results):
    """The least phase margin and the least gain margin of several loops.

    results maps a name (a phase) to its Margins. Returns the name with the
    least phase margin and the name with the least gain margin.
    """
    results = dict(results)
    if not results:
        raise LoopGainError("no loop gain results")
    pm_name = min(results, key=lambda name: results[name].pm_deg)
    gm_name = min(results, key=lambda name: results[name].gm_db)
    return pm_name, gm_name


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def _crossings(x, y, other, level):
    """Points where y passes level, with the other curve there."""
    shifted = y - level
    found = []
    for index in np.nonzero(np.sign(shifted[:-1]) != np.sign(shifted[1:]))[0]:
        if shifted[index] == 0:
            fraction = 0.0
        else:
            fraction = shifted[index] / (shifted[index] - shifted[index + 1])
        at = x[index] + fraction * (x[index + 1] - x[index])
        found.append((at, other[index] + fraction * (other[index + 1] - other[index])))
    return found


def _as_vector(name, data, kind):
    try:
        array = np.asarray(data, dtype=kind)
    except (TypeError, ValueError):
        raise LoopGainError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise LoopGainError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(array)):
        raise LoopGainError(f"{name} holds NaN or inf")
    return array


def _as_real(name, data):
    return _as_vector(name, data, float)


def _as_complex(name, data):
    return _as_vector(name, data, complex)
