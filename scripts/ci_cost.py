#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ci_cost.py  CPU time of the sign-off benches against the CI total
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

CPU_FILE = "cpu_seconds.txt"
DECK     = "run.sp"        # a plain deck's run, which signoff runs itself
REST     = "rest of CI (decks, DRC, LVS, extraction, build and tests"


def run_seconds(folder):
    """CPU seconds recorded in one run folder, or None without a readable record."""
    path = Path(folder) / CPU_FILE
    try:
        seconds = float(path.read_text().strip())
    except (OSError, ValueError):
        return None
    if not math.isfinite(seconds) or seconds < 0:
        return None
    return seconds


def is_deck(folder):
    """A run of a plain deck: signoff runs ngspice on it, and no command records its time."""
    return (Path(folder) / DECK).is_file() and not (Path(folder) / CPU_FILE).exists()


def bench_costs(spec):
    """{bench: (runs, runs with a record, CPU seconds of those)} under spec/<bench>/<run>/.

    The runs of plain decks are left out, since their time is in the rest.
    """
    costs = {}
    spec = Path(spec)
    if not spec.is_dir():
        return costs
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir() and not is_deck(path))
        if not runs:
            continue
        found = [seconds for seconds in map(run_seconds, runs) if seconds is not None]
        costs[bench.name] = (len(runs), len(found), sum(found))
    return costs


def report(spec, total_minutes):
    """Lines of the cost table, each bench beside the CI total."""
    costs = bench_costs(spec)
    width = max([len(name) for name in costs] + [len("bench")])
    lines = [f"--- CPU time by bench, from {CPU_FILE} under {spec}",
             f"{'bench':<{width}}  {'runs':>5}  {'CPU-minutes':>11}  {'share':>6}"]
    if not costs:
        lines.append(f"no run folders under {spec}")

    recorded, missing = 0.0, 0
    for name, (runs, found, seconds) in costs.items():
        recorded += seconds
        if found < runs:
            missing += runs - found
            lines.append(f"{name:<{width}}  {runs:>5}  incomplete, {runs - found} of {runs} runs "
                         f"without a readable {CPU_FILE}")
            continue
        minutes = seconds / 60
        lines.append(f"{name:<{width}}  {runs:>5}  {minutes:>11.1f}  {100 * minutes / total_minutes:>5.1f}%")

    # Runs without a record fall into the rest, and the line says how many.
    rest = total_minutes - recorded / 60
    label = REST + (f", with {missing} bench runs without a record)" if missing else ")")
    lines.append(f"{label}: {rest:.1f} CPU-minutes of {total_minutes:.1f}")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: ci_cost.py SPEC_FOLDER TOTAL_CPU_MINUTES")
    try:
        total = float(argv[1])
    except ValueError:
        sys.exit(f"ci_cost.py: total '{argv[1]}' is not a number")
    if not math.isfinite(total) or total <= 0:
        sys.exit(f"ci_cost.py: total {argv[1]} CPU-minutes must be positive")
    print("\n".join(report(Path(argv[0]), total)))


if __name__ == "__main__":
    main(sys.argv[1:])
