# ---------------------------------------------------------------------------
# spice.py  ngspice decks and runs for the command benches
# ---------------------------------------------------------------------------

import atexit
import os
import re
import resource
import subprocess
from pathlib import Path

from tanrota.rstring import BASE_OHM, UNIT_OHM

TRIM_BITS  = 6
MID_CODE   = 32
SOURCE_OHM = 1000          # source impedance of every driven bench signal
EDGE_S     = 5e-9          # clock and control edges
CLOCK_HZ   = 100e3
LOAD_SIDE  = 31.6          # um, cap_mim_m3_1 side of the 2 pF gate load
NODESET_V  = 1.62          # supply that the nodesets are written for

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
              "TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VREF BUF_EN VREFB")
TOP_PORTS = "VDD VSS CLK RST_N TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VREF BUF_EN VREFB"
TESTER_OHM = 1e6           # tester channel on VREFB during trim
OPEN_OHM   = 1e15          # the same resistor with the channel disconnected


# The kit's res_xhigh_po evaluates a power of its own voltage. A Newton iterate
# far from the solution overflows it, ngspice reports it and recovers by gmin
# stepping. Only this message is let through; every result is still checked.
NEWTON_OVERFLOW = re.compile(r"^Error: \S+, 2 out of range for \^$")


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

CPU_FILE = "cpu_seconds.txt"


def record_cpu(folder):
    """Write the run's CPU time, its own and its simulators', when it exits."""
    def write():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        (Path(folder) / CPU_FILE).write_text(f"{seconds:.2f}\n")
    atexit.register(write)


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    record_cpu(os.environ["SIGNOFF_DIR"])
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "cload": os.environ.get("SIGNOFF_CLOAD"),
        "rload": os.environ.get("SIGNOFF_RLOAD"),
    }


def project_file(relative):
    return Path(__file__).resolve().parents[2] / relative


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


def buffer_lines(load=None):
    """The buffer on, as the part is trimmed and used, and VREFB at its load.

    BUF_EN is tied to VDD through the source impedance, so that it follows a
    supply ramp. The tester channel stays open unless a bench alters rtester.
    The load is (units of 2 pF, resistance or None), the lightest by default.
    """
    units, ohms = load or (1, None)
    lines = [f"rbufen VDD BUF_EN {SOURCE_OHM}"]
    lines += [f"xloadb{'' if index == 0 else index} VREFB 0 sky130_fd_pr__cap_mim_m3_1 w={LOAD_SIDE} l={LOAD_SIDE}"
              for index in range(units)]
    if ohms is not None:
        lines.append(f"rloadb VREFB 0 {ohms:g}")
    return lines + [f"rtester VREFB 0 {OPEN_OHM:g}"]


# ---------------------------------------------------------------------------
# VREFB load of a bench
# ---------------------------------------------------------------------------

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
LOAD_UNIT_F = 2e-12        # one cap_mim_m3_1 of LOAD_SIDE
OPEN_LOAD_OHM = 1e12       # at or above this a load resistor draws no current worth simulating


