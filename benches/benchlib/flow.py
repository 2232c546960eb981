# ---------------------------------------------------------------------------
# flow.py  reports of the sequencer's OpenROAD flow
# ---------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

DRC_METRIC     = "detailedroute__route__drc_errors"
DRC_RECORD     = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_LINE   = re.compile(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.\s*$", re.MULTILINE)
SLACK_LINE     = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
SETTING_LINE   = re.compile(r"^([A-Z][A-Z0-9_]*): (.*)$")
STATE_BITS     = 3

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);",
                      re.MULTILINE | re.DOTALL)
PIN      = re.compile(r"\.(\w+)\(\s*(\\\S+|[^()\s]+)\s*\)")
FLOP     = re.compile(r"^sky130_fd_sc_hd__(df|edf|sdf)\w*$")
OUTPUTS  = {"X", "Y", "Q", "Q_N"}
TIE_CELL = re.compile(r"^sky130_fd_sc_hd__conb_\d+$")


class FlowError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_text(path, empty_ok=False):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip() and not empty_ok:
        raise FlowError(f"{path}: empty")
    return text


def _count(name, text):
    try:
        value = int(text)
    except ValueError:
        raise FlowError(f"{name} is not a whole number: {text!r}") from None
    if value < 0:
        raise FlowError(f"{name} is negative: {value}")
    return value


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite: {text!r}")
    return value


def settings(path, names):
    """Flow variables printed by make print-NAME, as "NAME: value" lines."""
    found = {}
    for line in read_text(path).splitlines():
        match = SETTING_LINE.match(line)
        if not match:
            raise FlowError(f"{path}: unreadable line {line!r}")
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{path}: {name} given twice")
        found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"{path}: no value for {name}")
    return found


# ---------------------------------------------------------------------------
# Routing and antenna violations
# ---------------------------------------------------------------------------

def drc_errors(metrics_path, report_path):
    """Detailed router's final DRC count, the metric checked against its report."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"{metrics_path}: no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int):
        raise FlowError(f"{DRC_METRIC} is not a whole number: {value!r}")
    count = _count(DRC_METRIC, str(value))

    # The router writes an empty report when it ends clean, so an empty
    # file is a count of zero here, and anything else must be records.
    report = read_text(report_path, empty_ok=True)
    records = len(DRC_RECORD.findall(report))
    if report.strip() and records == 0:
        raise FlowError(f"{report_path}: holds text but no violation record")
    if records != count:
        raise FlowError(f"{report_path}: {records} records, but the metric says {count}")
    return count


def antenna_violations(log_path):
    matches = ANTENNA_LINE.findall(read_text(log_path))
    if len(matches) != 1:
        raise FlowError(f"{log_path}: expected one antenna pin count, found {len(matches)}")
    return _count("antenna pin violations", matches[0])


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def slacks(log_path):
    """Worst setup and hold slack in ns from one corner's timing log."""
    found = {}
    for kind, text in SLACK_LINE.findall(read_text(log_path)):
        if kind in found:
            raise FlowError(f"{log_path}: worst {kind} slack given twice")
        found[kind] = _number(f"worst {kind} slack", text)
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{log_path}: no worst {kind} slack")
    return {"setup": found["max"], "hold": found["min"]}


def worst(by_corner):
    """Smallest setup and hold slack over the corners, with the corner of each."""
    if not by_corner:
        raise FlowError("no corner timed")
    result = {}
    for check in ("setup", "hold"):
        corner = min(by_corner, key=lambda name: by_corner[name][check])
        result[check] = (by_corner[corner][check], corner)
    return result


# ---------------------------------------------------------------------------
# State register in the synthesised netlist
# ---------------------------------------------------------------------------

def _net(text):
    return text.strip().lstrip("\\")


def instances(text):
    found = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {pin: _net(net) for pin, net in PIN.findall(body)}
        found.append({"cell": cell, "name": _net(name), "pins": pins})
    return found


def state_register(netlist_path):
    """Check the three state flip-flops kept the RTL's encoding and roles."""
    cells = instances(read_text(netlist_path))
    if not cells:
        raise FlowError(f"{netlist_path}: no sky130_fd_sc_hd cell")
    flops = [cell for cell in cells if FLOP.match(cell["cell"])]
    if len(flops) != STATE_BITS:
        raise FlowError(f"{netlist_path}: {len(flops)} flip-flops, expected {STATE_BITS}")

    by_output = {cell["pins"].get("Q"): cell for cell in flops}
    bits = [by_output.get(f"state[{bit}]") for bit in range(STATE_BITS)]
    if any(bit is None for bit in bits):
        raise FlowError(f"{netlist_path}: flip-flops do not drive state[0] to state[2]")

    # asynchronous set on bit 0, reset on the rest, one clock and one reset net
    first, *rest = bits
    reset = first["pins"].get("SET_B")
    if reset is None or any(bit["pins"].get("RESET_B") != reset for bit in rest):
        raise FlowError(f"{netlist_path}: reset does not set state 001 on one net")
    if len({bit["pins"].get("CLK") for bit in bits}) != 1 or "CLK" not in first["pins"]:
        raise FlowError(f"{netlist_path}: state bits are not on one clock net")

    # shift from bit 0 upwards
    for bit in range(1, STATE_BITS):
        if bits[bit]["pins"].get("D") != f"state[{bit - 1}]":
            raise FlowError(f"{netlist_path}: state[{bit}] is not loaded from state[{bit - 1}]")

    # bit 0 loaded from one gate of state[0] and state[1]
    feedback = first["pins"].get("D")
    drivers = [cell for cell in cells
               if any(pin in OUTPUTS and net == feedback for pin, net in cell["pins"].items())]
    if len(drivers) != 1:
        raise FlowError(f"{netlist_path}: state[0] input has {len(drivers)} drivers")
    inputs = {net for pin, net in drivers[0]["pins"].items() if pin not in OUTPUTS}
    if inputs != {"state[0]", "state[1]"}:
        raise FlowError(f"{netlist_path}: state[0] is loaded from {sorted(inputs)}")
    return [bit["cell"] for bit in bits]


def tie_cells(netlist_path):
    """Names of the tie cells in a netlist."""
    return [cell["name"] for cell in instances(read_text(netlist_path))
            if TIE_CELL.match(cell["cell"])]


# ---------------------------------------------------------------------------
# Final design figures
# ---------------------------------------------------------------------------

def design_size(metrics_path):
    """Standard-cell count and area, and die area, from the final report's metrics."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path}: not JSON ({error.msg})") from None
    keys = {"cells": "finish__design__instance__count__stdcell",
            "cell_area_um2": "finish__design__instance__area__stdcell",
            "die_area_um2": "finish__design__die__area"}
    size = {}
    for name, key in keys.items():
        if not isinstance(metrics, dict) or key not in metrics:
            raise FlowError(f"{metrics_path}: no {key}")
        size[name] = _number(key, str(metrics[key]))
    return size
