# ---------------------------------------------------------------------------
# measure.py  waveform measurements for the benches
# ---------------------------------------------------------------------------

import math
import operator
from pathlib import Path

import numpy as np

PERIOD_TOLERANCE = 1e-6
SERIES_LIMIT     = 0.05
TONE_FLOOR       = 1e-12
PHASE_COUNT      = 3
PHASE_EDGE_S     = 10e-9       # overlap or gap allowed at a phase change
SHARE_TOLERANCE  = 0.01        # of the window, about each phase's third


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _as_array(name, data):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def _as_number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _as_positive(name, value):
    number = _as_number(name, value)
    if number <= 0.0:
        raise MeasureError(f"{name} must be positive, got {number!r}")
    return number


def _check_trace(t, *signals, minimum=2):
    t = _as_array("time", t)
    arrays = [_as_array("signal", signal) for signal in signals]
    for array in arrays:
        if array.size != t.size:
            raise MeasureError(f"signal has {array.size} samples, time has {t.size}")
    if t.size < minimum:
        raise MeasureError(f"{t.size} sample(s), at least {minimum} needed")
    if not np.all(np.diff(t) > 0.0):
        raise MeasureError("time is not strictly increasing")
    return (t, *arrays)


def _check_window(t, t0, t1):
    t0 = _as_number("window start", t0)
    t1 = _as_number("window stop", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:g} s to {t1:g} s is not inside the data "
                           f"({t[0]:g} s to {t[-1]:g} s)")
    return t0, t1


# ---------------------------------------------------------------------------
# Window helpers
# ---------------------------------------------------------------------------

def _window(t, v, t0, t1):
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def _integral(t, v):
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2.0))


def _ramp_weights(x):
    # Both weights cancel badly in closed form for small |x|, so a Taylor
    # series is used there.
    small = np.abs(x) < SERIES_LIMIT
    safe = np.where(small, 1.0, x)
    flat = np.exp(safe) - 1.0
    slope = (np.exp(safe) * (safe - 1.0) + 1.0) / safe**2
    flat = flat / safe

    flat_series = np.zeros_like(x)
    slope_series = np.zeros_like(x)
    power = np.ones_like(x)
    factorial = 1.0
    for n in range(9):
        flat_series += power / (factorial * (n + 1))
        slope_series += power / (factorial * (n + 2))
        power = power * x
        factorial *= n + 1

    return np.where(small, flat_series, flat), np.where(small, slope_series, slope)


def _fourier_integral(t, v, omega):
    # Integral of v(t) exp(-j omega t) with v linear between samples, exact on
    # every segment, so a coarse or uneven grid loses nothing to the rule.
    step = np.diff(t)
    flat, slope = _ramp_weights(-1j * omega * step)
    start = np.exp(-1j * omega * t[:-1])
    return complex(np.sum(step * start * (v[:-1] * flat + np.diff(v) * slope)))


# ---------------------------------------------------------------------------
# Reading ngspice data
# ---------------------------------------------------------------------------

