#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py  output noise estimate from the frozen phases
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import measure, noise, runs, spice

SWEEP        = "dec 10 1 1e6"
SWEEP_HZ     = (1.0, 1e6)
SWEEP_POINTS = 61
SPOT_HZ      = 10.0
BAND_HZ      = (1.0, 1e6)
CORNERS      = ("tt", "ss_cold", "ff_hot")

CORRECTED = "tanrota_res_xhigh_po_tc"
NOISY     = "tanrota_res_xhigh_po_noise"
KIT       = "sky130_fd_pr__res_xhigh_po"
LONE_SIZE = "w=0.69 l=202.9"     # a unit of the ladder's second section, 640 kOhm
LONE_BIAS = 0.9                  # V, at VREF like the ladder
TOLERANCE = 0.10                 # of 4kTR

# The amplifier's input pair (gates on A and B, bulk at ground) and the trim
# tree's output switch (on TAP) are read after the noise run, so that the
# operating point that the noise analysis solved for itself is checked, not
# only the one before it. The drawn cells are extracted, whose devices Magic
# renumbers, so each device is found by its model and its nets.
PAIR_A   = ("tanrota_amp", "sky130_fd_pr__nfet_01v8", "gate", "INN")
PAIR_B   = ("tanrota_amp", "sky130_fd_pr__nfet_01v8", "gate", "INP")
TAP_GATE = ("tanrota_trim", "sky130_fd_pr__nfet_01v8_lvt", "channel", "OUT")
INSTANCE = {"tanrota_amp": "xdut.xcore.xamp", "tanrota_trim": "xdut.xcore.xtrim"}
VREF_TAP = 1e-3                  # V, VREF against TAP at DC


def device_probe(text, cell, model, terminal, net):
    """The first device of a model in a cell whose gate, or drain or source, is net.

    Returns its name and whether net is its drain, since an extraction may
    give either end of a switch as the source.
    """
    block = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends\b", text)
    if not block:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    for line in block[1].splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != model:
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        if (gate == net) if terminal == "gate" else (net in (drain, source)):
            return f"m.{INSTANCE[cell]}.{words[0].lower()}.m{model}", drain == net
    raise spice.SimulationError(f"{cell}: no {model} with its {terminal} on {net}")


ESTIMATE = ("* Estimate: ngspice has no periodic noise analysis and its devices are silent in "
            "transient, so the noise of the rotating reference is estimated from .noise of the "
            "three frozen phases at code 32.")


# ---------------------------------------------------------------------------
# Netlist with noisy resistor bodies
# ---------------------------------------------------------------------------

def noisy_netlist(env):
    """The cells with every poly resistor on the copy whose body makes noise.

    The kit's body and its TC-corrected copy are both silent in .noise, so a
    netlist that still names either fails here.
    """
    text, count = re.subn(rf"\b{CORRECTED}\b", NOISY, spice.inlined(env["netlist"]), flags=re.IGNORECASE)
    if count == 0:
        raise spice.SimulationError(f"{env['netlist']}: no {CORRECTED} to make noisy")
    silent = [line for line in text.splitlines()
              if re.search(rf"\b{KIT}\b", line, re.IGNORECASE) and not line.lstrip().startswith("*")]
    if silent:
        raise spice.SimulationError(f"{env['netlist']}: {len(silent)} line(s) still name {KIT}, "
                                    f"whose body is silent, first: {silent[0].strip()}")
    path = env["folder"] / "cells_noise.spice"
    path.write_text(text + "\n")
    return path


# ---------------------------------------------------------------------------
# Lone resistor
# ---------------------------------------------------------------------------

def lone_deck(env):
    return "\n".join([
        "* lone ladder resistor",
        f".include {env['header']}",
        f"vbias bias 0 dc {LONE_BIAS}",
        f"xlone lone bias 0 {NOISY} {LONE_SIZE}",
        "ilone 0 lone dc 0 ac 1",
    ])


def lone_ratio(env):
    """Noise of one ladder unit at 10 Hz over 4kT times its resistance there."""
    control = "\n".join([
        "unset sqrnoise",
        "ac dec 10 1 1e3",
        "wrdata lone_z.txt v(lone)",
        "noise v(lone) ilone dec 10 1 1e3",
        "setplot previous",
        "wrdata lone_noise.txt onoise_spectrum",
    ])
    log = spice.run(env, "lone", lone_deck(env), control)
    noise.sparse_solver(log)
    frequency, (impedance,) = measure.read_wrdata(env["folder"] / "lone_z.txt", ["v(lone)"],
                                                  axis="frequency", parts=2)
    # real part of the impedance, interpolated on log scales like a density
    resistance = noise.density_at(frequency, impedance[:, 0], SPOT_HZ)
    density = noise.density_at(*noise.read_spectrum(env["folder"] / "lone_noise.txt"), SPOT_HZ)
    return noise.thermal_ratio(density, resistance, env["temp"])


# ---------------------------------------------------------------------------
# Frozen phases
# ---------------------------------------------------------------------------

