# ---------------------------------------------------------------------------
# test_runs.py  temperature and source plumbing of the frozen runs
# ---------------------------------------------------------------------------

import shutil

import pytest

from benchlib import runs, spice

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

HEADER_TEMP = 105.0
R0_OHM      = 500e3
TC1         = 0.005
CURRENT_A   = 1e-6
OFFSET_V    = 0.4
BUFFER_OHM  = 1e3


def expected_a(temp):
    return CURRENT_A * R0_OHM * (1 + TC1 * (temp - 27.0))


# A stand-in for the frozen core with the same sources and probe names. Its
# output follows a resistor with a known tc1, so every point tells the
# temperature at which it was solved. The header sets another temperature.
DECK = f"""* plumbing of the frozen runs
.temp {HEADER_TEMP}
.subckt core vref
i1 0 a {CURRENT_A}
r1 a 0 {R0_OHM} tc1={TC1}
vb b a 0
eref vref 0 a 0 1
.ends core
.subckt stand_in VDD OUT
xcore OUT core
rload OUT 0 1meg
.ends stand_in
xdut VDD out stand_in
voff vref out {OFFSET_V}
rbuffer vrefb vref {BUFFER_OHM}
rtester vrefb 0 1e15
"""


def deck():
    lines = [DECK, "vdd VDD 0 1.8", "rdd VDD 0 1k"]
    for index in range(3):
        lines += [f"vph{index} ph{index} 0 0", f"rph{index} ph{index} 0 1k",
                  f"vphb{index} phb{index} 0 0", f"rphb{index} phb{index} 0 1k"]
    for bit in range(spice.TRIM_BITS):
        lines += [f"vtrim{bit} trim{bit} 0 0", f"rtrim{bit} trim{bit} 0 1k"]
    return "\n".join(lines)


@pytest.fixture
def run(tmp_path):
    env = {"folder": tmp_path, "vdd": 1.8, "temp": HEADER_TEMP}
    with runs.FrozenRun(env, "plumbing", deck=deck()) as frozen:
        yield frozen


def test_points_at_the_asked_temperature(run):
    for phase, code, supply, temp in [(1, 5, 1.62, 27.0), (0, 40, 1.8, -40.0), (2, 63, 1.98, 27.0),
                                      (0, 32, 1.8, 85.0), (1, 0, 1.62, -40.0)]:
        assert run.point(phase, code, supply, temp) == pytest.approx(expected_a(temp) + OFFSET_V,
                                                                     abs=1e-5)


def test_codes_at_the_asked_temperature(run):
    values = run.codes((32, 0, 63), 1.8, 27.0)
    assert sorted(values) == [0, 32, 63]
    for phases in values.values():
        assert phases == pytest.approx([expected_a(27.0) + OFFSET_V] * 3, abs=1e-5)


def test_codes_leave_the_buffered_pin(run):
    values = run.codes((32, 5), 1.8, 27.0)
    assert sorted(run.buffered) == [5, 32]
    for code, phases in values.items():
        assert run.buffered[code] == pytest.approx(phases, abs=1e-9)


def test_sweep_then_point(run):
    temps, points = run.sweep(32, (1.62, 1.98), (-40, 105, 29))
    assert temps == pytest.approx([-40, -17.666667, 4.666667, 27, 53, 79, 105])
    for (supply, temp), phases in points.items():
        assert phases == pytest.approx([expected_a(temp) + OFFSET_V] * 3, abs=1e-5)

    # a point after a sweep is again at the asked temperature
    assert run.point(0, 32, 1.8, 27.0) == pytest.approx(expected_a(27.0) + OFFSET_V, abs=1e-5)


def test_sweep_leaves_the_buffered_pin(run):
    temps, points = run.sweep(32, (1.8,), (-40, 105, 29))
    assert sorted(run.buffered) == sorted(points)
    for key, phases in points.items():
        assert run.buffered[key] == pytest.approx(phases, abs=1e-9)


def test_tester_channel_loads_the_buffered_pin(run):
    # 1 kOhm of buffer output resistance into the 1 MOhm channel
    vref = run.point(1, 32, 1.8, 27.0)
    assert run.last["vrefb"] == pytest.approx(vref, abs=1e-9)
    run.tester(spice.TESTER_OHM)
    vref = run.point(1, 32, 1.8, 27.0)
    divided = vref * spice.TESTER_OHM / (spice.TESTER_OHM + BUFFER_OHM)
    assert run.last["vrefb"] == pytest.approx(divided, abs=1e-7)
    assert vref - run.last["vrefb"] == pytest.approx(vref * 1e-3, rel=0.01)
    run.tester(spice.OPEN_OHM)
    run.point(1, 32, 1.8, 27.0)
    assert run.last["vrefb"] == pytest.approx(vref, abs=1e-9)


def test_buffer_that_does_not_follow_fails(run):
    # 1 kOhm into 1 kOhm halves VREFB, far outside the buffer window
    run.tester(1e3)
    with pytest.raises(spice.SimulationError, match="VREFB"):
        run.point(0, 32, 1.8, 27.0)


def test_sweep_to_one_temperature(run):
    temps, points = run.sweep(32, (1.8,), (-40, 27, 200))
    assert temps == [-40, 27]
    assert points[(1.8, -40)] == pytest.approx([expected_a(-40) + OFFSET_V] * 3, abs=1e-5)


def test_state_holds_every_node(run):
    state = run.state(2, 17, 1.62, -40.0)
    assert state["vref"] == pytest.approx(expected_a(-40.0) + OFFSET_V, abs=1e-5)
    assert state["xdut.xcore.a"] == pytest.approx(expected_a(-40.0), abs=1e-5)


def test_header_temperature_differs():
    # the stand-in itself tells the header's temperature from 27 C
    assert abs(expected_a(HEADER_TEMP) - expected_a(27.0)) > 0.1


def test_bad_point_fails(run):
    # at 200 C the stand-in leaves the valid window, which must raise
    with pytest.raises(spice.SimulationError, match="no valid operating point"):
        run.point(0, 32, 1.8, 200.0)


def test_probe_draws_from_vref(tmp_path):
    # 1 nA out of VREF through 1 MOhm of source resistance, kept across resets
    text = deck().replace(f"voff vref out {OFFSET_V}", f"voff vsrc out {OFFSET_V}\nrsrc vsrc vref 1meg")
    env = {"folder": tmp_path, "vdd": 1.8, "temp": HEADER_TEMP}
    with runs.FrozenRun(env, "probe", deck=text + "\n" + runs.PROBE_LINE) as frozen:
        open_v = frozen.point(2, 32, 1.8, 27.0)
        frozen.probe(1e-9)
        assert open_v - frozen.point(2, 32, 1.8, 27.0) == pytest.approx(1e-3, abs=1e-6)
        frozen.session.send(["reset"])
        assert open_v - frozen.point(2, 32, 1.8, 27.0) == pytest.approx(1e-3, abs=1e-6)
        frozen.probe(0.0)
        assert frozen.point(2, 32, 1.8, 27.0) == pytest.approx(open_v, abs=1e-9)
