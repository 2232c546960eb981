# ---------------------------------------------------------------------------
# spice.py  ngspice decks and runs for the command benches
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

TRIM_BITS  = 6
MID_CODE   = 32
SOURCE_OHM = 1000          # source impedance of every driven bench signal
EDGE_S     = 5e-9          # clock and control edges
CLOCK_HZ   = 100e3
LOAD_SIDE  = 31.6          # um, cap_mim_m3_1 side of the 2 pF gate load

# The kit's standard cells carry no junction areas, so their latch nodes hold
# little charge. With the default tolerances ngspice loses sequencer edges and
# can jump to a false solution of the poly resistors. Gear integration
# avoids the point-to-point ringing of the trapezoidal rule on the stiff
# high-impedance nodes.
OPTIONS = ".options method=gear reltol=1e-4 chgtol=1e-16"

# ngspice start-up file of the command benches. HSPICE compatibility mode is
# left off on purpose: under it the DC temperature sweeps of the core ran ten
# times slower and landed on false solutions of the poly resistors.
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")

CORE_PORTS = ("VDD VSS PH[0] PH[1] PH[2] PHB[0] PHB[1] PHB[2] "
              "TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VREF")
TOP_PORTS = "VDD VSS CLK RST_N TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VREF"


# The kit's res_xhigh_po evaluates a power of its own voltage. A Newton iterate
# far from the solution overflows it, ngspice reports it and recovers by gmin
# stepping. Only this message is let through; every result is still checked.
NEWTON_OVERFLOW = re.compile(r"^Error: \S+, 2 out of range for \^$")


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def project_file(relative):
    return Path(__file__).resolve().parent.parent / relative


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

def code_bits(code):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} outside 0..63")
    return [code >> bit & 1 for bit in range(TRIM_BITS)]


def trim_sources(code):
    """Static code through the source impedance, one parameter a bit."""
    lines = [".param " + " ".join(f"trimbit{bit}={value}" for bit, value in enumerate(code_bits(code)))]
    for bit in range(TRIM_BITS):
        lines.append(f"vtrim{bit} trimdrv{bit} 0 {{vsupply*trimbit{bit}}}")
        lines.append(f"rtrim{bit} trimdrv{bit} TRIM[{bit}] {SOURCE_OHM}")
    return lines


def code_change(code):
    """Control lines that set another code; a reset must follow."""
    return [f"alterparam trimbit{bit}={value}" for bit, value in enumerate(code_bits(code))]


def phase_sources(phase):
    """Frozen phase lines, one-hot PH and its complement.

    The phase is a parameter of the deck, so that one run can visit every
    phase with phase_change and reset and keep its mismatch sample.
    """
    lines = [".param " + " ".join(f"phase{index}={int(index == phase)}" for index in range(3))]
    for index in range(3):
        lines.append(f"vph{index} phdrv{index} 0 {{vsupply*phase{index}}}")
        lines.append(f"rph{index} phdrv{index} PH[{index}] {SOURCE_OHM}")
        lines.append(f"vphb{index} phbdrv{index} 0 {{vsupply*(1-phase{index})}}")
        lines.append(f"rphb{index} phbdrv{index} PHB[{index}] {SOURCE_OHM}")
    return lines


def phase_change(phase):
    """Control lines that freeze another phase; a reset must follow."""
    if phase not in range(3):
        raise ValueError(f"phase {phase} outside 0..2")
    return [f"alterparam phase{index}={int(index == phase)}" for index in range(3)]


def load_line(node="VREF"):
    return f"xload {node} 0 sky130_fd_pr__cap_mim_m3_1 w={LOAD_SIDE} l={LOAD_SIDE}"


def nodesets():
    """Starting guesses near the operating point of tanrota_core.

    Without them the DC solution of a mismatch sample often ran away to
    1e200 V or settled on a false solution of the poly resistors.
    """
    # A and B sit a little above their typical value, with GP lower, so that
    # Newton comes in from the conducting side and not from the state in which
    # both PNPs are off.
    guesses = {"gp": "{vsupply-0.9}", "x": "{vsupply-0.78}", "xamp.d1": "{vsupply-0.75}",
               "xamp.gb": "{vsupply-0.9}", "xamp.nb": 0.61, "a": 0.75, "b": 0.75,
               "e8": 0.7, "top": 0.944, "tap": 0.9, "d0": 0.75, "d1": 0.75, "d2": 0.945,
               "xstart.sns": 0.7, "xstart.zn": 0}
    lines = [".nodeset v(vref)=0.9 " + " ".join(f"v(xdut.xcore.{node})={value}" for node, value in guesses.items())]
    taps = (f"v(xdut.xcore.t{k})={0.944 * (305.9 + 0.467 * k) / (305.9 + 0.467 * 64):.4f}" for k in range(64))
    lines.append(".nodeset " + " ".join(taps))
    return lines


# The frozen top level has the instances of tanrota in the same order, with the
# sequencer held in reset and its outputs left open. Mismatch draws follow the
# order in which instances are expanded, so a frozen run and a rotating run of
# one sample then hold the same devices, and the core's nets have the same
# names (xdut.xcore.*) in both.
FROZEN_TOP = f""".subckt tanrota_frozen {CORE_PORTS}
xcore {CORE_PORTS} tanrota_core
xsequencer VSS VSS open0 open1 open2 openb0 openb1 openb2 VDD VSS tanrota_sequencer
.ends tanrota_frozen"""


def frozen_core_deck(env, phase, code, netlist=None, extra=()):
    """The core with its phase lines held by the bench."""
    return "\n".join([
        f"* frozen phase {phase}, code {code}",
        f".include {env['header']}",
        *extra,
        f".include {netlist or env['netlist']}",
        f".include {project_file('ip/tanrota_core.spice')}",
        FROZEN_TOP,
        ".param vsupply={vdd}",
        "vdd VDD 0 {vsupply}",
        *phase_sources(phase),
        *trim_sources(code),
        f"xdut {CORE_PORTS} tanrota_frozen".replace(" VSS ", " 0 ", 1),
        load_line(),
        *nodesets(),
    ])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(env, name, deck, control):
    """Run one deck in batch mode and return its log."""
    folder = env["folder"]
    path = folder / f"{name}.sp"
    path.write_text(deck + f"\n{OPTIONS}\n.control\nset num_threads=1\n" + control + "\n.endc\n.end\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if (re.match(r"\s*(Error|ERROR|fatal)", line) and not NEWTON_OVERFLOW.search(line))
              or "simulation(s) aborted" in line or "Timestep too small" in line
              or "no convergence" in line.lower()]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {path}: " + "; ".join(errors[:3] or [f"exit {done.returncode}"]))
    return log


def read_values(path):
    """Values written by 'print ... > file' as name = number lines."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if not match:
            continue
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise SimulationError(f"{path}: '{line}' is not a number") from None
    if not values:
        raise SimulationError(f"{path} holds no values")
    return values
