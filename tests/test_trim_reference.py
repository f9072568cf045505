import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import trim_reference  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ["typ", "slow_cold"]
SAMPLES = [1, 2]

TIGHT = {"offset_mv": -3.13477, "range_mv": 29.766, "offset_share": -0.105314, "carry_step_mv": 0.72266}


def write_run(runs, bench, corner, sample, figures, extra=""):
    log = trim_reference.run_log(runs, bench, corner, sample)
    log.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    log.write_text("Initial Transient Solution\nlow_side            =  4.000386e-01\n" + extra + "\n".join(lines) + "\n")


def write_all(runs, bench, figures):
    for corner in CORNERS:
        for sample in SAMPLES:
            write_run(runs, bench, corner, sample, figures)


def failures(runs):
    return [failure for row in trim_reference.compare(runs, CORNERS, SAMPLES) for failure in row["failures"]]


def test_equal_figures_pass(tmp_path):
    write_all(tmp_path, "trim_tight", TIGHT)
    write_all(tmp_path, "trim", TIGHT)
    assert failures(tmp_path) == []
    assert trim_reference.main([str(tmp_path), "--corners", "typ,slow_cold"]) == 0


def test_differences_within_bounds_pass(tmp_path):
    write_all(tmp_path, "trim_tight", TIGHT)
    moved = {"offset_mv": TIGHT["offset_mv"] + 0.049, "range_mv": TIGHT["range_mv"] - 0.049,
             "offset_share": TIGHT["offset_share"] + 0.0049, "carry_step_mv": TIGHT["carry_step_mv"] + 0.039}
    write_all(tmp_path, "trim", moved)
    assert failures(tmp_path) == []


@pytest.mark.parametrize("corner, sample, name, change", [
    ("slow_cold", 2, "carry_step_mv", 0.06),
    ("typ", 1, "offset_share", -0.006),
])
def test_figure_beyond_bound_fails(tmp_path, corner, sample, name, change):
    write_all(tmp_path, "trim_tight", TIGHT)
    write_all(tmp_path, "trim", TIGHT)
    write_run(tmp_path, "trim", corner, sample, dict(TIGHT, **{name: TIGHT[name] + change}))
    found = failures(tmp_path)
    assert len(found) == 1 and name in found[0]
    assert trim_reference.main([str(tmp_path), "--corners", "typ,slow_cold"]) == 1


def test_run_without_figures_fails(tmp_path):
    """A trip point at the edge of its window prints a message in place of the figures."""
    write_all(tmp_path, "trim_tight", TIGHT)
    write_all(tmp_path, "trim", TIGHT)
    log = trim_reference.run_log(tmp_path, "trim", "typ", 2)
    log.write_text((CASES / "trim_window_edge.log").read_text())
    found = failures(tmp_path)
    assert len(found) == 1 and "no figure offset_mv" in found[0]
    assert trim_reference.main([str(tmp_path), "--corners", "typ,slow_cold"]) == 1


def test_missing_run_fails(tmp_path):
    write_all(tmp_path, "trim_tight", TIGHT)
    write_all(tmp_path, "trim", TIGHT)
    trim_reference.run_log(tmp_path, "trim_tight", "slow_cold", 1).unlink()
    found = failures(tmp_path)
    assert len(found) == 1 and "no run" in found[0]


def test_missing_bench_fails_every_run(tmp_path):
    write_all(tmp_path, "trim_tight", TIGHT)
    assert len(failures(tmp_path)) == len(CORNERS) * len(SAMPLES)
    assert trim_reference.main([str(tmp_path), "--corners", "typ,slow_cold"]) == 1


def test_unreadable_number_fails(tmp_path):
    write_all(tmp_path, "trim_tight", TIGHT)
    write_all(tmp_path, "trim", TIGHT)
    write_run(tmp_path, "trim", "typ", 1, dict(TIGHT, range_mv="nan"))
    found = failures(tmp_path)
    assert len(found) == 1 and "range_mv" in found[0]


def test_last_printed_value_counts(tmp_path):
    write_all(tmp_path, "trim_tight", TIGHT)
    write_all(tmp_path, "trim", TIGHT)
    write_run(tmp_path, "trim", "typ", 1, TIGHT, extra="offset_mv = 9.0\n")
    assert failures(tmp_path) == []


def test_cpu_read_from_time_output(tmp_path):
    (tmp_path / "trim").mkdir()
    (tmp_path / "trim" / "typ.time").write_text(
        "\tCommand being timed: \"signoff sim\"\n\tUser time (seconds): 60.25\n\tSystem time (seconds): 0.50\n")
    assert trim_reference.cpu_seconds(tmp_path, "trim", "typ") == 60.75
    assert trim_reference.cpu_seconds(tmp_path, "trim", "slow_cold") is None
