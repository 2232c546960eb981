# ---------------------------------------------------------------------------
# test_measure.py  tests of the bench measurements
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from benchlib.measure import (MeasureError, lag_difference, signed_worst, box_tc_ppm, cycle_window, frozen_gap, largest_over,
                             mean_over, peak_to_peak, phase_shares, read_columns, rejection_db,
                             rising_edges, settling_time, tone_amplitude, worst_error_pct)

CASES = Path(__file__).resolve().parent.parent / "cases"


def uneven_grid(stop, points, seed=7):
    # sorted random times with both ends included
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0.0, stop, points)), [stop]))


def pulse_train(period, high, ramp, cycles, level=1.0):
    # ramp up, hold for high, ramp down, rest low, one corner per sample
    times, values = [0.0], [0.0]
    for n in range(cycles):
        start = n * period + 0.1 * period
        for time, value in [(start, 0.0), (start + ramp, level),
                            (start + ramp + high, level), (start + 2 * ramp + high, 0.0)]:
            times.append(time)
            values.append(value)
    times.append(cycles * period)
    values.append(0.0)
    return np.array(times), np.array(values)


# ---------------------------------------------------------------------------
# Reading ngspice data
# ---------------------------------------------------------------------------

def test_read_columns():
    data = read_columns(CASES / "wrdata_two.txt", ["ph0", "vref"])
    assert set(data) == {"time", "ph0", "vref"}
    assert data["time"][2] == pytest.approx(1.5e-6)
    assert data["ph0"][2] == pytest.approx(1.8)
    assert data["vref"][3] == pytest.approx(0.903)
    assert len(data["vref"]) == 7


@pytest.mark.parametrize("name, names, problem", [
    ("wrdata_two.txt",        ["vref"],          "expected 2"),
    ("wrdata_two.txt",        ["a", "b", "c"],   "expected 6"),
    ("wrdata_bad_number.txt", ["ph0", "vref"],   ":4: cannot parse"),
    ("wrdata_short_row.txt",  ["ph0", "vref"],   ":5: 3 columns"),
    ("wrdata_time_skew.txt",  ["ph0", "vref"],   "time column"),
    ("wrdata_empty.txt",      ["ph0", "vref"],   "empty"),
    ("wrdata_missing.txt",    ["ph0", "vref"],   "not found"),
    ("wrdata_two.txt",        [],                "no vector"),
    ("wrdata_two.txt",        ["time", "vref"],  "unique"),
])
def test_read_columns_garbled(name, names, problem):
    with pytest.raises(MeasureError, match=problem):
        read_columns(CASES / name, names)


# ---------------------------------------------------------------------------
# Edges and rotation cycles
# ---------------------------------------------------------------------------

def test_rising_edges_from_file():
    data = read_columns(CASES / "wrdata_two.txt", ["ph0", "vref"])
    edges = rising_edges(data["time"], data["ph0"], 0.9)
    np.testing.assert_allclose(edges, [1.25e-6, 3.25e-6], rtol=1e-12)


def test_rising_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 2.0, 2.0])
    np.testing.assert_allclose(rising_edges(t, v, 0.25), [0.25, 4.125])
    np.testing.assert_allclose(rising_edges(t, v, 1.5), [4.75])
    assert rising_edges(t, -v, -0.5).size == 1


def test_cycle_window():
    t, ph0 = pulse_train(period=3e-6, high=0.9e-6, ramp=0.1e-6, cycles=8, level=1.8)
    start, stop = cycle_window(t, ph0, 0.9, run_in=4e-6, cycles=3)
    assert start == pytest.approx(6.35e-6, rel=1e-9)
    assert stop == pytest.approx(15.35e-6, rel=1e-9)


def test_cycle_window_not_rotating():
    t = np.linspace(0.0, 30e-6, 301)
    with pytest.raises(MeasureError, match="not rotating"):
        cycle_window(t, np.full_like(t, 1.8), 0.9, 4e-6, 3)
    stuck = np.where(t > 5e-6, 1.8, 0.0)
    with pytest.raises(MeasureError, match="not rotating"):
        cycle_window(t, stuck, 0.9, 1e-6, 1)


def test_cycle_window_too_few_cycles():
    t, ph0 = pulse_train(period=3e-6, high=0.9e-6, ramp=0.1e-6, cycles=4, level=1.8)
    assert cycle_window(t, ph0, 0.9, 0.0, 3)
    with pytest.raises(MeasureError, match="need 5"):
        cycle_window(t, ph0, 0.9, 0.0, 4)


