#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py  power-up of the core in each frozen phase
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import measure, runs, spice

RAMP_S        = float(os.environ.get("STARTUP_RAMP_S", "10e-6"))
STEP_S        = 1e-6
MAX_STEP_S    = 2e-6
TARGET_V      = 0.900
LADDER_V      = 0.005       # VREF against TAP at the end, ladder settled
MIN_CURRENT_A = 4e-6        # supply current of a core that runs
RELEASED_V    = 0.3         # start-up pull-down gate, off below this
STARTED_V     = 0.005       # A against B, loop settled
FALSE_A       = 1e-3        # supply current of a false solution
FALSE_V       = -0.1        # node voltage of a false solution
FINER         = 4           # step reduction of a repeated phase
TIMESTEP_ABORT = "Timestep too small"

# The core settles within about 120 us of the start of the ramp at ss_cold,
# and the ladder then has a tail of about 55 us there (36 us at tt). Over
# every seed and phase of a clean-clone run, 300 us from the start of the
# ramp left at most 0.78 mV between VREF and TAP and 0.82 mV of drift to
# 400 us. The run fails if VREF is still more than LADDER_V from TAP.
SETTLE_S      = 290e-6
# A run stops as soon as its figure is decided: the pull-down released, the
# loop settled (A and B within STARTED_V, A above 0.2 V) and VREF within
# DECIDED_V of TAP, so the ladder has settled too and VREF is within
# DECIDED_V of the level that it is approaching. A run in which that never
# happens goes on to the whole window and is judged there.
DECIDED_V     = 0.002
RUNNING_V     = 0.2
NODES = {"vref": "v(vref)", "tap": "v(xdut.xcore.tap)", "a": "v(xdut.xcore.a)",
         "b": "v(xdut.xcore.b)", "zn": "v(xdut.xcore.xstart.zn)", "idd": "i(vdd)"}
# Bench instruments for the stop condition: the two distances as nodes of
# their own, which ngspice's stop can compare. They load nothing.
MONITORS = ["bstartab startab 0 v=abs(v(xdut.xcore.a)-v(xdut.xcore.b))",
            "bstartlad startlad 0 v=abs(v(vref)-v(xdut.xcore.tap))"]
DECIDED = (f"stop when v(startab) < {STARTED_V:g} when v(startlad) < {DECIDED_V:g} "
           f"when {NODES['zn']} < {RELEASED_V:g} when {NODES['a']} > {RUNNING_V:g}")

# The supply, the phase lines and the code lines ramp together from 0, as the
# outputs of logic on the same supply would.
DRIVEN = re.compile(r"(?m)^(v(?:dd|ph\d|phb\d|trim\d)\s+\S+\s+0)\s+\{([^}\n]*)\}\s*$")
DRIVEN_COUNT = 13


def deck(env, phase=0):
    # ngspice takes a .nodeset as the initial value of its node in a uic run,
    # so the frozen deck's guesses would start the core half running.
    text = spice.frozen_core_deck(env, phase, spice.MID_CODE)
    text, count = re.subn(r"(?m)^\.nodeset\b.*\n?", "", text)
    if count == 0:
        raise spice.SimulationError("no node guesses found in the frozen deck")
    text, count = DRIVEN.subn(lambda match: f"{match[1]} pwl(0 0 {RAMP_S:g} {{{match[2]}}})", text)
    if count != DRIVEN_COUNT:
        raise spice.SimulationError(f"{count} driven sources in the frozen deck, {DRIVEN_COUNT} expected")
    return "\n".join([text, *MONITORS])


def control(phase, stop, max_step=MAX_STEP_S):
    """One phase's run; its deck already holds that phase."""
    return "\n".join(["save " + " ".join(NODES.values()) + " v(startab) v(startlad)",
                      DECIDED,
                      f"tran {STEP_S:g} {stop:g} 0 {max_step:g} uic",
                      f"wrdata startup_p{phase}.txt " + " ".join(NODES.values())])


def false_solution(path):
    """A jump of the poly resistors to a false solution, seen as amps or negative volts.

    ngspice can land there within one time step while the start-up fires,
    and stays there without an error.
    """
    data = measure.read_columns(path, NODES)
    lowest = min(float(data[name].min()) for name in ("vref", "tap", "a", "b"))
    return float(abs(data["idd"]).max()) > FALSE_A or lowest < FALSE_V


