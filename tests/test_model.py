# ---------------------------------------------------------------------------
# test_model.py  tests of the error model
# ---------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from tanrota import model, trim

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"

THERMAL_V = 0.025852       # kT/q at 300 K
SATURATION_A = 1e-17
R1 = 43.7e3
R2 = 400e3
BASE = 298e3
UNIT = 427.0
TEMPS = [-40.0, 27.0, 105.0]
SUPPLIES = [1.62, 1.8, 1.98]
ZERO_SIGMA = {name: 0.0 for name in model.SIGMA_KEYS}


def ideal_parameters(r3_scale=1.0, sigma=None, corner="tt"):
    """Ideal diodes and resistors, the same at every temperature and supply."""
    current = np.logspace(-9, -4, 101)
    veb1 = THERMAL_V * np.log(current / SATURATION_A)
    veb8 = THERMAL_V * np.log(current / (8 * SATURATION_A))
    taps = (BASE + UNIT * np.arange(model.TRIM_UNITS)) / (BASE + 64 * UNIT)

    # R3 that puts the nominal part 0.2% above target at code 32
    i_e = THERMAL_V * math.log(8) / R1
    leg = i_e + THERMAL_V * math.log(i_e / SATURATION_A) / R2
    r3 = 1.002 * trim.TARGET_V / (leg * taps[trim.MID_CODE]) * r3_scale

    resistors = [{"r1": R1, "r2a": R2, "r2b": R2, "r3": r3, "taps": taps} for _ in TEMPS]
    flat = {"r_b": 1.0, "r_top": 1.0, "top_v": 0.94, "kappa": 0.0}
    legs = {(t, v): dict(flat) for t in TEMPS for v in SUPPLIES}
    offsets = {(t, v): 0.0 for t in TEMPS for v in SUPPLIES}
    return model.Parameters(corner, list(TEMPS), list(SUPPLIES), current,
                            np.array([veb1] * len(TEMPS)), np.array([veb8] * len(TEMPS)),
                            resistors, legs, offsets, dict(sigma or ZERO_SIGMA))


def banba(parameters, offset):
    """The Banba cell solved apart, with scipy, for R2a = R2b and equal legs."""
    resistors = parameters.resistors[0]

    def veb(current, area):
        return THERMAL_V * math.log(current / (area * SATURATION_A))

    def e8_current(v_b):
        return brentq(lambda i: veb(i, 8) + i * R1 - v_b, 1e-12, 1e-3, xtol=1e-18)

    def balance(i_e1):
        v_a = veb(i_e1, 1)
        v_b = v_a + offset
        return (i_e1 + v_a / R2) - e8_current(v_b) - v_b / R2

    i_e1 = brentq(balance, 1e-8, 1e-5, xtol=1e-18)
    v_top = (i_e1 + veb(i_e1, 1) / R2) * resistors["r3"]
    return v_top * resistors["taps"][trim.MID_CODE]


def vref(parameters, sample, temp=27.0, supply=1.8, code=trim.MID_CODE):
    return model.rotated_vref(parameters, temp, supply, code, sample)


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------

def test_zero_mismatch_gives_the_nominal_equation():
    parameters = ideal_parameters()
    resistors = parameters.resistors[0]
    i_e = THERMAL_V * math.log(8) / R1
    expected = (i_e + THERMAL_V * math.log(i_e / SATURATION_A) / R2) * resistors["r3"] \
        * resistors["taps"][trim.MID_CODE]
    assert vref(parameters, model.no_mismatch())[0] == pytest.approx(expected, abs=1e-7)
    assert expected == pytest.approx(1.002 * trim.TARGET_V, rel=1e-9)


@pytest.mark.parametrize("offset", [-2e-3, 1e-3])
def test_offset_matches_a_separate_solution(offset):
    parameters = ideal_parameters()
    sample = model.no_mismatch()
    sample["offset"][:] = offset
    assert vref(parameters, sample)[0] == pytest.approx(banba(parameters, offset), abs=2e-7)


