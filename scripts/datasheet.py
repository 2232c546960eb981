#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  datasheet curves: records and plots
# ---------------------------------------------------------------------------
"""python3 scripts/datasheet.py record RUN LABEL   tables in doc/records from a sign-off run
python3 scripts/datasheet.py plot                 PNGs in doc from those tables

RUN is the folder that `signoff run signoff/tanrota.toml` leaves
(build/signoff/tanrota) and LABEL names that run in every table."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from benchlib import loopgain, measure, spice
from tanrota import model, trim

RECORDS  = ROOT / "doc/records"
CORNERS  = ("tt", "ss_cold", "ff_hot")
SUPPLIES = (1.62, 1.8, 1.98)
POINTS   = 400             # per trace, after thinning
TARGET_V = 0.900


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def header(name, label, lines):
    text = [f"# {name}", f"# Written by scripts/datasheet.py record from {label}."]
    text += [f"# {line}" for line in lines]
    return "\n".join(text) + "\n"


def write_table(name, label, about, columns, rows):
    widths = [max(12, len(column) + 2) for column in columns]
    lines = [header(name, label, about), "#" + "".join(c.rjust(w) for c, w in zip(columns, widths))[1:]]
    for row in rows:
        lines.append("".join((f"{value:.6g}" if isinstance(value, float) else str(value)).rjust(w)
                             for value, w in zip(row, widths)))
    (RECORDS / name).write_text("\n".join(lines) + "\n")


def thin(time, *traces):
    """At most POINTS samples, always with the first and the last."""
    keep = np.unique(np.linspace(0, len(time) - 1, POINTS).round().astype(int))
    return [np.asarray(trace)[keep] for trace in (time, *traces)]


def values(run):
    path = run / "spec/values.csv"
    if not path.is_file():
        sys.exit(f"{path} is missing")
    return list(csv.DictReader(path.open()))


def record_vref_temp(run, label):
    rows = []
    for corner in CORNERS:
        folder = run / "spec/trim" / corner
        files = sorted(folder.glob("trim_p*_c*_s*_*.txt"))
        if not files:
            sys.exit(f"{folder}: no trim sweeps")
        points = {}
        for path in files:
            match = re.search(r"_p(\d)_c(\d+)_s(\d)_(up|down)(_fine)?\.txt$", path.name)
            if not match or match[5]:
                continue
            supply = SUPPLIES[int(match[3])]
            data = measure.read_columns(path, ["vref", "a", "b", "vrefb"])
            for temp, vref in zip(data["time"], data["vref"]):
                points.setdefault((supply, round(float(temp), 3)), {})[int(match[1])] = float(vref)
        for (supply, temp), phases in sorted(points.items()):
            if len(phases) == 3:
                rows.append((corner, supply, temp, sum(phases.values()) / 3))
    write_table("vref_temp.txt", label,
                ["VREF after trim, the mean of the three frozen phases, from the trim bench's",
                 "nominal run at each corner (schematic and extracted cells, no mismatch)."],
                ["corner", "vdd_v", "temp_c", "vref_v"], rows)


def record_errors(run, label):
    rows = {}
    for row in values(run):
        match = re.fullmatch(r"(\w+) sample (\d+)", row["where"])
        if row["row"] in ("trimmed_error", "untrimmed_error") and match:
            rows.setdefault((match[1], int(match[2])), {})[row["row"]] = float(row["value"])
    table = [(corner, sample, entry["untrimmed_error"], entry["trimmed_error"])
             for (corner, sample), entry in sorted(rows.items())
             if {"untrimmed_error", "trimmed_error"} <= set(entry)]
    if not table:
        sys.exit("no trim seeds in the run")
    write_table("errors.txt", label,
                ["Untrimmed error at 27 C, 1.8 V and code 32, and worst trimmed error over",
                 "1.62 to 1.98 V and -40 to 105 C, per mismatch seed of the trim bench, in %."],
                ["corner", "sample", "untrimmed_pct", "trimmed_pct"], table)


def record_ripple(run, label):
    worst = max((row for row in values(run) if row["row"] == "ripple" and "sample" in row["where"]),
                key=lambda row: float(row["value"]))
    corner, sample = re.fullmatch(r"(\w+) sample (\d+)", worst["where"]).groups()
    data = measure.read_columns(run / f"spec/rotate/{corner}_sample_{sample}/rotate.txt",
                                ["vref", "tap", "ph0", "ph1", "ph2", "idd", "vrefb"])
    time, vref, tap = thin(data["time"], data["vref"], data["tap"])
    write_table("ripple.txt", label,
                [f"VREF and the trim tap over the rotating run of the worst ripple seed,",
                 f"{corner} sample {sample} ({worst['value']} mV peak to peak in its window)."],
                ["time_us", "vref_v", "tap_v"],
                [(1e6 * t, float(v), float(p)) for t, v, p in zip(time, vref, tap)])


def record_ripple_model(run, label):
    """Each rotate seed's ripple beside the model's, from that seed's frozen phases.

    The model bench leaves the drawn ladder's response at each corner in its
    folder, and the rotate bench the three frozen states of every seed.
    """
    measured = {row["where"]: float(row["value"]) for row in values(run) if row["row"] == "ripple"}
    rows = []
    for corner in CORNERS:
        response = loopgain.read_ac(run / f"spec/model/{corner}/ladder.txt", ["tap", "vref", "vrefb"])
        gain = response["vref"] / response["tap"]
        folders = sorted((run / "spec/rotate").glob(f"{corner}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not folders:
            sys.exit(f"{run}: no rotate seeds at {corner}")
        for folder in folders:
            sample = int(folder.name.rsplit("_", 1)[1])
            levels = [spice.read_values(folder / f"frozen_p{phase}_c32.txt")["xdut.xcore.tap"]
                      for phase in range(3)]
            where = f"{corner} sample {sample}"
            if where not in measured:
                sys.exit(f"{run}: no ripple figure for {where}")
            predicted = 1e3 * model.staircase_ripple([levels], gain)[0]
            rows.append((corner, sample, measured[where], predicted, measured[where] / predicted))
    write_table("ripple_model.txt", label,
                ["Ripple at VREF of each rotate seed (transistors) beside the error model's",
                 "prediction from the same seed's three frozen phases through the drawn ladder's",
                 "response at the corner (model bench), in mV, and their ratio."],
                ["corner", "sample", "ripple_mv", "model_mv", "ratio"], rows)
    record_ripple_spread(run, label)


def record_ripple_spread(run, label, parts=5000):
    """The spread of the frozen phases at the tap, rotate seeds against the model's parts.

    The spread is the rms over parts of the standard deviation of a part's
    three frozen levels at code 32, which sets the staircase that ripples.
    """
    conditions = {"tt": (27.0, 1.8), "ss_cold": (-40.0, 1.62), "ff_hot": (105.0, 1.98)}
    rows = []
    for corner in CORNERS:
        spreads = []
        for folder in sorted((run / "spec/rotate").glob(f"{corner}_sample_*")):
            levels = [spice.read_values(folder / f"frozen_p{phase}_c32.txt")["xdut.xcore.tap"]
                      for phase in range(3)]
            spreads.append(np.std(levels))
        parameters = model.read_parameters(run / f"spec/model/{corner}/model_parameters.json", corner)
        levels = model.phase_levels(parameters, *conditions[corner], trim.MID_CODE,
                                    model.draw(parameters.sigma, parts))
        seeds = 1e3 * np.sqrt(np.mean(np.square(spreads)))
        predicted = 1e3 * np.sqrt(np.mean(np.square(np.std(levels, axis=1))))
        rows.append((corner, len(spreads), seeds, predicted, seeds / predicted))
    write_table("ripple_spread.txt", label,
                ["Spread of the three frozen phases at the trim tap (rms over parts of each",
                 f"part's standard deviation), rotate seeds against {parts} parts of the model, in mV."],
                ["corner", "seeds", "seeds_mv", "model_mv", "ratio"], rows)


def record_startup(run, label):
    rows = []
    for corner in CORNERS:
        data = measure.read_columns(run / f"spec/settle/{corner}/settle.txt",
                                    ["vref", "ph0", "a", "b", "zn", "vrefb"])
        time, vref = thin(data["time"], data["vref"])
        rows += [(corner, 1e6 * t, float(v)) for t, v in zip(time, vref)]
    write_table("startup.txt", label,
                ["VREF from power-up, supply ramped from 0 in 10 us, clock running, code 32,",
                 "from the settle bench's nominal run at each corner."],
                ["corner", "time_us", "vref_v"], rows)


def record_loop(run, label):
    rows = []
    for corner in CORNERS:
        folder = run / f"spec/stab/{corner}"
        names = ("driver", "load", "probe")
        frequency, loop = loopgain.probe_loop(loopgain.read_ac(folder / "stab_p0_voltage.txt", names),
                                              loopgain.read_ac(folder / "stab_p0_current.txt", names))
        rows += [(corner, float(f), float(20 * np.log10(abs(g))), float(np.degrees(np.angle(g))))
                 for f, g in zip(frequency, loop)]
    write_table("loopgain.txt", label,
                ["Loop gain of the core in frozen phase 0 at each corner's supply and",
                 "temperature, from the stab bench's double injection at GP."],
                ["corner", "frequency_hz", "gain_db", "phase_deg"], rows)


def record(run, label):
    run = Path(run)
    RECORDS.mkdir(parents=True, exist_ok=True)
    for step in (record_vref_temp, record_errors, record_ripple, record_ripple_model, record_startup,
                 record_loop):
        step(run, label)


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def read_table(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    columns = [line for line in lines if line.startswith("#")][-1][1:].split()
    rows = [line.split() for line in lines if not line.startswith("#")]
    return columns, rows


def column(rows, columns, name, kind=float):
    index = columns.index(name)
    return [kind(row[index]) for row in rows]


def plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def figure():
        fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
        axis.grid(True, alpha=0.3)
        return fig, axis

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(ROOT / "doc" / name)
        plt.close(fig)

    # VREF against temperature
    columns, rows = read_table(RECORDS / "vref_temp.txt")
    fig, axis = figure()
    for corner, colour in zip(CORNERS, ("k", "b", "r")):
        for supply, style in zip(SUPPLIES, (":", "-", "--")):
            chosen = [row for row in rows if row[0] == corner and float(row[1]) == supply]
            axis.plot(column(chosen, columns, "temp_c"), [1e3 * v for v in column(chosen, columns, "vref_v")],
                      colour + style, label=f"{corner} {supply} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.legend(fontsize=6, ncol=3)
    save(fig, "datasheet_vref_temp.png")

    # errors over the seeds
    columns, rows = read_table(RECORDS / "errors.txt")
    fig, axis = figure()
    for corner, colour in zip(CORNERS, ("k", "b", "r")):
        chosen = [row for row in rows if row[0] == corner]
        samples = column(chosen, columns, "sample", int)
        axis.plot(samples, column(chosen, columns, "untrimmed_pct"), colour + "o", mfc="none",
                  label=f"{corner} untrimmed")
        axis.plot(samples, column(chosen, columns, "trimmed_pct"), colour + "s", label=f"{corner} trimmed, worst")
    axis.axhline(1.0, color="gray", lw=0.8)
    axis.axhline(-1.0, color="gray", lw=0.8)
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("error (%)")
    axis.legend(fontsize=6, ncol=2)
    save(fig, "datasheet_errors.png")

    # ripple
    columns, rows = read_table(RECORDS / "ripple.txt")
    fig, axis = figure()
    axis.plot(column(rows, columns, "time_us"), [1e3 * v for v in column(rows, columns, "vref_v")], "b")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREF (mV)")
    save(fig, "datasheet_ripple.png")

    # start-up
    columns, rows = read_table(RECORDS / "startup.txt")
    fig, axis = figure()
    for corner, colour in zip(CORNERS, ("k", "b", "r")):
        chosen = [row for row in rows if row[0] == corner]
        axis.plot(column(chosen, columns, "time_us"), column(chosen, columns, "vref_v"), colour, label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREF (V)")
    axis.legend(fontsize=7)
    save(fig, "datasheet_startup.png")

    # loop gain
    columns, rows = read_table(RECORDS / "loopgain.txt")
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    for corner, colour in zip(CORNERS, ("k", "b", "r")):
        chosen = [row for row in rows if row[0] == corner]
        frequency = column(chosen, columns, "frequency_hz")
        gain.semilogx(frequency, column(chosen, columns, "gain_db"), colour, label=corner)
        unwrapped = np.degrees(np.unwrap(np.radians(column(chosen, columns, "phase_deg"))))
        phase.semilogx(frequency, unwrapped, colour)
    gain.axhline(0.0, color="gray", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(True, alpha=0.3)
    save(fig, "datasheet_loopgain.png")

    # noise
    columns, rows = read_table(ROOT / "doc/noise_spectrum.txt")
    fig, axis = figure()
    frequency = column(rows, columns, "frequency_hz")
    for corner, colour in zip(CORNERS, ("k", "b", "r")):
        axis.loglog(frequency, column(rows, columns, corner), colour, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise estimate (nV/rtHz)")
    axis.legend(fontsize=7)
    save(fig, "datasheet_noise.png")


def main(argv):
    if len(argv) == 3 and argv[0] == "record":
        record(argv[1], argv[2])
    elif argv == ["plot"]:
        plot()
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
