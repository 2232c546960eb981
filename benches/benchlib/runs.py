# ---------------------------------------------------------------------------
# runs.py  frozen-phase and rotating runs of the reference
# ---------------------------------------------------------------------------

import math

from . import measure, spice

ROOM_C     = 27.0          # C, where every DC sweep starts
GMIN       = 1e-12         # ngspice's default
RETRIES    = ((False, GMIN), (True, GMIN), (True, 1e-13), (True, 1e-14), (True, 1e-15))
# Started from the frozen mean, the ripple at VREF lies within 0.10 mV and the
# rotating mean within 0.12 mV of their settled figures in the first whole
# cycle, which opens at the first PH0 edge after this, at 25 us (ten ff_hot
# seeds). The run stops a microsecond after the closing PH0 edge, half a clock
# period plus TAIL_S after RUN_IN_S and the window.
RUN_IN_S   = 20e-6
CYCLE_S    = 3 / spice.CLOCK_HZ
TAIL_S     = 0.5 / spice.CLOCK_HZ + 1e-6
RESET_S    = 1e-6          # RST_N low at the start, phase 0 held
# Largest time step of a rotating run. With 0.5 us, ff_hot seed 2 of a CI run
# turned its set flip-flop over on a falling clock edge in every cycle, a wrong
# integration of the cell that 0.1 us and 20 ns steps of the same deck did not
# repeat. The edges set the CPU time, so 0.1 us costs no more.
STEP_S     = 0.1e-6
BUFFER_V   = 0.05          # VREFB from VREF, a buffer that follows
PROBE_LINE = "iprobe VREF 0 dc 0"  # a current drawn out of VREF, for its output resistance


# ---------------------------------------------------------------------------
# Frozen phases
# ---------------------------------------------------------------------------