def test_offset_raises_vref_when_b_sits_above_a():
    parameters = ideal_parameters()
    nominal = vref(parameters, model.no_mismatch())[0]
    sample = model.no_mismatch()
    sample["offset"][:] = 1e-3
    assert vref(parameters, sample)[0] > nominal + 3e-3


@pytest.mark.parametrize("leg, phase", [(2, 0), (1, 1), (0, 2)])
def test_top_leg_of_each_phase(leg, phase):
    # leg i sits at position (i + phase) mod 3, TOP being position 2
    parameters = ideal_parameters()
    sample = model.no_mismatch()
    sample["leg"][0, leg] = 0.01
    nominal = vref(parameters, model.no_mismatch())[0]
    for other in range(3):
        value = model.phase_vref(parameters, other, 27.0, 1.8, trim.MID_CODE, sample)[0]
        if other == phase:
            assert value == pytest.approx(1.01 * nominal, rel=1e-7)
        else:
            # at A or B the leg error acts as an offset of the PTAT branch
            assert abs(value / nominal - 1) > 0.005


def test_rotation_cancels_a_leg_error_to_first_order():
    parameters = ideal_parameters()
    sample = model.no_mismatch()
    sample["leg"][0, 1] = 0.01
    nominal = vref(parameters, model.no_mismatch())[0]
    frozen = model.phase_vref(parameters, 0, 27.0, 1.8, trim.MID_CODE, sample)[0]
    rotated = vref(parameters, sample)[0]
    assert abs(rotated / nominal - 1) < 0.1 * abs(frozen / nominal - 1)


def test_code_moves_vref_by_the_tap_arithmetic():
    parameters = ideal_parameters()
    sample = model.no_mismatch()
    low, high = vref(parameters, sample, code=31)[0], vref(parameters, sample, code=33)[0]
    middle = vref(parameters, sample)[0]
    assert (high - middle) / middle == pytest.approx(UNIT / (BASE + 32 * UNIT), rel=1e-6)
    assert (middle - low) / middle == pytest.approx(UNIT / (BASE + 32 * UNIT), rel=1e-6)


# ---------------------------------------------------------------------------
# Spread and yield
# ---------------------------------------------------------------------------

SIGMA = dict(ZERO_SIGMA, leg=2.5e-3, offset=0.4e-3, q1=2e-3, r1=1.8e-3, unit=0.02)


@pytest.mark.parametrize("name", ["offset", "r1", "unit"])
def test_doubling_one_sigma_doubles_its_term(name):
    once = model.spread_terms(ideal_parameters(sigma=SIGMA))
    doubled = dict(SIGMA)
    doubled[name] *= 2
    twice = model.spread_terms(ideal_parameters(sigma=doubled))
    assert twice[name] == pytest.approx(2 * once[name], rel=0.01)
    for other in once:
        if other != name:
            assert twice[other] == pytest.approx(once[other], rel=1e-9, abs=1e-15)


def test_spread_terms_add_up_to_the_monte_carlo():
    parameters = ideal_parameters(sigma=SIGMA)
    terms = model.spread_terms(parameters)
    predicted = math.sqrt(sum(value ** 2 for value in terms.values()))
    sample = model.draw(parameters.sigma, 4000, seed=3)
    assert np.std(vref(parameters, sample)) == pytest.approx(predicted, rel=0.05)


def test_ideal_part_trims_to_full_yield():
    parts = model.population(ideal_parameters(), count=50)
    assert np.all(parts.codes == 31)
    assert parts.yield_fraction() == 1.0


def test_part_outside_trim_range_gives_no_yield():
    parts = model.population(ideal_parameters(r3_scale=1.2), count=50)
    assert np.all(parts.codes == -1)
    assert parts.yield_fraction() == 0.0


def test_yield_falls_with_the_limit():
    parts = model.population(ideal_parameters(sigma=dict(SIGMA, r2b=0.02)), count=400)
    loose, tight = parts.yield_fraction(0.0075), parts.yield_fraction(0.001)
    assert 0.0 < tight < loose