# ---------------------------------------------------------------------------
# Rotation phases
# ---------------------------------------------------------------------------

CLOCK   = 10e-6
RAMP    = 1e-9
PH_HIGH = 1.8


def phase_train(order, rise_shift=0.0, fall_shift=0.0, clocks=9):
    # phase order[n] high for clock n, every later rise and every fall shifted
    stretches = []
    for n in range(clocks):
        phase = order[n % len(order)]
        if stretches and stretches[-1][0] == phase:
            stretches[-1][2] = n + 1
        else:
            stretches.append([phase, n, n + 1])
    corners = [[(0.0, 0.0)] for _ in range(3)]
    for phase, first, last in stretches:
        rise = first * CLOCK + (rise_shift if first else 0.0)
        fall = last * CLOCK + fall_shift
        corners[phase] += [(rise, 0.0), (rise + RAMP, PH_HIGH), (fall, PH_HIGH), (fall + RAMP, 0.0)]
    stop = clocks * CLOCK + abs(rise_shift) + abs(fall_shift) + 2 * RAMP
    t = np.unique([time for points in corners for time, _ in points] + [stop])
    traces = [np.interp(t, *zip(*points)) for points in corners]
    return t, traces


def test_phase_shares_one_hot():
    t, traces = phase_train([0, 1, 2])
    shares = phase_shares(t, traces, PH_HIGH / 2, 0.0, 9 * CLOCK)
    np.testing.assert_allclose(shares, [1 / 3, 1 / 3, 1 / 3], atol=1e-4)


def test_phase_shares_window_of_whole_cycles():
    t, traces = phase_train([2, 0, 1], clocks=12)
    shares = phase_shares(t, traces, PH_HIGH / 2, CLOCK + RAMP / 2, 10 * CLOCK + RAMP / 2)
    np.testing.assert_allclose(shares, [1 / 3, 1 / 3, 1 / 3], atol=1e-4)


@pytest.mark.parametrize("rise, fall", [(3e-9, 0.0), (0.0, 3e-9), (8e-9, 0.0), (0.0, 8e-9)],
                         ids=["short gap", "short overlap", "gap near the limit", "overlap near the limit"])
def test_phase_shares_edges_tolerated(rise, fall):
    t, traces = phase_train([0, 1, 2], rise_shift=rise, fall_shift=fall)
    shares = phase_shares(t, traces, PH_HIGH / 2, 0.0, 9 * CLOCK)
    np.testing.assert_allclose(shares, [1 / 3, 1 / 3, 1 / 3], atol=1e-3)


def test_phase_shares_two_phases():
    # phases 0 and 1 alternate, as a sequencer that loses edges does
    t, traces = phase_train([0, 1])
    with pytest.raises(MeasureError, match="phase 0 is high for 0.555"):
        phase_shares(t, traces, PH_HIGH / 2, 0.0, 9 * CLOCK)
    with pytest.raises(MeasureError, match="phase 0 is high for 0.5000"):
        phase_shares(t, traces, PH_HIGH / 2, 0.0, 8 * CLOCK)


def test_phase_shares_swapped_order_passes():
    t, traces = phase_train([0, 2, 1])
    np.testing.assert_allclose(phase_shares(t, traces, PH_HIGH / 2, 0.0, 9 * CLOCK),
                               [1 / 3, 1 / 3, 1 / 3], atol=1e-4)


@pytest.mark.parametrize("rise, fall, problem", [
    (0.0, 50e-9, "high together for 50.0 ns"),
    (50e-9, 0.0, "no phase high for 50.0 ns"),
    (0.0, 12e-9, "high together for 12.0 ns"),
    (12e-9, 0.0, "no phase high for 12.0 ns"),
])
def test_phase_shares_long_overlap_or_gap(rise, fall, problem):
    t, traces = phase_train([0, 1, 2], rise_shift=rise, fall_shift=fall)
    with pytest.raises(MeasureError, match=problem):
        phase_shares(t, traces, PH_HIGH / 2, 0.0, 9 * CLOCK)


@pytest.mark.parametrize("stuck", [0, 2])
def test_phase_shares_stuck_high(stuck):
    t, traces = phase_train([0, 1, 2])
    traces[stuck] = np.full_like(t, PH_HIGH)
    with pytest.raises(MeasureError, match="high together"):
        phase_shares(t, traces, PH_HIGH / 2, 0.0, 9 * CLOCK)


