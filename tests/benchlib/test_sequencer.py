# ---------------------------------------------------------------------------
# test_sequencer.py  sequencer testbench log and netlist register
# ---------------------------------------------------------------------------

import copy
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from benchlib import logic

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Testbench log
# ---------------------------------------------------------------------------

def test_good_log():
    log = logic.read_log(case("sequencer_good.log"), "rtl")
    assert (log.errors, log.unknown_bits, log.start_unknown_bits, log.checks) == (0, 0, 6, 510)
    assert log.failures == ()


def test_failures_are_counted_exactly():
    # RTL with a synchronous reset in place of the asynchronous one
    log = logic.read_log(case("sequencer_failures.log"), "rtl")
    assert (log.errors, log.unknown_bits) == (13, 6)
    assert len(log.failures) == 13
    assert sum("reset_async" in line for line in log.failures) == 1
    assert log.failures[0].startswith("FAIL one_hot at 17.500 us")


@pytest.mark.parametrize("name, problem", [
    ("sequencer_no_end.log", "end marker"),
    ("sequencer_empty.log", "no testbench output"),
    ("sequencer_garbled.log", "unreadable summary"),
])
def test_broken_log_fails(name, problem):
    with pytest.raises(logic.LogicError, match=problem):
        logic.read_log(case(name), "rtl")


@pytest.mark.parametrize("old, new, problem", [
    ("summary errors = 13", "summary errors = 12", "13 FAIL lines"),
    ("view = rtl", "view = netlist", "netlist view"),
    ("start_unknown_bits = 6", "start_unknown_bits = 0", "known before"),
    ("end of sequencer testbench", "end of sequencer testbench\nend of sequencer testbench", "end markers"),
    ("FAIL model at 17.500 us", "watchdog: testbench stopped at 17.500 us", "watchdog"),
    ("FAIL model at 22.500 us", "summary errors = 0 unknown_bits = 0 start_unknown_bits = 6 checks = 1\n"
                                "FAIL model at 22.500 us", "one summary line"),
])
def test_inconsistent_log_fails(old, new, problem):
    text = case("sequencer_failures.log")
    assert old in text
    with pytest.raises(logic.LogicError, match=problem):
        logic.read_log(text.replace(old, new, 1), "rtl")


def test_no_checks_fails():
    text = case("sequencer_good.log").replace("checks = 510", "checks = 0")
    with pytest.raises(logic.LogicError, match="0 checks"):
        logic.read_log(text, "rtl")


def test_unknown_view_fails():
    with pytest.raises(logic.LogicError, match="unknown view"):
        logic.read_log(case("sequencer_good.log"), "gates")


# ---------------------------------------------------------------------------
# Netlist register
# ---------------------------------------------------------------------------

def netlist():
    return json.loads(case("sequencer_netlist.json"))


def test_flops_in_bit_order():
    assert logic.state_flops(netlist()) == ["$auto$ff.cc:337:slice$101",
                                            "$auto$ff.cc:337:slice$102",
                                            "$auto$ff.cc:337:slice$103"]


def test_flops_follow_the_state_bits():
    # state bits in reverse order give the flip-flops in reverse order
    data = netlist()
    names = data["modules"]["tanrota_sequencer"]["netnames"]
    names["state"]["bits"].reverse()
    assert logic.state_flops(data) == ["$auto$ff.cc:337:slice$103",
                                       "$auto$ff.cc:337:slice$102",
                                       "$auto$ff.cc:337:slice$101"]


def test_missing_flop_fails():
    data = netlist()
    del data["modules"]["tanrota_sequencer"]["cells"]["$auto$ff.cc:337:slice$102"]
    with pytest.raises(logic.LogicError, match=r"no flip-flop drives state\[1\]"):
        logic.state_flops(data)


def test_flop_off_the_register_fails():
    data = netlist()
    cells = data["modules"]["tanrota_sequencer"]["cells"]
    extra = copy.deepcopy(cells["$auto$ff.cc:337:slice$102"])
    extra["connections"]["Q"] = [99]
    cells["extra"] = extra
    with pytest.raises(logic.LogicError, match="drives no bit"):
        logic.state_flops(data)


def test_recoded_register_fails():
    data = netlist()
    del data["modules"]["tanrota_sequencer"]["netnames"]["state"]
    with pytest.raises(logic.LogicError, match="no module"):
        logic.state_flops(data)


# ---------------------------------------------------------------------------
# SPICE netlist
# ---------------------------------------------------------------------------

def test_subckt_cells():
    cells = logic.subckt_cells(case("sequencer_cells.spice"))
    assert len(cells) == 17
    assert ("Xstate_0", "clk_buf", "n5", "RST_N", "VSS", "VSS", "VDD", "VDD", "state_0",
            "sky130_fd_sc_hd__dfstp_1") in cells
    assert not any(cell[0] == "X0" for cell in cells)


def test_subckt_cells_ignore_layout_and_order():
    text = case("sequencer_cells.spice")
    moved = text.replace("Xclk_buf CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__clkbuf_2\n", "")
    moved = moved.replace(".ends tanrota_sequencer",
                          "Xclk_buf   CLK VSS VSS VDD\n+ VDD clk_buf sky130_fd_sc_hd__clkbuf_2\n"
                          ".ends tanrota_sequencer")
    assert logic.subckt_cells(moved) == logic.subckt_cells(text)


def test_changed_cell_is_seen():
    text = case("sequencer_cells.spice")
    changed = text.replace("Xstate_0 clk_buf n5", "Xstate_0 clk_buf state_2")
    assert logic.subckt_cells(changed) != logic.subckt_cells(text)


@pytest.mark.parametrize("old, new, problem", [
    (".subckt tanrota_sequencer", ".subckt tanrota_other", "no subcircuit"),
    (".ends tanrota_sequencer", "", "no .ends"),
])
def test_broken_subckt_fails(old, new, problem):
    with pytest.raises(logic.LogicError, match=problem):
        logic.subckt_cells(case("sequencer_cells.spice").replace(old, new))


# ---------------------------------------------------------------------------
# Testbench on the RTL
# ---------------------------------------------------------------------------

def test_rtl_run(tmp_path):
    compiler = shutil.which("iverilog")
    assert compiler, "iverilog is needed"
    runtime = Path(compiler).parent / "vvp"
    program = tmp_path / "rtl.vvp"
    subprocess.run([compiler, "-g2012", "-s", "sequencer_tb", "-o", str(program),
                    str(ROOT / "benches/sequencer/sequencer_tb.sv"),
                    str(ROOT / "rtl/tanrota_sequencer.sv")], check=True, timeout=30)
    run = subprocess.run([str(runtime), "-n", str(program)], check=True, timeout=30,
                         capture_output=True, text=True)
    log = logic.read_log(run.stdout, "rtl")
    assert (log.errors, log.unknown_bits) == (0, 0)