class FrozenRun:
    """Frozen-phase operating points of one sample, in one ngspice process."""

    PROBES = ("v(vref)", "v(xdut.xcore.a)", "v(xdut.xcore.b)", "v(vrefb)")

    def __init__(self, env, name, netlist=None, extra=(), deck=None, sequencer=False, load=None):
        self.env = env
        self.name = name
        if deck is None:
            deck = spice.frozen_core_deck(env, 0, spice.MID_CODE, netlist, extra, sequencer, load)
        self.session = spice.Session(env, name, deck)
        self.gmin = GMIN
        self.buffered = None
        self.last = {}
        self.tester_ohm = None
        self.probe_a = None

    def __enter__(self):
        return self

    def __exit__(self, kind, *rest):
        if kind is None:
            self.session.close()
        else:
            self.session.__exit__(kind, *rest)

    def setting(self, phase, code, supply, temp):
        # The temperature is set last and on every point, so that no earlier
        # command can leave the point at the header's temperature.
        channel = [] if self.tester_ohm is None else [f"alter rtester resistance={self.tester_ohm:g}"]
        probe = [] if self.probe_a is None else [f"alter iprobe dc={self.probe_a:g}"]
        return spice.frozen_levels(phase, code, supply) + channel + probe + [f"option temp={temp}"]

    def tester(self, ohm):
        """Connect the tester channel to VREFB, or open it with OPEN_OHM.

        The value is applied again with every point, because a reset reloads
        the deck's own value.
        """
        self.tester_ohm = ohm

    def probe(self, amps):
        """Draw a current out of VREF through the deck's iprobe, which a bench adds with PROBE_LINE."""
        self.probe_a = amps

    def point(self, phase, code, supply, temp):
        """VREF of one operating point, checked; VREFB is left in self.last.

        Where the solution lands on a false state of the poly resistors, it is
        solved again after a reset, then with a smaller gmin, which leads
        Newton another way. gmin of 1e-13 to 1e-15 moves VREF by under
        0.002 mV against the default 1e-12. The gmin that served is kept in
        self.gmin for the sweep that follows.
        """
        found = None
        for fresh, gmin in RETRIES:
            commands = (["reset"] if fresh else []) + [f"option gmin={gmin}"]
            commands += self.setting(phase, code, supply, temp) + ["op", f"option gmin={GMIN}"]
            try:
                found = self.session.values(commands, self.PROBES)
            except spice.SimulationError:
                continue
            if valid(*found[:3]) and buffered(found[0], found[3]):
                self.gmin = gmin
                self.last = {"vref": found[0], "vrefb": found[3]}
                return found[0]
        detail = "no solution" if found is None else (f"A {found[1]:.4f} V, B {found[2]:.4f} V, "
                                                      f"VREF {found[0]:.4f} V, VREFB {found[3]:.4f} V")
        raise spice.SimulationError(f"{self.name}: no valid operating point at phase {phase}, "
                                    f"code {code}, {supply} V, {temp} C ({detail})")

    def state(self, phase, code, supply, temp):
        """Every node voltage of one operating point, solved and checked as in point."""
        self.point(phase, code, supply, temp)
        path = self.env["folder"] / f"{self.name}_p{phase}_c{code}.txt"
        self.session.send([f"print all > {path.name}"])
        return spice.read_values(path)

    def codes(self, codes, supply, temp):
        """{code: [VREF of phase 0, 1, 2]}, and the same for VREFB left in self.buffered."""
        points, self.buffered = {}, {}
        for code in codes:
            for phase in range(3):
                points.setdefault(code, []).append(self.point(phase, code, supply, temp))
                self.buffered.setdefault(code, []).append(self.last["vrefb"])
        return points

    def sweep(self, code, supplies, temperatures):
        """VREF of each frozen phase at every supply and temperature.

        temperatures is (first, last, step): points from 27 C up to last and
        down to first, evenly spaced on each side and at most step apart.
        Returns the list of temperatures and {(supply, temp): [VREF of phase
        0, 1, 2]}, and leaves the same for VREFB in self.buffered. Every point
        is checked for a settled loop and buffer, because a DC
        solution can land on a false state of the poly resistors. A phase with
        such a point is swept again in steps five times finer, and fails if a
        point is still false.
        """
        first, last, step = temperatures
        wanted = _grid(first, last, step)
        points, self.buffered = {}, {}
        for phase in range(3):
            for attempt, fine in enumerate((step, step / 5)):
                found, bad = self._sweep_phase(phase, code, supplies, (first, last, fine),
                                               "_fine" if attempt else "")
                if not bad:
                    break
            if bad:
                raise spice.SimulationError(f"{self.name}: no valid operating point at {bad[0]}")
            for supply in supplies:
                for temp in wanted:
                    match = [key for key in found if key[0] == supply and abs(key[1] - temp) < 1e-3]
                    if not match:
                        raise spice.SimulationError(f"{self.name}: no point at {supply} V, {temp} C")
                    points.setdefault((supply, temp), []).append(found[match[0]][0])
                    self.buffered.setdefault((supply, temp), []).append(found[match[0]][1])
        return wanted, points

    def _sweep_phase(self, phase, code, supplies, temperatures, tag):
        """One phase: DC sweeps from 27 C up, then down.

        Each sweep starts from a checked operating point at 27 C, where the
        loop starts reliably, and follows the running state from there. Solved
        cold or hot from scratch, or from the state of another phase or
        supply, the DC solution can settle where both PNPs are off, or on a
        false state of the poly resistors.
        """
        first, last, step = temperatures
        found, bad = {}, []
        for index, supply in enumerate(supplies):
            stem = f"{self.name}_p{phase}_c{code}_s{index}{tag}"
            self.point(phase, code, supply, ROOM_C)
            commands, parts = [f"option gmin={self.gmin}"], []
            for part, end in (("up", last), ("down", first)):
                count = _steps(end, step)
                if count == 0 and part == "down" and parts:
                    continue
                delta = (end - ROOM_C) / count if count else 1.0
                commands += [f"dc temp {ROOM_C} {end + delta / 1000:.6g} {delta:.6g}",
                             f"wrdata {stem}_{part}.txt " + " ".join(self.PROBES)]
                parts.append(part)
            self.session.send(commands + [f"option gmin={GMIN}"])
            for part in parts:
                data = measure.read_columns(self.env["folder"] / f"{stem}_{part}.txt",
                                            ["vref", "a", "b", "vrefb"])
                for temp, vref, node_a, node_b, vrefb in zip(data["time"], data["vref"], data["a"],
                                                             data["b"], data["vrefb"]):
                    temp = round(float(temp), 6)
                    if not first - 1e-3 <= temp <= last + 1e-3:
                        continue
                    if not (valid(vref, node_a, node_b) and buffered(vref, vrefb)):
                        bad.append(f"phase {phase}, {supply} V, {temp} C (A {node_a:.4f} V, "
                                   f"B {node_b:.4f} V, VREF {vref:.4f} V, VREFB {vrefb:.4f} V)")
                    found[(supply, temp)] = (float(vref), float(vrefb))
        return found, bad


