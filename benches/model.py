#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  block figures, error model and its agreement with the core
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tanrota import model, trim
from benchlib import ladder, measure, runs, spice

TEMPERATURES = runs._grid(-40, 105, 29)      # as the trim bench sweeps
SUPPLIES     = (1.62, 1.8, 1.98)
PNP_CURRENT  = np.logspace(-9, -4, 101)      # A, table of VEB
VEB_SWEEP    = (0.1, 1.2, 0.005)             # V
GP_SWEEP     = (0.3, 1.4, 0.005)             # V below VDD
TOP_STEP_V   = 0.05                          # for the TOP leg's slope
GM_STEP      = 0.02                          # relative current step of the replicas

# A first guess of the operating point, refined once from the model
GUESS = {"a": 0.70, "b": 0.70, "e8": 0.64, "top": 0.94, "current": 2.6e-6}

# The amplifier's pair and loads carry half its tail, which is 1.5 times a
# 3/25 replica of a leg. gm/I of each is taken from a replica at that current.
BRANCH_PER_LEG = 0.5 * 1.5 * 3 / 25


# ---------------------------------------------------------------------------
# Block deck
# ---------------------------------------------------------------------------

def block_decks(env):
    """One deck a block, so that a sweep solves its own block alone."""
    head = [f".include {env['header']}", f".include {env['netlist']}"]
    taps = " ".join(f"rt{k}" for k in range(model.TRIM_UNITS))
    return {
        "pnp": [
            "* PNP pair, emitters on one swept source", *head,
            "ve pe 0 dc 0.7",
            "vam1 pe e1 0",
            "vam8 pe e8 0",
            "xpnp e1 e8 0 tanrota_pnp",
        ],
        "string": [
            "* resistor string at its operating voltages", *head,
            f"vra ra 0 dc {GUESS['a']}",
            f"vrb rb 0 dc {GUESS['b']}",
            f"vre re 0 dc {GUESS['e8']}",
            f"vrt rtop 0 dc {GUESS['top']}",
            f"xr ra rb re rtop {taps} 0 tanrota_rstring",
        ],
        "legs": [
            "* mirror legs through the switches, phase 0", *head,
            "vddm vddm 0 dc 1.8",
            "vgp gpm 0 dc 0.9",
            f"vma ma 0 dc {GUESS['a']}",
            f"vmb mb 0 dc {GUESS['b']}",
            f"vmt mt 0 dc {GUESS['top']}",
            "vph0 ph0 0 dc 1.8",
            "vph1 ph1 0 dc 0",
            "vph2 ph2 0 dc 0",
            "vphb0 phb0 0 dc 0",
            "vphb1 phb1 0 dc 1.8",
            "vphb2 phb2 0 dc 1.8",
            "xmirror vddm gpm d0 d1 d2 tanrota_mirror",
            "xswitch d0 d1 d2 ma mb mt ph0 ph1 ph2 phb0 phb1 phb2 vddm 0 tanrota_switch",
        ],
        "amp": [
            "* amplifier and start-up, input B held at A minus the GP error", *head,
            "vdda vdda 0 dc 1.8",
            f"vinn ain 0 dc {GUESS['a']}",
            "vgpref gpref 0 dc 0.9",
            "einp aip ain agp gpref -1",
            "xamp aip ain agp ax vdda 0 tanrota_amp",
            "xstart agp ax vdda 0 tanrota_startup",
            "",
            "* replicas of the amplifier's pair and load",
            "ipair vdda pairn dc 0.3u",
            "xpair pairn pairn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58",
            "iload loadn 0 dc 0.3u",
            "xloadu loadm loadn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58",
            "xloadl loadn loadn loadm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        ],
    }


class Blocks:
    """The block benches of one corner, in one ngspice process."""

    def __init__(self, env):
        self.env = env
        self.sessions = {}
        for name, lines in block_decks(env).items():
            self.sessions[name] = spice.Session(env, f"block_{name}", "\n".join(lines))

    def close(self):
        for session in self.sessions.values():
            session.close()

    def sweep(self, block, name, source, span, probes, columns):
        path = f"{name}.txt"
        self.sessions[block].send([f"dc {source} {span[0]} {span[1] + span[2] / 2} {span[2]}",
                                   f"wrdata {path} " + " ".join(probes)])
        return measure.read_columns(self.env["folder"] / path, columns)

    def op(self, block, commands, probes):
        return self.sessions[block].values(list(commands) + ["op"], probes)

    def temperature(self, temp):
        for session in self.sessions.values():
            session.send([f"option temp={temp}"])

    # PNP pair
    def veb(self, temp):
        data = self.sweep("pnp", f"pnp_{temp:g}", "ve", VEB_SWEEP, ["i(vam1)", "i(vam8)"], ["q1", "q8"])
        tables = []
        for name in ("q1", "q8"):
            current = np.abs(np.asarray(data[name]))
            voltage = np.asarray(data["time"])
            usable = current > 0
            current, voltage = current[usable], voltage[usable]
            if np.any(np.diff(current) <= 0):
                raise spice.SimulationError(f"{name} current does not rise with VEB at {temp} C")
            if current[0] > PNP_CURRENT[0] or current[-1] < PNP_CURRENT[-1]:
                raise spice.SimulationError(f"{name} sweep misses the table at {temp} C")
            tables.append(np.interp(np.log(PNP_CURRENT), np.log(current), voltage))
        return tables

    # resistors
    def resistors(self, point):
        commands = [f"alter vra dc={point['a']}", f"alter vrb dc={point['b']}",
                    f"alter vre dc={point['e8']}", f"alter vrt dc={point['top']}"]
        probes = ["i(vra)", "i(vrb)", "i(vre)", "i(vrt)"] + [f"v(rt{k})" for k in range(model.TRIM_UNITS)]
        values = self.op("string", commands, probes)
        i_a, i_b, i_e8, i_top = (abs(value) for value in values[:4])
        r1 = (point["b"] - point["e8"]) / i_e8
        return {"r1": r1, "r2a": point["a"] / i_a,
                "r2b": point["b"] / (i_b - (point["b"] - point["e8"]) / r1),
                "r3": point["top"] / i_top,
                "taps": np.array(values[4:]) / point["top"]}

    # mirror legs
    def legs(self, supply, point):
        levels = [f"alter vddm dc={supply}", f"alter vph0 dc={supply}", f"alter vphb1 dc={supply}",
                  f"alter vphb2 dc={supply}", f"alter vma dc={point['a']}", f"alter vmb dc={point['b']}",
                  f"alter vmt dc={point['top']}"]
        self.sessions["legs"].send(levels)
        span = (supply - GP_SWEEP[1], supply - GP_SWEEP[0], GP_SWEEP[2])
        data = self.sweep("legs", f"legs_{supply:g}", "vgp", span, ["i(vma)"], ["a"])
        gate = np.asarray(data["time"])
        log_current = np.log(np.abs(np.asarray(data["a"])))
        # The leg current falls as GP rises.
        order = np.argsort(log_current)
        target = math.log(point["current"])
        if not log_current[order[0]] < target < log_current[order[-1]]:
            raise spice.SimulationError(f"leg current {point['current']:.3g} A outside the GP sweep")
        gp = float(np.interp(target, log_current[order], gate[order]))
        slope = np.gradient(log_current, gate)
        gm_over_i = abs(float(np.interp(gp, gate, slope)))

        probes = ["i(vma)", "i(vmb)", "i(vmt)"]
        i_a, i_b, i_top = (abs(v) for v in self.op("legs", [f"alter vgp dc={gp}"], probes))
        i_high = abs(self.op("legs", [f"alter vmt dc={point['top'] + TOP_STEP_V}"], ["i(vmt)"])[0])
        self.sessions["legs"].send([f"alter vmt dc={point['top']}"])
        figures = {"r_b": i_b / i_a, "r_top": i_top / i_a, "top_v": point["top"],
                   "kappa": (i_high / i_top - 1) / TOP_STEP_V}
        return figures, gp, gm_over_i

    # amplifier
    def offset(self, supply, point, gp):
        values = self.op("amp", [f"alter vdda dc={supply}", f"alter vinn dc={point['a']}", f"alter vgpref dc={gp}"],
                         ["v(aip)", "v(ain)", "v(agp)"])
        if abs(values[2] - gp) > 0.05:
            raise spice.SimulationError(f"amplifier output {values[2]:.3f} V, wanted {gp:.3f} V")
        return values[0] - values[1]

    def replica_gm(self, supply, current):
        """gm/I of the pair and of the load at the branch current."""
        figures = []
        for source, node in (("ipair", "pairn"), ("iload", "loadn")):
            low, high = (self.op("amp", [f"alter vdda dc={supply}", f"alter {source} dc={current * scale}"],
                                 [f"v({node})"])[0] for scale in (1.0, 1.0 + GM_STEP))
            figures.append(math.log(1.0 + GM_STEP) / abs(high - low))
        return figures


# ---------------------------------------------------------------------------
# Operating point of the model
# ---------------------------------------------------------------------------

def ideal_point(parameters, temp, supply):
    """Node voltages and leg current of the nominal part, from the model."""
    sample = model.no_mismatch()
    top = model.rotated_top(parameters, temp, supply, sample)[0]
    index = parameters.temp_index(temp)
    resistors = parameters.resistors[index]
    legs, offset = parameters.point(temp, supply)
    current = top / resistors["r3"] / legs["r_top"]
    # V_A from branch A: I = I_E1 + VEB1(I_E1) / R2a
    grid = parameters.pnp_current
    total = grid + parameters.veb1[index] / resistors["r2a"]
    v_a = float(np.interp(current, total, parameters.veb1[index]))
    v_b = v_a + offset
    i_e8 = float(np.interp(v_b, parameters.veb8[index] + grid * resistors["r1"], grid))
    return {"a": v_a, "b": v_b, "e8": v_b - i_e8 * resistors["r1"], "top": float(top), "current": float(current)}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def block_parameters(env, blocks, temps, supplies):
    coefficients = model.kit_coefficients()
    veb1, veb8, resistors = [], [], []
    for temp in temps:
        blocks.temperature(temp)
        table1, table8 = blocks.veb(temp)
        veb1.append(table1)
        veb8.append(table8)
        resistors.append(blocks.resistors(GUESS))

    flat = {"r_b": 1.0, "r_top": 1.0, "top_v": GUESS["top"], "kappa": 0.0}
    legs = {(model._round(t), model._round(v)): dict(flat) for t in temps for v in supplies}
    offsets = {key: 0.0 for key in legs}
    parameters = model.Parameters(env["corner"], list(temps), list(supplies), PNP_CURRENT,
                                  np.array(veb1), np.array(veb8), resistors, legs, offsets,
                                  {name: 0.0 for name in model.SIGMA_KEYS})

    # resistors again at the model's node voltages, then legs and amplifier
    gm = {}
    for index, temp in enumerate(temps):
        blocks.temperature(temp)
        parameters.resistors[index] = blocks.resistors(ideal_point(parameters, temp, model.TRIM_VDD_V))
        for supply in supplies:
            key = (model._round(temp), model._round(supply))
            for _ in range(2):
                point = ideal_point(parameters, temp, supply)
                figures, gp, leg_gm = blocks.legs(supply, point)
                parameters.legs[key] = figures
                parameters.offset_v[key] = blocks.offset(supply, point, gp)
            if abs(temp - model.TRIM_TEMP_C) < 1e-6 and abs(supply - model.TRIM_VDD_V) < 1e-6:
                branch = BRANCH_PER_LEG * point["current"]
                gm = {"leg": leg_gm, **dict(zip(("pair", "load"), blocks.replica_gm(supply, branch)))}
    if not gm:
        raise spice.SimulationError("no block figures at the trim point")
    parameters.sigma = model.sigmas(coefficients, gm["leg"], gm["pair"], gm["load"])
    return parameters


def main():
    env = spice.environment()
    temps = sorted(set(TEMPERATURES) | {env["temp"]})
    supplies = sorted(set(SUPPLIES) | {env["vdd"]})

    blocks = Blocks(env)
    try:
        parameters = block_parameters(env, blocks, temps, supplies)
    finally:
        blocks.close()
    path = env["folder"] / "model_parameters.json"
    model.write_parameters(path, parameters)
    parameters = model.read_parameters(path, env["corner"])

    # transistors: the three frozen phases of the core at code 32
    with runs.FrozenRun(env, "core") as run:
        phases = [run.point(phase, trim.MID_CODE, env["vdd"], env["temp"]) for phase in range(3)]
    transistors = sum(phases) / 3
    predicted = model.rotated_vref(parameters, env["temp"], env["vdd"], trim.MID_CODE, model.no_mismatch())[0]

    # spread and yield, from the model
    terms = model.spread_terms(parameters)
    parts = model.population(parameters)
    untrimmed = parts.untrimmed_v / trim.TARGET_V - 1

    # ripple tail, from the frozen phases of each part through the drawn ladder
    response = ladder.response(env)
    ripple = model.ripple_population(parameters, response, env["temp"], env["vdd"])

    print(f"vref_transistors_mv = {1e3 * transistors:.4f}")
    print(f"vref_model_mv = {1e3 * predicted:.4f}")
    print(f"agreement_mv = {1e3 * abs(predicted - transistors):.4f}")
    print(f"offset_model_mv = {1e3 * parameters.offset_v[(model._round(env['temp']), model._round(env['vdd']))]:.4f}")
    for name, value in terms.items():
        print(f"sigma_{name}_model_mv = {1e3 * value:.4f}")
    print(f"untrimmed_sigma_model_pct = {100 * np.std(untrimmed):.4f}")
    print(f"untrimmed_mean_model_pct = {100 * np.mean(untrimmed):.4f}")
    print(f"out_of_range_model_pct = {100 * np.mean(parts.codes < 0):.3f}")
    print(f"yield_pct = {100 * parts.yield_fraction():.2f}")
    for pin, suffix in (("vref", ""), ("vrefb", "_vrefb")):
        print(f"ripple{suffix}_p999_mv = {1e3 * np.quantile(ripple[pin], model.RIPPLE_QUANTILE):.4f}")
        print(f"ripple{suffix}_median_model_mv = {1e3 * np.median(ripple[pin]):.4f}")


if __name__ == "__main__":
    main()