def read_wrdata(path, names, axis="time", parts=1):
    """Vectors written by wrdata, which puts the axis column in front of each.

    parts is 1 for real vectors and 2 for complex ones (real and imaginary).
    Returns the axis and an array of shape (points, parts) for each name.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot read file ({err})") from None

    stride = 1 + parts
    width = stride * len(names)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width} "
                               f"for {len(names)} vector(s)")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or inf in {line.strip()!r}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: file is empty")

    data = np.array(rows)
    first = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, stride * index], first):
            raise MeasureError(f"{path}: {axis} column of {names[index]!r} differs from the first")
    return first, [data[:, stride * index + 1:stride * (index + 1)] for index in range(len(names))]


def read_columns(path, names):
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"vector names must be unique and not 'time': {names}")

    time, vectors = read_wrdata(path, names)
    columns = {"time": time}
    for name, vector in zip(names, vectors):
        columns[name] = vector[:, 0]
    return columns


# ---------------------------------------------------------------------------
# Edges and rotation cycles
# ---------------------------------------------------------------------------

def rising_edges(t, v, threshold):
    t, v = _check_trace(t, v)
    threshold = _as_number("threshold", threshold)

    index = np.nonzero((v[:-1] < threshold) & (v[1:] >= threshold))[0]
    before, after = index, index + 1
    return t[before] + (threshold - v[before]) * (t[after] - t[before]) / (v[after] - v[before])


def cycle_window(t, ph0, threshold, run_in, cycles):
    t, ph0 = _check_trace(t, ph0)
    run_in = _as_number("run-in", run_in)
    cycles = operator.index(cycles)
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, got {cycles}")
    if not t[0] <= run_in < t[-1]:
        raise MeasureError(f"run-in {run_in:g} s is not inside the data "
                           f"({t[0]:g} s to {t[-1]:g} s)")

    edges = rising_edges(t, ph0, threshold)
    edges = edges[edges >= run_in]
    if edges.size < cycles + 1:
        raise MeasureError(f"phase 0 has {edges.size} rising edge(s) after {run_in:g} s and "
                           f"{cycles} cycle(s) need {cycles + 1}, so the sequencer is not "
                           f"rotating or the run is too short and there is no figure")
    return float(edges[0]), float(edges[cycles])


def _high_intervals(t, v, threshold, t0, t1):
    times, values = _window(t, v, t0, t1)
    above = values >= threshold
    intervals = []
    start = t0 if above[0] else None
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        before, after = values[index], values[index + 1]
        crossing = times[index] + (threshold - before) * (times[index + 1] - times[index]) / (after - before)
        if above[index + 1]:
            start = crossing
        else:
            intervals.append((start, crossing))
            start = None
    if start is not None:
        intervals.append((start, t1))
    return intervals


def phase_shares(t, phases, threshold, t0, t1, edge=PHASE_EDGE_S, tolerance=SHARE_TOLERANCE):
    """Share of the window in which each phase line is high.

    Fails unless exactly one line is high everywhere but for overlaps or gaps
    of at most edge at a phase change, and each holds a third of the window.
    """
    try:
        phases = list(phases)
    except TypeError:
        raise MeasureError("phases must be a list of traces") from None
    if len(phases) != PHASE_COUNT:
        raise MeasureError(f"{len(phases)} phase trace(s), {PHASE_COUNT} needed")
    t, *phases = _check_trace(t, *phases)
    threshold = _as_number("threshold", threshold)
    t0, t1 = _check_window(t, t0, t1)
    edge = _as_number("edge allowance", edge)
    tolerance = _as_positive("share tolerance", tolerance)
    if edge < 0.0:
        raise MeasureError(f"edge allowance must not be negative, got {edge!r}")

    highs = [_high_intervals(t, phase, threshold, t0, t1) for phase in phases]
    bounds = sorted({t0, t1, *(time for intervals in highs for span in intervals for time in span)})

    # Between two bounds the set of high lines is constant, so its middle tells.
    stretches = []
    for left, right in zip(bounds[:-1], bounds[1:]):
        middle = (left + right) / 2
        high = tuple(index for index, intervals in enumerate(highs)
                     if any(start <= middle <= stop for start, stop in intervals))
        if len(high) == 1:
            continue
        if stretches and stretches[-1][1] == left:
            stretches[-1][1] = right
        else:
            stretches.append([left, right, high])
    for start, stop, high in stretches:
        if stop - start > edge:
            what = f"phases {', '.join(map(str, high))} high together" if high else "no phase high"
            raise MeasureError(f"{what} for {1e9 * (stop - start):.1f} ns from {start:.9g} s, "
                               f"at most {1e9 * edge:.1f} ns allowed")

    span = t1 - t0
    shares = np.array([sum(stop - start for start, stop in intervals) / span for intervals in highs])
    for index, share in enumerate(shares):
        if abs(share - 1.0 / PHASE_COUNT) > tolerance:
            raise MeasureError(f"phase {index} is high for {share:.4f} of the window, "
                               f"{1.0 / PHASE_COUNT:.4f} +- {tolerance:g} expected")
    return shares


# ---------------------------------------------------------------------------
# Window measurements
# ---------------------------------------------------------------------------

def mean_over(t, v, t0, t1):
    t, v = _check_trace(t, v)
    t0, t1 = _check_window(t, t0, t1)
    times, values = _window(t, v, t0, t1)
    return _integral(times, values) / (t1 - t0)


def peak_to_peak(t, v, t0, t1):
    t, v = _check_trace(t, v)
    t0, t1 = _check_window(t, t0, t1)
    times, values = _window(t, v, t0, t1)
    return float(values.max() - values.min())


def largest_over(t, v, t0, t1):
    t, v = _check_trace(t, v)
    t0, t1 = _check_window(t, t0, t1)
    times, values = _window(t, v, t0, t1)
    return float(np.abs(values).max())


def frozen_gap(t, v, t0, t1, frozen):
    """Rotating mean over the window against the mean of the frozen phases."""
    try:
        frozen = np.asarray(frozen, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError("frozen values are not numeric") from None
    frozen = _as_array("frozen values", frozen)
    if frozen.size != PHASE_COUNT:
        raise MeasureError(f"{frozen.size} frozen value(s), one a phase needed")
    return abs(mean_over(t, v, t0, t1) - float(frozen.mean()))


def settling_time(t, v, final, tolerance=0.01, t_start=0.0, dwell=None):
    """Time from t_start to the last entry into the band about final.

    The data must run on in the band for dwell after settling, or for the
    settling time itself where no dwell is given.
    """
    t, v = _check_trace(t, v)
    final = _as_number("final value", final)
    tolerance = _as_positive("tolerance", tolerance)
    if final == 0.0:
        raise MeasureError("final value is zero, so a relative band has no width")
    t_start, t_end = _check_window(t, t_start, t[-1])

    band = tolerance * abs(final)
    times, values = _window(t, v, t_start, t_end)
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasureError(f"not settled within {band:g} of {final:g} at the end of the data "
                           f"({t_end:g} s), so there is no figure")

    # Interpolate where the last excursion re-enters the band.
    if outside.any():
        last = np.nonzero(outside)[0][-1]
        edge = final + band if values[last] > final else final - band
        fraction = (edge - values[last]) / (values[last + 1] - values[last])
        settled = times[last] + fraction * (times[last + 1] - times[last])
    else:
        settled = t_start

    elapsed = settled - t_start
    if dwell is None:
        needed, what = elapsed, "the settling time"
    else:
        needed, what = _as_positive("dwell", dwell), "the dwell"
    if t_end - settled < needed:
        raise MeasureError(f"data end {t_end - settled:g} s after settling, at least {what} "
                           f"({needed:g} s) is needed")
    return float(elapsed)


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def tone_amplitude(t, v, frequency, t0, t1):
    t, v = _check_trace(t, v)
    frequency = _as_positive("frequency", frequency)
    t0, t1 = _check_window(t, t0, t1)

    periods = (t1 - t0) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * periods:
        raise MeasureError(f"window holds {periods:.9g} periods of {frequency:g} Hz, "
                           f"a whole number is needed")

    times, values = _window(t, v, t0, t1)
    values = values - _integral(times, values) / (t1 - t0)
    phasor = _fourier_integral(times - t0, values, 2.0 * math.pi * frequency)
    return 2.0 * abs(phasor) / (t1 - t0)


def lag_difference(t, v, lag):
    """v(t) - v(t - lag) from t[0] + lag on, which removes anything periodic in lag.

    Returns the shorter time axis and the difference on it.
    """
    t, v = _check_trace(t, v)
    lag = _as_positive("lag", lag)
    keep = t >= t[0] + lag
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"a lag of {lag:g} s leaves no data ({t[0]:g} s to {t[-1]:g} s)")
    return t[keep], v[keep] - np.interp(t[keep] - lag, t, v)


def rejection_db(t, supply, output, frequency, t0, t1):
    t, supply, output = _check_trace(t, supply, output)
    amplitudes = []
    for name, signal in (("supply", supply), ("output", output)):
        amplitude = tone_amplitude(t, signal, frequency, t0, t1)

        # A tone this far below the signal level is rounding noise, so a flat
        # trace gives no figure rather than a huge rejection.
        if amplitude <= TONE_FLOOR * float(np.max(np.abs(signal))):
            raise MeasureError(f"{name} shows no tone at {frequency:g} Hz "
                               f"(amplitude {amplitude:g})")
        amplitudes.append(amplitude)

    supply_amplitude, output_amplitude = amplitudes
    return 20.0 * math.log10(supply_amplitude / output_amplitude)


# ---------------------------------------------------------------------------
# Sweep figures
# ---------------------------------------------------------------------------

def box_tc_ppm(temperatures, curves):
    temperatures = _as_array("temperatures", temperatures)
    span = float(temperatures.max() - temperatures.min())
    if span <= 0.0:
        raise MeasureError("temperatures must span a range")

    curves = list(curves)
    if not curves:
        raise MeasureError("no curves given")

    worst = -math.inf
    for index, curve in enumerate(curves):
        curve = _as_array(f"curve {index}", curve)
        if curve.size != temperatures.size:
            raise MeasureError(f"curve {index} has {curve.size} points, "
                               f"temperatures have {temperatures.size}")
        mean = float(curve.mean())
        if mean <= 0.0:
            raise MeasureError(f"curve {index} has a mean of {mean:g}, positive needed")
        tc = (curve.max() - curve.min()) / (mean * span) * 1e6
        worst = max(worst, float(tc))
    return worst


def signed_worst(values):
    """The value farthest from zero, with its sign."""
    try:
        values = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError("values are not numeric") from None
    values = _as_array("values", values)
    return float(values[np.argmax(np.abs(values))])


def worst_error_pct(values, target=0.900):
    try:
        values = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError("values are not numeric") from None
    values = _as_array("values", values)
    target = _as_positive("target", target)
    return float(np.max(np.abs(values / target - 1.0)) * 100.0)
