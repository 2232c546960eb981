# ---------------------------------------------------------------------------
# runs.py  frozen-phase and rotating runs of the reference
# ---------------------------------------------------------------------------

import re

from . import measure, spice

RUN_IN_S   = 60e-6         # after the first clock edge, before the window
CYCLE_S    = 3 / spice.CLOCK_HZ
RESET_S    = 1e-6          # RST_N low at the start, phase 0 held


# ---------------------------------------------------------------------------
# Frozen phases
# ---------------------------------------------------------------------------

def frozen_states(env, code, netlist=None, extra=(), tag=""):
    """Operating point of tanrota_core in each of the three phases."""
    states = []
    for phase in range(3):
        name = f"frozen{tag}_p{phase}_c{code}"
        deck = spice.frozen_core_deck(env, phase, code, netlist, extra)
        spice.run(env, name, deck, f"op\nprint all > {name}.txt")
        state = spice.read_values(env["folder"] / f"{name}.txt")
        nodes = [state.get(key) for key in ("vref", "xdut.xcore.a", "xdut.xcore.b")]
        if None in nodes or not valid(*nodes):
            raise spice.SimulationError(f"{name}: no valid operating point ({nodes})")
        states.append(state)
    return states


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

def rotating_deck(env, code, state, supply="dc {vsupply}", reset=True):
    """tanrota with its sequencer, clocked through the bench source impedance."""
    period = 1 / spice.CLOCK_HZ
    width = period / 2 - spice.EDGE_S
    if reset:
        rst = f"vrst rstdrv 0 pwl(0 0 {RESET_S} 0 {RESET_S + spice.EDGE_S} {{vsupply}})"
    else:
        rst = "vrst rstdrv 0 dc {vsupply}"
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
        rst,
        f"rrst rstdrv RST_N {spice.SOURCE_OHM}",
        *spice.trim_sources(code),
        f"xdut {spice.TOP_PORTS} tanrota".replace(" VSS ", " 0 ", 1),
        spice.load_line(),
        *initial_conditions(state),
    ])


def valid(vref, node_a, node_b):
    """A settled loop: A and B together, in range, and VREF near its target."""
    return abs(node_a - node_b) < 0.005 and 0.2 < node_a < 1.0 and 0.6 < vref < 1.2


def codes_at(env, codes, supply, temp, tag=""):
    """VREF of each frozen phase at several codes, one run a phase.

    Returns {code: [vref of phase 0, 1, 2]}, each point checked as in sweep.
    """
    loop = [f"alterparam vsupply={supply}", f"option temp={temp}"]
    for code in codes:
        loop += spice.code_change(code) + ["reset", "op", f"echo point {code}",
                                           "print v(vref) v(xdut.xcore.a) v(xdut.xcore.b)"]
    values = {}
    for phase in range(3):
        name = f"codes{tag}_p{phase}"
        deck = spice.frozen_core_deck(env, phase, codes[0])
        log = spice.run(env, name, deck, "\n".join(loop))
        found = _points(log)
        if [code for code, *_ in found] != list(codes):
            raise spice.SimulationError(f"{name}: {len(found)} of {len(codes)} operating points in the log")
        for code, vref, node_a, node_b in found:
            if not valid(vref, node_a, node_b):
                raise spice.SimulationError(f"{name}: no valid operating point at code {code} "
                                            f"(A {node_a:.4f} V, B {node_b:.4f} V)")
            values.setdefault(code, []).append(vref)
    return values


def _points(log):
    pattern = (r"point (\d+)\s*\n\s*v\(vref\) = (\S+)\s*\n\s*v\(xdut\.xcore\.a\) = (\S+)"
               r"\s*\n\s*v\(xdut\.xcore\.b\) = (\S+)")
    return [(int(code), float(vref), float(node_a), float(node_b))
            for code, vref, node_a, node_b in re.findall(pattern, log)]


# ---------------------------------------------------------------------------
# Supply and temperature sweeps
# ---------------------------------------------------------------------------

def sweep(env, code, supplies, temperatures, netlist=None, extra=(), tag=""):
    """VREF of each frozen phase at every supply and temperature.

    temperatures is (first, last, step) of a DC sweep. Returns the list of
    temperatures and {(supply, temp): [vref of phase 0, 1, 2]}. Every point is
    checked for a settled loop, because a DC solution can land on a false
    state of the poly resistors. A phase with such a point is swept again in
    steps five times finer, and fails if a point is still false.
    """
    first, last, step = temperatures
    wanted = _grid(first, last, step)
    points = {}
    for phase in range(3):
        for attempt, fine in enumerate((step, step / 5)):
            name = f"sweep{tag}_p{phase}_c{code}" + ("_fine" if attempt else "")
            found, bad = _sweep_phase(env, name, phase, code, supplies, (first, last, fine),
                                      netlist, extra)
            if not bad:
                break
        if bad:
            raise spice.SimulationError(f"{name}: no valid operating point at {bad[0]}")
        for supply in supplies:
            for temp in wanted:
                if (supply, temp) not in found:
                    raise spice.SimulationError(f"{name}: no point at {supply} V, {temp} C")
                points.setdefault((supply, temp), []).append(found[(supply, temp)])
    return wanted, points


def _grid(first, last, step):
    count = int(round((last - first) / step)) if step else 0
    return [round(first + index * step, 6) for index in range(count + 1)]


def _sweep_phase(env, name, phase, code, supplies, temperatures, netlist, extra):
    """One run of a phase: from the grid point nearest 27 C up, then down.

    Starting each supply at room temperature keeps the continuation on the
    running state. Started cold, the DC solution can settle where both PNPs
    are off and A equals B through R2 alone.
    """
    first, last, step = temperatures
    grid = _grid(first, last, step)
    start = min(grid, key=lambda temp: abs(temp - 27))
    slack = step / 1000
    loop = []
    for index, supply in enumerate(supplies):
        loop += [f"alterparam vsupply={supply}", "reset"]
        if start < last:
            loop += [f"dc temp {start} {last + slack} {step}",
                     f"wrdata {name}_s{index}_up.txt v(vref) v(xdut.xcore.a) v(xdut.xcore.b)"]
        loop += [f"dc temp {start} {first - slack} {-step}",
                 f"wrdata {name}_s{index}_down.txt v(vref) v(xdut.xcore.a) v(xdut.xcore.b)"]
    deck = spice.frozen_core_deck(env, phase, code, netlist, extra)
    spice.run(env, name, deck, "\n".join(loop))
    found, bad = {}, []
    for index, supply in enumerate(supplies):
        for part in ("up", "down") if start < last else ("down",):
            path = env["folder"] / f"{name}_s{index}_{part}.txt"
            data = measure.read_columns(path, ["vref", "a", "b"])
            for temp, vref, node_a, node_b in zip(data["time"], data["vref"], data["a"], data["b"]):
                temp = round(float(temp), 6)
                if not valid(vref, node_a, node_b):
                    bad.append(f"{supply} V, {temp} C (A {node_a:.4f} V, B {node_b:.4f} V, "
                               f"VREF {vref:.4f} V)")
                found[(supply, temp)] = float(vref)
    return found, bad
