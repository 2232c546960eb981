# ---------------------------------------------------------------------------
# test_ci_cost.py  bench CPU time summed from the run folders
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def ci_cost():
    spec = importlib.util.spec_from_file_location("ci_cost", ROOT / "scripts/ci_cost.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tree(base, runs):
    """spec/<bench>/<run>/cpu_seconds.txt, where a text of None writes no file."""
    for (bench, run), text in runs.items():
        folder = base / bench / run
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "cpu_seconds.txt").write_text(text)
    return base


def line_of(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, lines
    return found[0]


def test_benches_are_summed(tmp_path):
    spec = tree(tmp_path, {("rotate", "tt"): "120.00\n", ("rotate", "tt_sample_1"): "60.00\n",
                           ("settle", "ss_cold"): "30.5\n"})
    assert ci_cost().bench_costs(spec) == {"rotate": (2, 2, 180.0), "settle": (1, 1, 30.5)}

    lines = ci_cost().report(spec, 10.0)
    assert line_of(lines, "rotate").split() == ["rotate", "2", "3.0", "30.0%"]
    assert line_of(lines, "settle").split()[2] == "0.5"
    rest = line_of(lines, "rest of CI")
    assert rest.endswith(": 6.5 CPU-minutes of 10.0") and "without a record" not in rest


@pytest.mark.parametrize("text", [None, "", "fast\n", "nan\n", "-3.0\n"])
def test_missing_or_garbled_record_is_incomplete(tmp_path, text):
    spec = tree(tmp_path, {("startup", "tt"): "90.0\n", ("startup", "tt_sample_1"): text})
    assert ci_cost().bench_costs(spec)["startup"] == (2, 1, 90.0)

    lines = ci_cost().report(spec, 5.0)
    bench = line_of(lines, "startup")
    assert "incomplete, 1 of 2 runs" in bench and "1.5" not in bench
    rest = line_of(lines, "rest of CI")
    assert "1 bench runs without a record" in rest and rest.endswith(": 3.5 CPU-minutes of 5.0")


def test_files_beside_the_benches_are_not_runs(tmp_path):
    spec = tree(tmp_path, {("stab", "tt"): "6.0\n"})
    (spec / "table.md").write_text("| Row |\n")
    (spec / "stab" / "notes.txt").write_text("not a run\n")
    assert ci_cost().bench_costs(spec) == {"stab": (1, 1, 6.0)}


def test_no_spec_folder(tmp_path):
    lines = ci_cost().report(tmp_path / "missing", 2.0)
    assert any("no run folders" in line for line in lines)
    assert line_of(lines, "rest of CI").endswith(": 2.0 CPU-minutes of 2.0")


@pytest.mark.parametrize("argv", [[], ["spec"], ["spec", "many"], ["spec", "0"], ["spec", "inf"]])
def test_bad_arguments_fail(argv):
    with pytest.raises(SystemExit) as stop:
        ci_cost().main(argv)
    assert stop.value.code not in (0, None)


def test_plain_deck_runs_are_in_the_rest(tmp_path):
    spec = tree(tmp_path, {("rotate", "tt"): "60.0\n"})
    for run in ("tt", "ss_cold"):
        folder = spec / "buffer_dc" / run
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* deck\n")
    assert ci_cost().bench_costs(spec) == {"rotate": (1, 1, 60.0)}
    rest = line_of(ci_cost().report(spec, 3.0), "rest of CI")
    assert "without a record" not in rest and rest.endswith(": 2.0 CPU-minutes of 3.0")
