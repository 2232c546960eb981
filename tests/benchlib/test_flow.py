# ---------------------------------------------------------------------------
# test_flow.py  tests of the flow report readers
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from benchlib import flow
from benchlib.flow import FlowError

CASES = Path(__file__).resolve().parent.parent / "cases"


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_slack_of_a_known_log():
    assert flow.slacks(CASES / "flow_sta_slow.log") == {"setup": 7995.1035, "hold": 0.8420}
    assert flow.slacks(CASES / "flow_sta_fast.log") == {"setup": 7999.0645, "hold": 0.2846}


def test_worst_takes_each_check_from_its_own_corner():
    by_corner = {corner: flow.slacks(CASES / f"flow_sta_{corner}.log")
                 for corner in ("slow", "fast")}
    worst = flow.worst(by_corner)
    assert worst["setup"] == (7995.1035, "slow")
    assert worst["hold"] == (0.2846, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(order):
    first, second = order
    by_corner = {first: {"setup": -0.5, "hold": 0.3}, second: {"setup": 2.0, "hold": -0.1}}
    worst = flow.worst(by_corner)
    assert worst["setup"] == (-0.5, first)
    assert worst["hold"] == (-0.1, second)


def test_worst_needs_a_corner():
    with pytest.raises(FlowError):
        flow.worst({})


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_no_hold.log",
                                  "flow_sta_missing.log", "flow_route_drc_clean.rpt"])
def test_unreadable_timing_log_fails(name):
    with pytest.raises(FlowError):
        flow.slacks(CASES / name)


@pytest.mark.parametrize("text", ["worst slack max 1.0\nworst slack min inf\n",
                                  "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n"])
def test_infinite_or_repeated_slack_fails(tmp_path, text):
    log = tmp_path / "sta.log"
    log.write_text(text)
    with pytest.raises(FlowError):
        flow.slacks(log)


# ---------------------------------------------------------------------------
# Routing and antenna violations
# ---------------------------------------------------------------------------

def test_drc_count_of_a_known_report():
    assert flow.drc_errors(CASES / "flow_route.json", CASES / "flow_route_drc.rpt") == 2
    assert flow.drc_errors(CASES / "flow_route_clean.json", CASES / "flow_route_drc_clean.rpt") == 0


@pytest.mark.parametrize("metrics, report", [
    ("flow_route_clean.json", "flow_route_drc.rpt"),
    ("flow_route.json", "flow_route_drc_clean.rpt"),
    ("flow_route_garbled.json", "flow_route_drc.rpt"),
    ("flow_route_clean.json", "flow_route_drc_garbled.rpt"),
    ("flow_route_missing.json", "flow_route_drc_clean.rpt"),
    ("flow_route_clean.json", "flow_route_drc_missing.rpt"),
    ("flow_sta_slow.log", "flow_route_drc_clean.rpt"),
])
def test_bad_drc_inputs_fail(metrics, report):
    with pytest.raises(FlowError):
        flow.drc_errors(CASES / metrics, CASES / report)


def test_antenna_count_is_pins():
    assert flow.antenna_violations(CASES / "flow_antenna.log") == 2


@pytest.mark.parametrize("name", ["flow_antenna_no_pins.log", "flow_antenna_missing.log"])
def test_bad_antenna_log_fails(name):
    with pytest.raises(FlowError):
        flow.antenna_violations(CASES / name)


# ---------------------------------------------------------------------------
# State register
# ---------------------------------------------------------------------------

def test_state_register_kept():
    cells = flow.state_register(CASES / "flow_yosys.v")
    assert cells == ["sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dfrtp_1",
                     "sky130_fd_sc_hd__dfrtp_1"]


def test_reset_to_zero_fails():
    with pytest.raises(FlowError, match="reset"):
        flow.state_register(CASES / "flow_yosys_reset_zero.v")


def test_broken_shift_fails(tmp_path):
    text = (CASES / "flow_yosys.v").read_text()
    netlist = tmp_path / "shift.v"
    netlist.write_text(text.replace(".D(\\state[1] )", ".D(\\state[0] )"))
    with pytest.raises(FlowError, match="state\\[2\\]"):
        flow.state_register(netlist)


def test_missing_netlist_fails():
    with pytest.raises(FlowError):
        flow.state_register(CASES / "flow_yosys_missing.v")


def test_tie_cell_found(tmp_path):
    assert flow.tie_cells(CASES / "flow_yosys.v") == []
    netlist = tmp_path / "tie.v"
    netlist.write_text((CASES / "flow_yosys.v").read_text().replace(
        "endmodule", "  sky130_fd_sc_hd__conb_1 tie0 (\n    .LO(_9_)\n  );\nendmodule"))
    assert flow.tie_cells(netlist) == ["tie0"]


# ---------------------------------------------------------------------------
# Settings and size
# ---------------------------------------------------------------------------

def test_settings_read():
    setting = flow.settings(CASES / "flow_settings.env", ["CORNERS", "LOG_DIR"])
    assert setting["CORNERS"].split() == ["slow", "fast"]
    assert setting["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")


@pytest.mark.parametrize("name", ["flow_settings_short.env", "flow_sta_slow.log",
                                  "flow_settings_missing.env"])
def test_bad_settings_fail(name):
    with pytest.raises(FlowError):
        flow.settings(CASES / name, ["CORNERS", "LOG_DIR"])


def test_design_size():
    size = flow.design_size(CASES / "flow_report.json")
    assert size == {"cells": 35, "cell_area_um2": 231.472, "die_area_um2": 1921.84}
    with pytest.raises(FlowError):
        flow.design_size(CASES / "flow_route.json")
