# ---------------------------------------------------------------------------
# test_startup.py  end-of-run checks of the startup bench
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
STOP = 300e-6


def startup_bench():
    spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches/startup.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def state(end_s=STOP, vref=0.9, tap=0.9003, node_a=0.685, node_b=0.686, zn=0.01):
    return {"end_s": end_s, "vref": vref, "tap": tap, "a": node_a, "b": node_b, "zn": zn,
            "current_a": 12e-6}


def test_whole_window_passes():
    startup_bench().check(0, state(tap=0.903), STOP)


def test_early_end_where_decided_passes():
    startup_bench().check(1, state(end_s=140e-6), STOP)


@pytest.mark.parametrize("changes", [{"tap": 0.9025}, {"node_b": 0.695}, {"zn": 0.5}, {"node_a": 0.1, "node_b": 0.1}])
def test_early_end_before_decided_fails(changes):
    bench = startup_bench()
    with pytest.raises(bench.spice.SimulationError):
        bench.check(2, state(end_s=140e-6, **changes), STOP)


def test_unsettled_ladder_at_the_end_fails():
    bench = startup_bench()
    with pytest.raises(bench.spice.SimulationError, match="ladder"):
        bench.check(0, state(tap=0.907), STOP)


def test_stop_condition_names_the_monitors():
    bench = startup_bench()
    assert bench.DECIDED.startswith("stop when ")
    for node in ("v(startab)", "v(startlad)", bench.NODES["zn"], bench.NODES["a"]):
        assert node in bench.DECIDED
    assert all(line.split()[1] in bench.DECIDED for line in bench.MONITORS)
