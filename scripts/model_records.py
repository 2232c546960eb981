#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_records.py  trim linearity and yield curves from the model
# ---------------------------------------------------------------------------
"""python3 scripts/model_records.py RUN LABEL

RUN holds a model bench run folder for each corner (RUN/CORNER, as
`make model-records` leaves them, or spec/model of a sign-off run). The
tables go to doc/records, each naming LABEL."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tanrota import model, trim

RECORDS = ROOT / "doc/records"
CORNERS = ("tt", "ss_cold", "ff_hot")
LIMITS  = np.round(np.arange(0.10, 1.001, 0.05), 3)    # %


def parameters_of(run, corner):
    folder = Path(run) / corner
    if not folder.is_dir():
        folder = Path(run) / "spec/model" / corner
    return model.read_parameters(folder / "model_parameters.json", corner)


def header(name, label, lines):
    return "\n".join([f"# {name}", f"# Written by scripts/model_records.py from {label}.",
                      *[f"# {line}" for line in lines]]) + "\n"


def linearity(parameters):
    """VREF of every code at 27 C and 1.8 V, with DNL and INL in steps.

    The nominal part, and the worst DNL and INL over the model's parts."""
    codes = np.arange(model.TRIM_UNITS)
    nominal = model.no_mismatch()
    vref = np.array([model.rotated_vref(parameters, model.TRIM_TEMP_C, model.TRIM_VDD_V, code, nominal)[0]
                     for code in codes])
    sample = model.draw(parameters.sigma, model.PARTS, model.SEED)
    top = model.rotated_top(parameters, model.TRIM_TEMP_C, model.TRIM_VDD_V, sample)
    parts = top[:, None] * model.tap_fractions(parameters, model.TRIM_TEMP_C, sample)

    def dnl_inl(values):
        step = (values[..., -1] - values[..., 0]) / (model.TRIM_UNITS - 1)
        dnl = np.diff(values, axis=-1) / step[..., None] - 1
        line = values[..., :1] + step[..., None] * codes
        inl = (values - line) / step[..., None]
        return dnl, inl

    dnl, inl = dnl_inl(vref)
    part_dnl, part_inl = dnl_inl(parts)
    worst_dnl = np.abs(part_dnl).max(axis=0)
    worst_inl = np.abs(part_inl).max(axis=0)
    rows = []
    for code in codes:
        rows.append((code, vref[code], dnl[code] if code < 63 else 0.0, inl[code],
                     worst_dnl[code] if code < 63 else 0.0, worst_inl[code]))
    return rows


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    run, label = argv
    RECORDS.mkdir(parents=True, exist_ok=True)

    linearity_lines, yield_lines = [], []
    for corner in CORNERS:
        parameters = parameters_of(run, corner)
        for code, vref, dnl, inl, worst_dnl, worst_inl in linearity(parameters):
            linearity_lines.append(f"{corner:>10}{code:>6}{vref:>12.6f}{dnl:>10.4f}{inl:>10.4f}"
                                   f"{worst_dnl:>12.4f}{worst_inl:>12.4f}")
        parts = model.population(parameters)
        untrimmed = 100 * (parts.untrimmed_v / trim.TARGET_V - 1)
        for limit in LIMITS:
            yield_lines.append(f"{corner:>10}{limit:>10.2f}{100 * parts.yield_fraction(limit / 100):>10.2f}"
                               f"{np.mean(untrimmed):>12.4f}{np.std(untrimmed):>12.4f}")

    (RECORDS / "model_linearity.txt").write_text(header("model_linearity.txt", label, [
        "Trim transfer from the error model at 27 C and 1.8 V: VREF of the nominal part",
        "for every code, its DNL and INL in steps (end-point line), and the largest",
        f"|DNL| and |INL| over {model.PARTS} model parts (seed {model.SEED}).", "",
        "    corner  code      vref_v       dnl       inl   worst_dnl   worst_inl"])
        + "\n".join(linearity_lines) + "\n")
    (RECORDS / "model_yield.txt").write_text(header("model_yield.txt", label, [
        f"Model yield against the trim limit: {model.PARTS} parts (seed {model.SEED}), each",
        "trimmed by tanrota.trim at 27 C and 1.8 V, then judged over -40 to 105 C and",
        "1.62 to 1.98 V. The untrimmed mean and sigma are of the rotated output at code 32.", "",
        "    corner  limit_pct yield_pct  untrim_mean untrim_sigma"])
        + "\n".join(yield_lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