def phase_noise(run, phase, env, devices):
    """VREF and the output spectrum of one frozen phase, operating point checked."""
    vref = run.point(phase, spice.MID_CODE, env["vdd"], env["temp"])
    path = env["folder"] / f"noise_p{phase}.txt"

    # The point's gmin is used again, because the noise analysis solves its
    # own operating point.
    log = run.session.send([f"option gmin={run.gmin}", "unset sqrnoise", "alter vdd ac=1",
                            f"noise v(vref) vdd {SWEEP}", "setplot previous",
                            f"wrdata {path.name} onoise_spectrum"])
    noise.sparse_solver(log)
    (pair_a, _), (pair_b, _), (tap_gate, tap_is_drain) = devices
    probes = [f"@{device}[{part}]" for device, _ in devices for part in ("vgs", "vbs", "vds")]
    values = dict(zip(probes, run.session.values([f"option gmin={runs.GMIN}"], probes)))

    node_a = values[f"@{pair_a}[vgs]"] - values[f"@{pair_a}[vbs]"]
    node_b = values[f"@{pair_b}[vgs]"] - values[f"@{pair_b}[vbs]"]
    tap = -values[f"@{tap_gate}[vbs]"] + (values[f"@{tap_gate}[vds]"] if tap_is_drain else 0.0)
    if not runs.valid(tap, node_a, node_b) or abs(tap - vref) > VREF_TAP:
        raise spice.SimulationError(f"phase {phase}: the noise run solved another operating point "
                                    f"(A {node_a:.4f} V, B {node_b:.4f} V, TAP {tap:.4f} V, "
                                    f"VREF {vref:.4f} V before)")

    frequency, density = noise.read_spectrum(path)
    if (frequency.size != SWEEP_POINTS or abs(frequency[0] / SWEEP_HZ[0] - 1) > 1e-6
            or abs(frequency[-1] / SWEEP_HZ[1] - 1) > 1e-6):
        raise spice.SimulationError(f"{path}: {frequency.size} points from {frequency[0]:g} to "
                                    f"{frequency[-1]:g} Hz, not the sweep {SWEEP}")
    return vref, frequency, density


def main():
    env = spice.environment()
    print(ESTIMATE)

    ratio = lone_ratio(env)
    print(f"resistor_noise_ratio = {ratio:.4f}")
    if abs(ratio - 1.0) > TOLERANCE:
        raise spice.SimulationError(f"a lone {NOISY} ({LONE_SIZE}) gives {ratio:.4f} of 4kTR "
                                    f"at {SPOT_HZ:g} Hz, so its body noise is not modelled")

    netlist = noisy_netlist(env)
    text = netlist.read_text()
    devices = [device_probe(text, *found) for found in (PAIR_A, PAIR_B, TAP_GATE)]
    spot, band = [], []
    with runs.FrozenRun(env, "noise", netlist) as run:
        for phase in range(3):
            vref, frequency, density = phase_noise(run, phase, env, devices)
            spot.append(1e6 * noise.density_at(frequency, density, SPOT_HZ))
            band.append(1e6 * noise.rms_over(frequency, density, *BAND_HZ))
            print(f"vref_p{phase}_v = {vref:.5f}")
            print(f"vn_10hz_uv_p{phase} = {spot[phase]:.4f}")

    worst, value = noise.worst_phase(spot)
    print(f"* worst phase at 10 Hz: {worst}")
    print(f"vn_10hz_uv = {value:.4f}")
    print(f"vn_1hz_1mhz_est_uv = {noise.worst_phase(band)[1]:.3f}")


# ---------------------------------------------------------------------------
# Recorded spectrum
# ---------------------------------------------------------------------------

def record(folder, out):
    """Table of the largest phase density at each frequency, one column a corner."""
    columns, sweeps = {}, []
    for corner in CORNERS:
        spectra = []
        for phase in range(3):
            found = sorted(Path(folder, corner).rglob(f"noise_p{phase}.txt"))
            if len(found) != 1:
                raise noise.NoiseError(f"{folder}/{corner}: {len(found)} files noise_p{phase}.txt, one needed")
            spectra.append(noise.read_spectrum(found[0]))
        sweeps.append(spectra[0][0])
        if not all(np.array_equal(frequency, sweeps[-1]) for frequency, _ in spectra):
            raise noise.NoiseError(f"{folder}/{corner}: the phases were swept on different frequencies")
        columns[corner] = np.max([density for _, density in spectra], axis=0)
    if not all(np.array_equal(frequency, sweeps[0]) for frequency in sweeps):
        raise noise.NoiseError(f"{folder}: the corners were swept on different frequencies")

    lines = ["# noise_spectrum.txt  output noise density estimate at VREF",
             "# Written by make noise-spectrum (benches/noise.py --record) from signoff sim runs",
             "# of the noise bench at each corner. An estimate from .noise of the three frozen",
             "# phases at code 32; each column is the largest of the three phases, in nV/rtHz.",
             "#",
             "# " + f"{'frequency_hz':>12}" + "".join(f"{corner:>12}" for corner in CORNERS)]
    for index, frequency in enumerate(sweeps[0]):
        lines.append("  " + f"{frequency:12.4g}"
                     + "".join(f"{1e9 * columns[corner][index]:12.1f}" for corner in CORNERS))
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="output noise estimate of the frozen phases")
    parser.add_argument("--record", nargs=2, metavar=("RUNS", "TABLE"),
                        help="write TABLE from the noise runs under RUNS/CORNER")
    arguments = parser.parse_args()
    try:
        if arguments.record:
            record(*arguments.record)
        else:
            main()
    except (spice.SimulationError, measure.MeasureError) as err:
        sys.exit(f"noise: {err}")