def frozen_states(env, code, netlist=None, extra=(), tag="", sequencer=False, load=None):
    """Operating point of tanrota_core in each of the three phases.

    With sequencer, the devices are those of a rotating run of the same sample.
    load is VREFB's, as spice.buffer_lines takes it.
    """
    with FrozenRun(env, f"frozen{tag}", netlist, extra, sequencer=sequencer, load=load) as run:
        return [run.state(phase, code, env["vdd"], env["temp"]) for phase in range(3)]


def mean_state(states):
    """Node voltages of the core averaged over the phases."""
    names = [name for name in states[0]
             if name == "vref" or (name.startswith("xdut.xcore.") and "#" not in name)]
    return {name: sum(state[name] for state in states) / len(states) for name in names}


def initial_conditions(state):
    """The mean state as .ic lines for tanrota, whose core is xdut.xcore too."""
    return [f".ic v({name})={value:.6g}" for name, value in sorted(state.items())]


# ---------------------------------------------------------------------------
# Rotating transient
# ---------------------------------------------------------------------------

def rotating_deck(env, code, state=None, supply="dc {vsupply}", reset=True, tied=False, load=None):
    """tanrota with its sequencer, clocked through the bench source impedance.

    With a state the run starts from it (.ic). With tied, RST_N and the code
    are tied to VDD or ground through the source impedance, so that they follow
    a supply ramp. load is VREFB's, as spice.buffer_lines takes it.
    """
    period = 1 / spice.CLOCK_HZ
    width = period / 2 - spice.EDGE_S
    if tied:
        controls = [f"rrst VDD RST_N {spice.SOURCE_OHM}"]
        controls += [f"rtrim{bit} {'VDD' if value else '0'} TRIM[{bit}] {spice.SOURCE_OHM}"
                     for bit, value in enumerate(spice.code_bits(code))]
    else:
        if reset:
            rst = f"vrst rstdrv 0 pwl(0 0 {RESET_S} 0 {RESET_S + spice.EDGE_S} {{vsupply}})"
        else:
            rst = "vrst rstdrv 0 dc {vsupply}"
        controls = [rst, f"rrst rstdrv RST_N {spice.SOURCE_OHM}", *spice.trim_sources(code)]
    return "\n".join([
        f"* rotating, code {code}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {spice.project_file('ip/tanrota_core.spice')}",
        f".include {spice.project_file('ip/tanrota.spice')}",
        ".param vsupply={vdd}",
        f"vdd VDD 0 {supply}",
        f"vclk clkdrv 0 pulse(0 {{vsupply}} {period / 2} {spice.EDGE_S} {spice.EDGE_S} {width} {period})",
        f"rclk clkdrv CLK {spice.SOURCE_OHM}",
        *controls,
        f"xdut {spice.TOP_PORTS} tanrota".replace(" VSS ", " 0 ", 1),
        spice.load_line(),
        *spice.buffer_lines(load),
        *(initial_conditions(state) if state is not None else []),
    ])


def valid(vref, node_a, node_b):
    """A settled loop: A and B together, in range, and VREF near its target."""
    return abs(node_a - node_b) < 0.005 and 0.2 < node_a < 1.0 and 0.6 < vref < 1.2


def buffered(vref, vrefb):
    """A working buffer: VREFB within 50 mV of VREF, far beyond its offset."""
    return abs(vrefb - vref) < BUFFER_V


def sweep(env, code, supplies, temperatures, netlist=None, extra=(), tag=""):
    """FrozenRun.sweep in a run of its own."""
    with FrozenRun(env, f"sweep{tag}", netlist, extra) as run:
        return run.sweep(code, supplies, temperatures)


def _steps(end, step):
    return int(math.ceil(abs(end - ROOM_C) / step - 1e-9)) if step else 0


def _grid(first, last, step):
    """Temperatures of a sweep: 27 C, then even steps up and down from it."""
    if not first <= ROOM_C <= last:
        raise ValueError(f"sweep {first} to {last} C does not hold {ROOM_C} C")
    temps = []
    for end in (first, last):
        count = _steps(end, step)
        temps += [round(ROOM_C + (end - ROOM_C) * index / count, 6) for index in range(1, count + 1)]
    return sorted(set(temps + [ROOM_C]))