def final_state(path):
    data = measure.read_columns(path, NODES)
    end = {name: float(values[-1]) for name, values in data.items() if name != "time"}

    # last times that the pull-down acted and that the loop was off balance
    time = data["time"]
    for name, outside in (("release_s", data["zn"] > RELEASED_V),
                          ("started_s", abs(data["a"] - data["b"]) > STARTED_V)):
        end[name] = float(time[min(outside.nonzero()[0][-1] + 1, time.size - 1)]) if outside.any() else 0.0
    end["current_a"] = -end["idd"]
    end["end_s"] = float(data["time"][-1])
    return end


def check(phase, state, stop):
    # A run that ends early must end where the figure is decided.
    if state["end_s"] < stop * (1 - 1e-6) and not (abs(state["a"] - state["b"]) < STARTED_V
                                                   and abs(state["vref"] - state["tap"]) < DECIDED_V
                                                   and state["zn"] < RELEASED_V and state["a"] > RUNNING_V):
        raise spice.SimulationError(f"phase {phase}: the run ends at {1e6 * state['end_s']:.1f} us, "
                                    f"before its figure is decided")
    if state["zn"] > RELEASED_V:
        raise spice.SimulationError(f"phase {phase}: the start-up pull-down is still on at the end "
                                    f"(ZN {state['zn']:.3f} V), so the core did not start")
    if state["current_a"] < MIN_CURRENT_A or not runs.valid(state["vref"], state["a"], state["b"]):
        raise spice.SimulationError(
            f"phase {phase}: the core did not start (supply {1e6 * state['current_a']:.2f} uA, "
            f"A {state['a']:.4f} V, B {state['b']:.4f} V, VREF {state['vref']:.4f} V)")
    if abs(state["vref"] - state["tap"]) > LADDER_V:
        raise spice.SimulationError(f"phase {phase}: VREF is {1e3 * (state['vref'] - state['tap']):.1f} mV "
                                    f"from TAP at the end, so the ladder has not settled")


def main():
    env = spice.environment()
    stop = RAMP_S + SETTLE_S
    # One process a phase: in one process, a run after one that a stop
    # condition ended once came back without data (ss_cold, seed 6).
    aborted = []
    for phase in range(3):
        try:
            spice.run(env, f"startup_p{phase}", deck(env, phase), control(phase, stop))
        except spice.SimulationError as err:
            if TIMESTEP_ABORT not in str(err):
                raise
            aborted.append(phase)

    # A phase that jumped to a false solution, or whose run ngspice gave up
    # for too small a time step, is run once more alone with a finer step,
    # and fails if it does so again. The step failure was seen at ss_cold on
    # an unselected node of the drawn trim tree, held only by off switches and
    # wiring capacitance, while the start-up fired.
    retried = []
    for phase in range(3):
        if phase in aborted or false_solution(env["folder"] / f"startup_p{phase}.txt"):
            spice.run(env, f"startup_p{phase}_finer", deck(env, phase),
                      control(phase, stop, MAX_STEP_S / FINER))
            if false_solution(env["folder"] / f"startup_p{phase}.txt"):
                raise spice.SimulationError(f"phase {phase}: false solution of the poly resistors, "
                                            f"with the finer step too")
            retried.append(phase)

    states = [final_state(env["folder"] / f"startup_p{phase}.txt") for phase in range(3)]

    for phase, state in enumerate(states):
        print(f"vref_p{phase}_v = {state['vref']:.5f}")
        print(f"ab_p{phase}_mv = {1e3 * (state['a'] - state['b']):.3f}")
        print(f"a_p{phase}_v = {state['a']:.5f}")
        print(f"idd_p{phase}_ua = {1e6 * state['current_a']:.3f}")
        print(f"zn_p{phase}_v = {state['zn']:.4f}")
        print(f"release_p{phase}_us = {1e6 * state['release_s']:.2f}")
        print(f"started_p{phase}_us = {1e6 * state['started_s']:.2f}")
        print(f"ladder_p{phase}_mv = {round(1e3 * (state['vref'] - state['tap']), 3) + 0.0:.3f}")
        print(f"end_p{phase}_us = {1e6 * state['end_s']:.2f}")
    print(f"retried_phases = {len(retried)}")
    print(f"ramp_us = {1e6 * RAMP_S:g}")
    print(f"window_us = {1e6 * stop:g}")

    for phase, state in enumerate(states):
        check(phase, state, stop)
    worst = max(states, key=lambda state: abs(state["vref"] - TARGET_V))
    print(f"vref_v = {worst['vref']:.5f}")


