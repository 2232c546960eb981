# ---------------------------------------------------------------------------
# logic.py  sequencer testbench log and netlist register
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

VIEWS      = ("rtl", "netlist")
STATE_BITS = 3
STATE_NET  = "state"
FLOP_PINS  = ("CLK", "D", "Q")

HEADER  = re.compile(r"sequencer testbench, view = (\S+)")
SUMMARY = re.compile(r"summary errors = (\d+) unknown_bits = (\d+) "
                     r"start_unknown_bits = (\d+) checks = (\d+)")
END     = "end of sequencer testbench"
FAIL    = "FAIL "

# Lines that only the testbench writes. Any other line (the simulator's own
# notes, such as the $finish report) is passed over.
OWN_PREFIXES = ("sequencer testbench", "summary", "end of", "watchdog", FAIL)


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class BenchLog:
    view:               str
    errors:             int
    unknown_bits:       int
    start_unknown_bits: int
    checks:             int
    failures:           tuple


# ---------------------------------------------------------------------------
# Testbench log
# ---------------------------------------------------------------------------

def read_log(text, view):
    """Counts of one testbench run, checked against the lines it wrote."""
    if view not in VIEWS:
        raise LogicError(f"unknown view {view!r}")
    lines = [line.strip() for line in text.splitlines()]
    own = [line for line in lines if line.startswith(OWN_PREFIXES)]
    if not own:
        raise LogicError(f"{view}: no testbench output")

    for line in own:
        if line.startswith("watchdog"):
            raise LogicError(f"{view}: {line}")

    header = HEADER.fullmatch(own[0])
    if header is None:
        raise LogicError(f"{view}: first testbench line is not the header: {own[0]!r}")
    if header.group(1) != view:
        raise LogicError(f"{view}: log is of the {header.group(1)} view")

    if own[-1] != END:
        raise LogicError(f"{view}: the run stopped before its end marker")
    if own.count(END) != 1:
        raise LogicError(f"{view}: {own.count(END)} end markers")

    summaries = [line for line in own if line.startswith("summary")]
    if len(summaries) != 1 or own[-2] != summaries[0]:
        raise LogicError(f"{view}: expected one summary line just before the end marker")
    summary = SUMMARY.fullmatch(summaries[0])
    if summary is None:
        raise LogicError(f"{view}: unreadable summary {summaries[0]!r}")
    errors, unknown_bits, start_unknown_bits, checks = (int(group) for group in summary.groups())

    failures = tuple(line for line in own[1:-2] if line.startswith(FAIL))
    stray = [line for line in own[1:-2] if not line.startswith(FAIL)]
    if stray:
        raise LogicError(f"{view}: unexpected testbench line {stray[0]!r}")
    if len(failures) != errors:
        raise LogicError(f"{view}: summary gives {errors} errors but {len(failures)} FAIL lines")
    if checks == 0 or errors > checks:
        raise LogicError(f"{view}: {errors} errors in {checks} checks")

    # A register that starts known would let the reset test pass without
    # showing anything.
    if start_unknown_bits == 0:
        raise LogicError(f"{view}: outputs were known before the first reset")

    return BenchLog(view, errors, unknown_bits, start_unknown_bits, checks, failures)


# ---------------------------------------------------------------------------
# Netlist register
# ---------------------------------------------------------------------------

def state_flops(netlist, top="tanrota_sequencer"):
    """Names of the flip-flops behind state[0], state[1] and state[2]."""
    try:
        module = netlist["modules"][top]
        state = module["netnames"][STATE_NET]["bits"]
        cells = module["cells"]
    except (KeyError, TypeError):
        raise LogicError(f"netlist has no module {top} with a net {STATE_NET}") from None
    if len(state) != STATE_BITS:
        raise LogicError(f"{STATE_NET} has {len(state)} bits, not {STATE_BITS}")

    flops = {}
    for name, cell in cells.items():
        pins = cell.get("connections", {})
        if not all(pin in pins for pin in FLOP_PINS):
            continue
        output = pins["Q"]
        if len(output) != 1 or output[0] not in state:
            raise LogicError(f"flip-flop {name} drives no bit of {STATE_NET}")
        index = state.index(output[0])
        if index in flops:
            raise LogicError(f"{STATE_NET}[{index}] is driven by {flops[index]} and {name}")
        flops[index] = name

    missing = [index for index in range(STATE_BITS) if index not in flops]
    if missing:
        raise LogicError(f"no flip-flop drives {STATE_NET}{missing}")
    return [flops[index] for index in range(STATE_BITS)]


# ---------------------------------------------------------------------------
# SPICE netlist
# ---------------------------------------------------------------------------

def subckt_cells(text, name="tanrota_sequencer"):
    """Cell instances of one subcircuit, each as its tuple of words."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if cells is not None:
                raise LogicError(f"subcircuit {name} is defined twice")
            cells = []
        elif cells is not None and keyword == ".ends":
            if not cells:
                raise LogicError(f"subcircuit {name} holds no cell")
            return sorted(cells)
        elif cells is not None and keyword.startswith("x"):
            cells.append(tuple(words))
    if cells is None:
        raise LogicError(f"no subcircuit {name}")
    raise LogicError(f"subcircuit {name} has no .ends")