def test_phase_shares_stuck_low():
    t, traces = phase_train([0, 1, 2])
    traces[1] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="no phase high"):
        phase_shares(t, traces, PH_HIGH / 2, 0.0, 9 * CLOCK)


def test_phase_shares_unequal_thirds():
    # one phase held for two clocks in four: exactly one line high, shares wrong
    t, traces = phase_train([0, 0, 1, 2], clocks=8)
    with pytest.raises(MeasureError, match="phase 0 is high for 0.5000"):
        phase_shares(t, traces, PH_HIGH / 2, 0.0, 8 * CLOCK)


@pytest.mark.parametrize("call", [
    lambda t, traces: phase_shares(t, traces[:2], 0.9, 0.0, 9 * CLOCK),
    lambda t, traces: phase_shares(t, traces + traces[:1], 0.9, 0.0, 9 * CLOCK),
    lambda t, traces: phase_shares(t, None, 0.9, 0.0, 9 * CLOCK),
    lambda t, traces: phase_shares(t, [traces[0], traces[1][:-1], traces[2]], 0.9, 0.0, 9 * CLOCK),
    lambda t, traces: phase_shares(t, [traces[0], np.full_like(t, np.nan), traces[2]], 0.9, 0.0, 9 * CLOCK),
    lambda t, traces: phase_shares(t, [traces[0], ["x"] * t.size, traces[2]], 0.9, 0.0, 9 * CLOCK),
    lambda t, traces: phase_shares(t[::-1], traces, 0.9, 0.0, 9 * CLOCK),
    lambda t, traces: phase_shares(t, traces, math.nan, 0.0, 9 * CLOCK),
    lambda t, traces: phase_shares(t, traces, 0.9, 0.0, 20 * CLOCK),
    lambda t, traces: phase_shares(t, traces, 0.9, 0.0, 9 * CLOCK, edge=-1e-9),
    lambda t, traces: phase_shares(t, traces, 0.9, 0.0, 9 * CLOCK, tolerance=0.0),
], ids=["two traces", "four traces", "none", "short trace", "nan", "text", "reversed time",
        "nan threshold", "window outside", "negative edge", "zero tolerance"])
def test_phase_shares_garbled(call):
    t, traces = phase_train([0, 1, 2])
    with pytest.raises(MeasureError):
        call(t, traces)


def test_frozen_gap():
    t = np.linspace(0.0, 30e-6, 301)
    v = 0.9002 + 1e-3 * np.sin(2 * math.pi * t / 30e-6)
    assert frozen_gap(t, v, 0.0, 30e-6, [0.899, 0.900, 0.9016]) == pytest.approx(0.0, abs=1e-9)
    assert frozen_gap(t, v, 0.0, 30e-6, [0.8990, 0.8995, 0.9000]) == pytest.approx(0.7e-3, rel=1e-6)
    assert frozen_gap(t, v, 0.0, 30e-6, [0.9010, 0.9005, 0.9000]) == pytest.approx(0.3e-3, rel=1e-6)


@pytest.mark.parametrize("frozen", [[0.9, 0.9], [0.9] * 4, [], [0.9, math.nan, 0.9], ["a", "b", "c"], None])
def test_frozen_gap_garbled(frozen):
    t = np.linspace(0.0, 30e-6, 301)
    with pytest.raises(MeasureError):
        frozen_gap(t, np.full_like(t, 0.9), 0.0, 30e-6, frozen)


# ---------------------------------------------------------------------------
# Window measurements
# ---------------------------------------------------------------------------

def test_mean_over_duty():
    t, v = pulse_train(period=1.0, high=0.2, ramp=0.02, cycles=6)
    # each ramp adds half its width
    assert mean_over(t, v, 1.0, 5.0) == pytest.approx(0.22, rel=1e-12)
    assert mean_over(t, 0.9 + 0.1 * v, 0.0, 6.0) == pytest.approx(0.922, rel=1e-12)


def test_mean_over_interpolated_ends():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 4.0])
    assert mean_over(t, v, 0.25, 0.75) == pytest.approx(0.5)
    assert mean_over(t, v, 0.5, 1.5) == pytest.approx((0.5 * 0.75 + 0.5 * 1.75) / 1.0)


def test_peak_to_peak_sine():
    t = uneven_grid(1e-3, 4000)
    v = 0.9 + 0.004 * np.sin(2 * math.pi * 3e3 * t + 0.4)
    assert peak_to_peak(t, v, 0.0, 1e-3) == pytest.approx(0.008, rel=1e-3)


