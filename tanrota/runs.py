# ---------------------------------------------------------------------------
# runs.py  frozen-phase and rotating runs of the reference
# ---------------------------------------------------------------------------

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
        states.append(spice.read_values(env["folder"] / f"{name}.txt"))
    return states


def mean_state(states):
    """Node voltages of the core averaged over the phases."""
    names = [name for name in states[0]
             if name == "vref" or (name.startswith("xdut.") and "#" not in name)]
    return {name: sum(state[name] for state in states) / len(states) for name in names}


def initial_conditions(state):
    """The mean state as .ic lines for tanrota, whose core is xdut.xcore."""
    lines = []
    for name, value in sorted(state.items()):
        node = name if name == "vref" else "xdut.xcore." + name[len("xdut."):]
        lines.append(f".ic v({node})={value:.6g}")
    return lines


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


# ---------------------------------------------------------------------------
# Supply and temperature sweeps
# ---------------------------------------------------------------------------

def sweep(env, code, supplies, temperatures, netlist=None, extra=(), tag=""):
    """VREF of each frozen phase at every supply and temperature.

    temperatures is (first, last, step) of a DC sweep. Returns the list of
    temperatures and {(supply, temp): [vref of phase 0, 1, 2]}. Every point is
    checked for a settled loop, because a DC solution can land on a dead state.
    """
    first, last, step = temperatures
    points, temps = {}, None
    for phase in range(3):
        name = f"sweep{tag}_p{phase}_c{code}"
        loop = []
        for index, supply in enumerate(supplies):
            loop += [f"alterparam vsupply={supply}", "reset",
                     f"dc temp {first} {last} {step}",
                     f"wrdata {name}_s{index}.txt v(vref) v(xdut.a) v(xdut.b)"]
        deck = spice.frozen_core_deck(env, phase, code, netlist, extra)
        spice.run(env, name, deck, "\n".join(loop))
        for index, supply in enumerate(supplies):
            data = measure.read_columns(env["folder"] / f"{name}_s{index}.txt", ["vref", "a", "b"])
            temps = [round(value, 6) for value in data["time"]]
            for temp, vref, node_a, node_b in zip(temps, data["vref"], data["a"], data["b"]):
                if abs(node_a - node_b) > 0.005 or not 0.2 < node_a < 1.0:
                    raise spice.SimulationError(
                        f"{name}: no valid operating point at {supply} V, {temp} C "
                        f"(A {node_a:.4f} V, B {node_b:.4f} V)")
                points.setdefault((supply, temp), []).append(float(vref))
    expected = len(supplies) * len(temps)
    if len(points) != expected or any(len(values) != 3 for values in points.values()):
        raise spice.SimulationError(f"sweep gave {len(points)} of {expected} points")
    return temps, points