def test_draws_repeat_with_the_seed():
    first = model.draw(SIGMA, 10, seed=5)
    second = model.draw(SIGMA, 10, seed=5)
    assert all(np.array_equal(first[name], second[name]) for name in first)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def test_parameter_file_reads_back(tmp_path):
    parameters = ideal_parameters(sigma=SIGMA)
    path = tmp_path / "model_parameters.json"
    model.write_parameters(path, parameters)
    again = model.read_parameters(path, "tt")
    sample = model.no_mismatch()
    assert vref(again, sample)[0] == pytest.approx(vref(parameters, sample)[0], rel=1e-12)
    assert again.sigma == SIGMA


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        model.read_parameters(tmp_path / "none.json", "tt")


def test_parameter_file_of_another_corner_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    model.write_parameters(path, ideal_parameters(corner="ss_cold"))
    with pytest.raises(model.ModelError, match="ss_cold"):
        model.read_parameters(path, "tt")


@pytest.mark.parametrize("case", ["model_truncated.json", "model_nan_veb.json", "model_no_sigma.json",
                                  "model_short_taps.json", "model_wrong_format.json"])
def test_garbled_parameter_file_fails(case):
    with pytest.raises(model.ModelError):
        model.read_parameters(CASES / case, "tt")


def test_grid_outside_the_file_fails():
    parameters = ideal_parameters()
    with pytest.raises(model.ModelError, match="60"):
        vref(parameters, model.no_mismatch(), temp=60.0)
    with pytest.raises(model.ModelError, match="1.7"):
        vref(parameters, model.no_mismatch(), supply=1.7)


# ---------------------------------------------------------------------------
# Mismatch from the kit
# ---------------------------------------------------------------------------

def test_kit_coefficients():
    coefficients = model.kit_coefficients()
    assert coefficients["pfet_lvt"] == pytest.approx(1.089e-2)
    assert coefficients["nfet"] == pytest.approx(3.356e-3)
    assert coefficients["res"] == pytest.approx(4.640e-2)
    assert coefficients["pnp_is"] == pytest.approx(0.13 * 1.662e-2)