def test_peak_to_peak_interpolated_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 4.0, 0.0])
    assert peak_to_peak(t, v, 0.5, 1.5) == pytest.approx(2.0)
    assert peak_to_peak(t, v, 0.25, 0.75) == pytest.approx(1.0)


def test_largest_over():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, -3.0, 1.0, 2.0, 8.0])
    assert largest_over(t, v, 0.0, 4.0) == pytest.approx(8.0)
    assert largest_over(t, v, 0.5, 2.5) == pytest.approx(3.0)
    assert largest_over(t, -v, 1.5, 3.5) == pytest.approx(5.0)
    assert largest_over(t, v, 2.0, 3.0) == pytest.approx(2.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_time_exponential(sign):
    tau, final = 20e-6, 0.9
    t = uneven_grid(400e-6, 20000)
    v = final * (1.0 - sign * np.exp(-t / tau))
    expected = tau * math.log(100.0)
    assert settling_time(t, v, final) == pytest.approx(expected, rel=1e-3)
    assert settling_time(t, v, final, tolerance=0.001) == pytest.approx(tau * math.log(1000.0),
                                                                          rel=1e-3)


def test_settling_time_from_start():
    tau, final, delay = 20e-6, 0.9, 50e-6
    t = uneven_grid(400e-6, 20000)
    v = np.where(t < delay, 0.0, final * (1.0 - np.exp(-(t - delay) / tau)))
    assert settling_time(t, v, final, t_start=delay) == pytest.approx(tau * math.log(100.0),
                                                                      rel=1e-3)
    assert settling_time(t, np.full_like(t, final), final) == 0.0


def test_settling_time_unsettled():
    t = np.linspace(0.0, 100e-6, 1001)
    v = 0.9 * (1.0 - np.exp(-t / 50e-6))
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(t, v, 0.9)
    v = 0.9 * (1.0 - np.exp(-t / 15e-6))
    with pytest.raises(MeasureError, match="at least the settling time"):
        settling_time(t, v, 0.9)


def test_settling_time_with_a_dwell():
    # settles at 69 us; 31 us of data follow
    t = np.linspace(0.0, 100e-6, 2001)
    v = 0.9 * (1.0 - np.exp(-t / 15e-6))
    assert settling_time(t, v, 0.9, dwell=30e-6) == pytest.approx(15e-6 * math.log(100.0), rel=1e-3)
    with pytest.raises(MeasureError, match="at least the dwell"):
        settling_time(t, v, 0.9, dwell=32e-6)
    with pytest.raises(MeasureError, match="dwell"):
        settling_time(t, v, 0.9, dwell=0.0)


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def test_tone_amplitude():
    frequency = 10e3
    t = uneven_grid(1e-3, 30000)
    v = (0.9 + 0.01 * np.sin(2 * math.pi * frequency * t + 1.1)
         + 0.02 * np.cos(2 * math.pi * 2 * frequency * t)
         + 0.03 * np.sin(2 * math.pi * 5e3 * t))
    assert tone_amplitude(t, v, frequency, 0.2e-3, 0.8e-3) == pytest.approx(0.01, rel=1e-3)
    assert tone_amplitude(t, v, 2 * frequency, 0.2e-3, 0.8e-3) == pytest.approx(0.02, rel=1e-3)


def test_tone_amplitude_whole_periods():
    t = np.linspace(0.0, 1e-3, 2001)
    v = np.sin(2 * math.pi * 10e3 * t)
    with pytest.raises(MeasureError, match="whole number"):
        tone_amplitude(t, v, 10e3, 0.0, 0.55e-3)
    with pytest.raises(MeasureError, match="whole number"):
        tone_amplitude(t, v, 10e3, 0.0, 0.04e-3)


def test_rejection_db():
    frequency = 10e3
    t = uneven_grid(0.5e-3, 20000)
    supply = 1.8 + 0.01 * np.sin(2 * math.pi * frequency * t)
    output = 0.9 - 0.0001 * np.sin(2 * math.pi * frequency * t + 0.3)
    assert rejection_db(t, supply, output, frequency, 0.0, 0.5e-3) == pytest.approx(40.0, abs=0.01)
    assert rejection_db(t, output, supply, frequency, 0.0, 0.5e-3) == pytest.approx(-40.0, abs=0.01)


def test_rejection_db_flat_output():
    t = np.linspace(0.0, 0.5e-3, 1001)
    supply = 1.8 + 0.01 * np.sin(2 * math.pi * 10e3 * t)
    with pytest.raises(MeasureError, match="no tone"):
        rejection_db(t, supply, np.full_like(t, 0.9), 10e3, 0.0, 0.5e-3)
    with pytest.raises(MeasureError, match="no tone"):
        rejection_db(t, np.full_like(t, 1.8), supply, 10e3, 0.0, 0.5e-3)


def staircase(t, period, levels):
    """A periodic staircase of equal steps, as the rotation makes at the tap."""
    step = np.floor((t % period) / (period / len(levels))).astype(int)
    return np.asarray(levels)[step]


def test_lag_difference_removes_the_rotation():
    # 10 kHz tone under a 33.3 kHz staircase, two tone periods: 6.7 cycles
    t = uneven_grid(0.3e-3, 60000)
    rotation = staircase(t, 30e-6, [0.0, 2e-3, -1e-3])
    supply = 1.8 + 0.01 * np.sin(2 * math.pi * 10e3 * t)
    output = 0.9 + rotation + 1e-4 * np.sin(2 * math.pi * 10e3 * t + 0.7)
    lag_t, supply_d = lag_difference(t, supply, 30e-6)
    _, output_d = lag_difference(t, output, 30e-6)
    assert lag_t[0] >= 30e-6
    assert rejection_db(lag_t, supply_d, output_d, 10e3, 50e-6, 250e-6) == pytest.approx(40.0, abs=0.05)
    # the plain window of the same length reads the staircase as tone
    assert abs(rejection_db(t, supply, output, 10e3, 50e-6, 250e-6) - 40.0) > 1.0


def test_lag_difference_of_a_line_is_constant():
    t = np.linspace(0.0, 1.0, 1001)
    lag_t, diff = lag_difference(t, 3.0 * t, 0.25)
    assert lag_t[0] == pytest.approx(0.25)
    assert np.allclose(diff, 0.75)


@pytest.mark.parametrize("lag", [0.0, -1e-6, 2.0, math.nan])
def test_lag_difference_bad_lag(lag):
    t = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasureError):
        lag_difference(t, t, lag)