def spice_number(text):
    """A SPICE value such as 20p, 9k or 1e12, as a float."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*",
                         str(text), re.IGNORECASE)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES[match[2].lower()] if match[2] else float(match[1])


def vrefb_load(cload=None, rload=None):
    """(units of 2 pF, ohms or None) for a VREFB load given as bench parameters.

    The capacitance must be a whole number of the 2 pF gate-load units, from
    2 to 20 pF as the datasheet rates the pin. A resistance at or above
    OPEN_LOAD_OHM means no DC load.
    """
    farads = LOAD_UNIT_F if cload is None else spice_number(cload)
    units = round(farads / LOAD_UNIT_F)
    if not 1 <= units <= 10 or abs(farads - units * LOAD_UNIT_F) > 1e-3 * LOAD_UNIT_F:
        raise ValueError(f"VREFB load of {cload} is not 1 to 10 units of 2 pF")
    if rload is None:
        return units, None
    ohms = spice_number(rload)
    if ohms <= 0:
        raise ValueError(f"VREFB load resistance {rload} is not positive")
    return units, (None if ohms >= OPEN_LOAD_OHM else ohms)


def nodesets():
    """Starting guesses near the operating point of tanrota_core.

    Without them the DC solution of a mismatch sample often ran away to
    1e200 V or settled on a false solution of the poly resistors.
    """
    # A and B sit a little above their typical value, with GP lower, so that
    # Newton comes in from the conducting side and not from the state in which
    # both PNPs are off. The supply-side guesses are made for the bottom of the
    # supply range, which keeps GP low at every supply. Made for 1.98 V, they
    # sent every point at 1.62 V (ff, 105 C) into gmin stepping, ten times
    # slower, because a frozen run visits every supply from one deck.
    top = 0.9 * (BASE_OHM + 64 * UNIT_OHM) / (BASE_OHM + MID_CODE * UNIT_OHM)
    low = NODESET_V
    guesses = {"gp": round(low - 0.9, 4), "x": round(low - 0.78, 4), "xamp.d1": round(low - 0.75, 4),
               "xamp.gb": round(low - 0.9, 4), "xamp.nb": 0.61, "a": 0.75, "b": 0.75,
               "e8": 0.7, "top": round(top, 4), "tap": 0.9, "d0": 0.75, "d1": 0.75, "d2": round(top, 4),
               "xstart.sns": 0.7, "xstart.zn": 0}
    # The buffer's guesses are its levels at ss and -40 C. Its typical levels
    # sent every frozen point of ss_cold into gmin stepping, and these solve
    # directly at every corner.
    guesses.update({"xbuffer.g": 0.8, "xbuffer.d1": 0.7, "xbuffer.tail": 0.39, "xbuffer.c1": 0.58,
                    "xbuffer.c2": 0.58, "xbuffer.f1": round(low - 0.25, 4), "xbuffer.f2": round(low - 0.25, 4),
                    "xbuffer.nb": 0.65, "xbuffer.nbh": 1.16, "xbuffer.nbc": 0.81, "xbuffer.n3": 0.19,
                    "xbuffer.n4": 0.19, "xbuffer.enb": 0})
    lines = [".nodeset v(vref)=0.9 v(vrefb)=0.9 "
             + " ".join(f"v(xdut.xcore.{node})={value}" for node, value in guesses.items())]
    taps = (f"v(xdut.xcore.t{k})={top * (BASE_OHM + k * UNIT_OHM) / (BASE_OHM + 64 * UNIT_OHM):.4f}"
            for k in range(64))
    lines.append(".nodeset " + " ".join(taps))
    return lines


# The frozen top level has the instances of tanrota in the same order, with the
# sequencer held in reset and its outputs left open, so a frozen run and a
# rotating run of one sample hold the same devices, and the core's nets have
# the same names (xdut.xcore.*) in both. The mismatch draws depend on every
# instance of the netlist (without the held sequencer, VREF of tt, seed 1 moved
# by 0.31 mV), so the sequencer stays wherever a frozen run is compared with a
# rotating one. Elsewhere it is left out, since it does nothing there and its
# cells cost about half the time of an operating point.
FROZEN_TOP = f""".subckt tanrota_frozen {CORE_PORTS}
xcore {CORE_PORTS} tanrota_core
xsequencer VSS VSS open0 open1 open2 openb0 openb1 openb2 VDD VSS tanrota_sequencer
.ends tanrota_frozen"""
FROZEN_CORE = f""".subckt tanrota_frozen {CORE_PORTS}
xcore {CORE_PORTS} tanrota_core
.ends tanrota_frozen"""


def frozen_core_deck(env, phase, code, netlist=None, extra=(), sequencer=False, load=None):
    """The core with its phase lines held by the bench, and the held sequencer if asked for."""
    return "\n".join([
        f"* frozen phase {phase}, code {code}",
        f".include {env['header']}",
        *extra,
        f".include {netlist or env['netlist']}",
        f".include {project_file('ip/tanrota_core.spice')}",
        FROZEN_TOP if sequencer else FROZEN_CORE,
        ".param vsupply={vdd}",
        "vdd VDD 0 {vsupply}",
        *phase_sources(phase),
        *trim_sources(code),
        f"xdut {CORE_PORTS} tanrota_frozen".replace(" VSS ", " 0 ", 1),
        load_line(),
        *buffer_lines(load),
        *nodesets(),
    ])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def _errors(log):
    return [line for line in log.splitlines()
            if (re.match(r"\s*(Error|ERROR|fatal)", line) and not NEWTON_OVERFLOW.search(line))
            or "simulation(s) aborted" in line or "Timestep too small" in line
            or "no convergence" in line.lower()]


def _prepare(env, name, text):
    folder = env["folder"]
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return path, dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def run(env, name, deck, control):
    """Run one deck in batch mode and return its log."""
    text = deck + f"\n{OPTIONS}\n.control\nset num_threads=1\n" + control + "\n.endc\n.end\n"
    path, environment = _prepare(env, name, text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=env["folder"], capture_output=True,
                          text=True, env=environment)
    log = done.stdout + done.stderr
    (env["folder"] / f"{name}.log").write_text(log)
    errors = _errors(log)
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {path}: " + "; ".join(errors[:3] or [f"exit {done.returncode}"]))
    return log


class Session:
    """One ngspice process in pipe mode, driven a few commands at a time.

    A run of a sample stays in one process, so the deck and the kit are read
    once and the sample's mismatch never changes. Sources are altered in
    place rather than through alterparam and reset, because a reset reloads
    the deck and restores the header's temperature.
    """

    def __init__(self, env, name, deck):
        self.name = name
        self.path, environment = _prepare(env, name, deck + f"\n{OPTIONS}\n.end\n")
        self.log = env["folder"] / f"{name}.log"
        self.log.write_text("")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=env["folder"],
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, env=environment)
        self.send(["set num_threads=1"])

    def send(self, commands):
        """Send control lines and return what ngspice printed for them."""
        self.count += 1
        marker = f"@@{self.name}:{self.count}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.path}: ngspice has exited") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self._append(lines)
                raise SimulationError(f"{self.path}: ngspice ended before {marker}")
            if line.strip() == marker:
                break
            lines.append(line)
        self._append(lines)
        output = "".join(lines)
        errors = _errors(output)
        if errors:
            raise SimulationError(f"ngspice failed on {self.path}: " + "; ".join(errors[:3]))
        return output

    def values(self, commands, names):
        """Send commands that end in a print of names; return their values."""
        output = self.send(list(commands) + ["print " + " ".join(names)])
        values = []
        for name in names:
            found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
            if len(found) != 1:
                raise SimulationError(f"{self.path}: {name} printed {len(found)} times")
            try:
                values.append(float(found[0]))
            except ValueError:
                raise SimulationError(f"{self.path}: {name} = {found[0]!r} is not a number") from None
        return values

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()

    def _append(self, lines):
        with self.log.open("a") as log:
            log.writelines(lines)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def frozen_levels(phase, code, supply):
    """alter lines that set phase, code and supply of a frozen deck."""
    if phase not in range(3):
        raise ValueError(f"phase {phase} outside 0..2")
    lines = [f"alter vdd dc={supply}"]
    for index in range(3):
        on = index == phase
        lines.append(f"alter vph{index} dc={supply if on else 0}")
        lines.append(f"alter vphb{index} dc={0 if on else supply}")
    for bit, value in enumerate(code_bits(code)):
        lines.append(f"alter vtrim{bit} dc={supply * value}")
    return lines


def inlined(path, depth=0):
    """Netlist text with its .include lines replaced by the files."""
    if depth > 4:
        raise SimulationError(f"{path}: includes nested too deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if match:
            lines.append(inlined(Path(path).parent / match[1], depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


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
