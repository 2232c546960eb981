# ---------------------------------------------------------------------------
# test_settle.py  final-state checks of the settle bench
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]


def settle_bench():
    spec = importlib.util.spec_from_file_location("settle_bench", ROOT / "benches/settle.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TIME = np.linspace(0.0, 100e-6, 1001)


def state(vref=0.9, node_a=0.685, node_b=0.685, zn=0.001):
    return [TIME, np.full_like(TIME, vref), np.full_like(TIME, node_a), np.full_like(TIME, node_b),
            np.full_like(TIME, zn), 10e-6, 90e-6]


def test_running_state_passes():
    assert settle_bench().final_state_faults(*state()) == []


@pytest.mark.parametrize("changes, problem", [
    (dict(vref=0.45, node_a=0.45, node_b=0.45), "outside"),     # both PNPs off
    (dict(vref=0.95), "outside"),
    (dict(vref=0.86), "outside"),
    (dict(node_a=0.695), "apart"),
    (dict(node_b=0.695), "apart"),
    (dict(zn=1.2), "not released"),
])
def test_wrong_final_state_fails(changes, problem):
    faults = settle_bench().final_state_faults(*state(**changes))
    assert len(faults) >= 1 and any(problem in fault for fault in faults)


def test_short_excursions_of_a_and_b_pass():
    # 15 mV for 5 ns at each of three phase changes, as the switches give
    trace = state()
    node_a = trace[2].copy()
    for edge in (30e-6, 40e-6, 50e-6):
        node_a[np.abs(TIME - edge) < 2.5e-9] += 0.015
    trace[2] = node_a
    assert settle_bench().final_state_faults(*trace) == []


def test_garbled_trace_fails():
    trace = state()
    trace[1] = trace[1][:-5]
    with pytest.raises(ValueError):
        settle_bench().final_state_faults(*trace)


def test_stop_timer_band_about_both_outputs():
    lines = settle_bench().timer_lines(0.9, 0.95)
    assert "abs(v(vref) - 0.900000) < 0.008100" in lines[0]
    assert "abs(v(vrefb) - 0.950000) < 0.008550" in lines[0]
    assert " && " in lines[0] and lines[1].startswith("bsettletmr 0 settletmr i=")


@pytest.mark.parametrize("node, level, false", [("b", 2.6, True), ("vref", -0.3, True), ("a", 1.85, False)])
def test_false_solution_beyond_a_rail(node, level, false):
    data = {name: np.full_like(TIME, 0.9) for name in ("vref", "a", "b", "vrefb")}
    data[node][500] = level
    assert settle_bench().false_solution(data, 1.8) is false