# ---------------------------------------------------------------------------
# Slow-ramp record
# ---------------------------------------------------------------------------

REPORT_CORNERS = ("tt", "ss_cold", "ff_hot")


def corner_result(folder, corner):
    """Figures and verdict of one signoff sim run of make startup-slow."""
    log = folder / corner / "spec" / "startup" / corner / "command.log"
    status = folder / f"{corner}.status"
    figures, errors = {}, []
    if log.is_file():
        for line in log.read_text().splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match[1]] = match[2]
            elif line.startswith("startup:"):
                errors.append(line.removeprefix("startup:").strip())
    else:
        errors.append(f"no bench log ({log} missing)")
    if status.is_file() and status.read_text().strip() != "0" and not errors:
        errors.append(f"signoff sim exited with status {status.read_text().strip()}")
    return figures, errors


def report(folder, document):
    folder, document = Path(folder), Path(document)
    results = {corner: corner_result(folder, corner) for corner in REPORT_CORNERS}
    ramp = next((figures["ramp_us"] for figures, _ in results.values() if "ramp_us" in figures), None)
    if ramp is None:
        raise spice.SimulationError(f"no run in {folder} printed its ramp time")
    ramp_s = f"{float(ramp) * 1e-6:g}"

    lines = [
        "..",
        "   " + "-" * 75,
        "   startup_slow.rst  core power-up on a slow supply ramp",
        "   " + "-" * 75,
        "",
        "=================================",
        "Start-up on a slow supply ramp",
        "=================================",
        "",
        "1. Run",
        "======",
        "",
        f"The startup bench was run once at each corner, nominal devices, with a supply ramp of {ramp} us",
        "from 0 V in place of the 10 us of the startup row. Every frozen phase starts from zero with",
        "uic. The run is outside CI and was made by",
        "",
        "::",
        "",
        "   make startup-slow",
        "",
        "which runs, for each corner,",
        "",
        "::",
        "",
        f"   STARTUP_RAMP_S={ramp_s} signoff sim signoff/tanrota.toml startup --corner CORNER --samples 0",
        "",
        "2. Results",
        "==========",
        "",
        "The table gives VREF of each frozen phase at the end of the window, the last time at which",
        "the start-up pull-down acted (ZN above 0.3 V), the last time at which A and B parted by more",
        "than 5 mV, and VREF less TAP at the end (the ladder's remaining tail). Times count from the",
        "start of the ramp.",
        "",
    ]
    header = ["Corner", "VREF (V), phases 0, 1, 2", "Released (us)", "Loop settled (us)",
              "Ladder tail (mV)", "Row"]
    rows = []
    for corner, (figures, errors) in results.items():
        group = lambda prefix, unit: ", ".join(figures.get(f"{prefix}_p{phase}_{unit}", "none")
                                               for phase in range(3))
        vref = figures.get("vref_v")
        if errors:
            verdict = "bench failed"
        elif vref is None:
            verdict = "no figure"
        else:
            verdict = "met" if 0.85 <= float(vref) <= 0.95 else "missed"
        rows.append([corner, group("vref", "v"), group("release", "us"), group("started", "us"),
                     group("ladder", "mv"), verdict])
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]

    failures = [(corner, error) for corner, (_, errors) in results.items() for error in errors]
    lines += ["3. Failures", "===========", ""]
    if failures:
        lines += ["The runs below gave no figure, with the bench's message."]
        lines += [""] + [f"- {corner}: {error}" for corner, error in failures] + [""]
    else:
        lines += ["Every run gave its figure, and the core started in every phase at every corner.", ""]
    document.write_text("\n".join(lines))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--report"] and len(sys.argv) == 4:
            report(*sys.argv[2:])
        else:
            main()
    except (spice.SimulationError, measure.MeasureError) as err:
        sys.exit(f"startup: {err}")