def test_kit_coefficients_without_the_kit_fail(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.kit_coefficients(tmp_path)
    (tmp_path / "models_global.spice").write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3e-3\n")
    (tmp_path / "models_bjt.spice").write_text("")
    with pytest.raises(model.ModelError, match="no mismatch coefficient"):
        model.kit_coefficients(tmp_path)


def test_segment_sigma_of_the_body():
    coefficients = {"res": 0.05, "head": 0.0}
    sigma, ohm = model.segment_sigma(coefficients, 4.0, 100.0)
    body = model.SHEET_OHM * (100.0 - model.DELTA_L) / (4.0 - model.DELTA_W)
    assert sigma == pytest.approx(0.05 / 20.0 * body / ohm)


def test_equal_segments_in_series_average_out():
    coefficients = {"res": 0.05, "head": 0.06}
    one = model.segment_sigma(coefficients, 2.85, 61.0)[0]
    assert model.series_sigma(coefficients, [(2.85, 61.0)] * 4) == pytest.approx(one / 2)


def test_network_sigma_of_the_split_r1():
    coefficients = {"res": 0.05, "head": 0.06}
    one = model.segment_sigma(coefficients, 2.85, 83.21)[0]
    unit = (2.85, 83.21)
    network = [("B", "M", *unit)] * 3 + [("M", "E8", *unit)] * 2 + [("M", "Q", *unit), ("Q", "E8", *unit)]
    # shares 5/33 (three), 12/55 (two) and 3/55 (pair), whose squares sum to 1543/9075
    assert model.network_sigma(coefficients, network, "B", "E8") == pytest.approx(one * math.sqrt(1543 / 9075))
    chain = [("A", "N1", *unit), ("N1", "N2", *unit), ("N2", "VSS", *unit)]
    assert model.network_sigma(coefficients, chain, "A", "VSS") == pytest.approx(
        model.series_sigma(coefficients, [unit] * 3))


def test_sigmas_of_the_core():
    sigma = model.sigmas(model.kit_coefficients(), leg_gm=10.0, pair_gm=25.0, load_gm=25.0)
    # two W 25 / L 12 devices in series, 10 /V
    assert sigma["leg"] == pytest.approx(10.0 * 1.089e-2 / math.sqrt(25 * 24))
    assert sigma["q8"] == pytest.approx(sigma["q1"] / math.sqrt(8))
    doubled = model.sigmas(model.kit_coefficients(), leg_gm=10.0, pair_gm=25.0, load_gm=50.0)
    assert doubled["offset"] > sigma["offset"]


# ---------------------------------------------------------------------------
# Rotation ripple
# ---------------------------------------------------------------------------

def rc_response(tau_cycles, count=400):
    harmonics = np.arange(1, count + 1)
    return 1 / (1 + 2j * np.pi * harmonics * tau_cycles)


def rc_staircase(levels, tau_cycles, steps=300, cycles=40):
    """The same staircase through one RC pole, by exact exponential steps."""
    output, trace = 0.0, []
    for _ in range(cycles):
        for level in levels:
            for step in range(1, steps + 1):
                trace.append(level + (output - level) * math.exp(-step / (3 * steps * tau_cycles)))
            output = trace[-1]
    last = np.array(trace[-3 * steps:])
    return last.max() - last.min()


@pytest.mark.parametrize("levels", [(0.0, 1.0, 0.3), (0.3, 1.0, 0.0), (0.9, 0.905, 0.907)])
def test_staircase_through_one_pole_matches_the_time_domain(levels):
    expected = rc_staircase(levels, 0.2)
    assert model.staircase_ripple([levels], rc_response(0.2))[0] == pytest.approx(expected, rel=0.01)


def test_equal_phases_give_no_ripple():
    assert model.staircase_ripple([[0.9, 0.9, 0.9]], rc_response(0.2))[0] == pytest.approx(0.0, abs=1e-12)


def test_ripple_scales_with_the_step_and_the_gain():
    small = model.staircase_ripple([[0.0, 1e-3, 0.0]], rc_response(0.5))[0]
    assert model.staircase_ripple([[0.0, 2e-3, 0.0]], rc_response(0.5))[0] == pytest.approx(2 * small)
    assert model.staircase_ripple([[0.0, 1e-3, 0.0]], 2 * rc_response(0.5))[0] == pytest.approx(2 * small)


def test_ripple_of_each_part_in_either_order():
    response = rc_response(0.3)
    parts = model.staircase_ripple([[0.0, 1e-3, 0.0], [0.0, 4e-3, 0.0]], response)
    swapped = model.staircase_ripple([[0.0, 4e-3, 0.0], [0.0, 1e-3, 0.0]], response)
    assert parts[1] == pytest.approx(4 * parts[0])
    assert swapped[0] == pytest.approx(parts[1]) and swapped[1] == pytest.approx(parts[0])


@pytest.mark.parametrize("levels, response", [
    ([[0.9, float("nan"), 0.9]], [0.1]),
    ([[0.9, 0.9]], [0.1]),
    ([[0.9, 0.9, 0.9]], []),
    ([[0.9, 0.9, 0.9]], [complex("nan")]),
])
def test_ripple_refuses_missing_or_garbled_input(levels, response):
    with pytest.raises(model.ModelError):
        model.staircase_ripple(levels, response)


def test_ripple_population_follows_the_leg_sigma():
    sigma = dict(ZERO_SIGMA, leg=0.0025)
    response = rc_response(0.3, 60)
    pins = {"out": response, "half": 0.5 * response}
    ripple = model.ripple_population(ideal_parameters(sigma=sigma), pins, 27.0, 1.8, count=2000)
    doubled = model.ripple_population(ideal_parameters(sigma=dict(sigma, leg=0.005)), pins, 27.0, 1.8,
                                      count=2000)
    assert np.all(ripple["out"] > 0)
    assert ripple["half"] == pytest.approx(0.5 * ripple["out"])
    assert np.median(doubled["out"]) == pytest.approx(2 * np.median(ripple["out"]), rel=0.05)
    assert model.ripple_population(ideal_parameters(), pins, 27.0, 1.8, count=10)["out"].max() < 1e-9