# ---------------------------------------------------------------------------
# Sweep figures
# ---------------------------------------------------------------------------

def test_box_tc_ppm():
    temperatures = [-40.0, 27.0, 105.0]
    steep = [0.8990, 0.9000, 0.9005]
    flat = [0.9000, 0.9002, 0.9001]
    expected = 0.0015 / (np.mean(steep) * 145.0) * 1e6
    assert box_tc_ppm(temperatures, [steep, flat]) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temperatures, [flat, steep]) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temperatures[::-1], [flat[::-1]]) == pytest.approx(
        0.0002 / (np.mean(flat) * 145.0) * 1e6, rel=1e-9)


def test_worst_error_pct():
    assert worst_error_pct([0.905, 0.893]) == pytest.approx(0.7 / 0.9, rel=1e-9)
    assert worst_error_pct([0.893, 0.905]) == pytest.approx(0.7 / 0.9, rel=1e-9)
    assert worst_error_pct([0.907, 0.899]) == pytest.approx(0.7 / 0.9, rel=1e-9)
    assert worst_error_pct(np.array([[1.21, 1.2]]), target=1.2) == pytest.approx(1 / 1.2, rel=1e-9)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

GOOD_T = np.linspace(0.0, 1e-3, 101)
GOOD_V = np.sin(2 * math.pi * 2e3 * GOOD_T)

BAD_TRACES = {
    "empty":      (np.array([]), np.array([])),
    "mismatched": (GOOD_T, GOOD_V[:-1]),
    "nan":        (GOOD_T, np.where(GOOD_T > 5e-4, np.nan, GOOD_V)),
    "inf time":   (np.where(GOOD_T > 5e-4, np.inf, GOOD_T), GOOD_V),
    "decreasing": (GOOD_T[::-1], GOOD_V),
    "repeated":   (np.repeat(GOOD_T, 2), np.repeat(GOOD_V, 2)),
    "one sample": (GOOD_T[:1], GOOD_V[:1]),
    "two-dim":    (GOOD_T, np.vstack([GOOD_V, GOOD_V])),
    "text":       (GOOD_T, ["a"] * GOOD_T.size),
}

TRACE_CALLS = {
    "rising_edges":   lambda t, v: rising_edges(t, v, 0.0),
    "cycle_window":   lambda t, v: cycle_window(t, v, 0.0, 0.0, 1),
    "mean_over":      lambda t, v: mean_over(t, v, 0.0, 1e-3),
    "peak_to_peak":   lambda t, v: peak_to_peak(t, v, 0.0, 1e-3),
    "largest_over":   lambda t, v: largest_over(t, v, 0.0, 1e-3),
    "frozen_gap":     lambda t, v: frozen_gap(t, v, 0.0, 1e-3, [0.9, 0.9, 0.9]),
    "settling_time":  lambda t, v: settling_time(t, v, 1.0),
    "tone_amplitude": lambda t, v: tone_amplitude(t, v, 2e3, 0.0, 1e-3),
    "rejection_db":   lambda t, v: rejection_db(t, v, v, 2e3, 0.0, 1e-3),
}


@pytest.mark.parametrize("call", TRACE_CALLS)
@pytest.mark.parametrize("trace", BAD_TRACES)
def test_bad_trace(call, trace):
    with pytest.raises(MeasureError):
        TRACE_CALLS[call](*BAD_TRACES[trace])


@pytest.mark.parametrize("call", [
    lambda: mean_over(GOOD_T, GOOD_V, -1e-4, 5e-4),
    lambda: mean_over(GOOD_T, GOOD_V, 5e-4, 1.1e-3),
    lambda: mean_over(GOOD_T, GOOD_V, 6e-4, 5e-4),
    lambda: peak_to_peak(GOOD_T, GOOD_V, 0.0, math.nan),
    lambda: tone_amplitude(GOOD_T, GOOD_V, 2e3, 0.5e-3, 1.5e-3),
    lambda: tone_amplitude(GOOD_T, GOOD_V, 0.0, 0.0, 1e-3),
    lambda: rejection_db(GOOD_T, GOOD_V, GOOD_V, 2e3, -0.5e-3, 0.5e-3),
    lambda: settling_time(GOOD_T, GOOD_V, 1.0, t_start=2e-3),
    lambda: settling_time(GOOD_T, GOOD_V, 0.0),
    lambda: settling_time(GOOD_T, GOOD_V, 1.0, tolerance=0.0),
    lambda: cycle_window(GOOD_T, GOOD_V, 0.0, 2e-3, 1),
    lambda: cycle_window(GOOD_T, GOOD_V, 0.0, 0.0, 0),
    lambda: rising_edges(GOOD_T, GOOD_V, math.nan),
], ids=["before", "after", "reversed", "nan stop", "tone outside", "zero frequency",
        "rejection outside", "late start", "zero final", "zero tolerance", "late run-in",
        "no cycles", "nan threshold"])
def test_bad_window(call):
    with pytest.raises(MeasureError):
        call()


@pytest.mark.parametrize("temperatures, curves", [
    ([], [[]]),
    ([27.0], [[0.9]]),
    ([27.0, 27.0], [[0.9, 0.91]]),
    ([-40.0, 105.0], []),
    ([-40.0, 105.0], [[0.9, 0.91, 0.92]]),
    ([-40.0, 105.0], [[0.9, math.nan]]),
    ([-40.0, math.inf], [[0.9, 0.91]]),
    ([-40.0, 105.0], [[-0.9, -0.91]]),
])
def test_box_tc_ppm_bad(temperatures, curves):
    with pytest.raises(MeasureError):
        box_tc_ppm(temperatures, curves)


@pytest.mark.parametrize("values, target", [
    ([], 0.9), ([0.9, math.nan], 0.9), ([0.9, math.inf], 0.9), (["x"], 0.9),
    ([0.9], 0.0), ([0.9], -0.9), ([0.9], math.nan),
])
def test_worst_error_pct_bad(values, target):
    with pytest.raises(MeasureError):
        worst_error_pct(values, target)


@pytest.mark.parametrize("values, worst", [([0.3, -1.2, 0.9], -1.2), ([-0.3, 1.2, -0.9], 1.2),
                                           ([1.5, -0.2], 1.5), ([-0.2, 1.5], 1.5),
                                           ([-1.5, 0.2], -1.5), ([0.2, -1.5], -1.5)])
def test_signed_worst(values, worst):
    assert signed_worst(values) == worst


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], ["a", 1.0], None])
def test_signed_worst_refuses_bad_input(values):
    with pytest.raises(MeasureError):
        signed_worst(values)
