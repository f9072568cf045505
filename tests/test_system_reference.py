import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import stimulus  # noqa: E402
import system_reference  # noqa: E402

CORNERS = "typ,fast_cold"


@pytest.fixture(scope="module")
def schedule():
    return stimulus.build()[0]


def write_run(folder, schedule, code, rising_mv, falling_mv, vdd=1.2, log="No. of Data Rows : 15954\n"):
    """A run folder as signoff leaves it, from an ideal slicer with the given trip points.

    The waves hold only the instants that measure.py reads: done rises at 230 ns, and each
    decision stands 1.8 periods after the edge that made it."""
    levels = schedule["levels_mv"]
    decisions = [0] * len(levels)
    for name, trip in (("stair_up", rising_mv), ("stair_down", falling_mv)):
        first, last = schedule[name]
        for k in range(first, last):
            decisions[k] = 1 if levels[k] > trip else 0
    first, _ = schedule["prbs"]
    for k, bit in enumerate(schedule["prbs_bits"]):
        decisions[first + k] = bit

    points = [(0.0, 0, 0), (229e-9, 0, 0), (231e-9, 0, 1)]
    points += [((edge + 1.8) * 1e-9, decision, 1) for edge, decision in zip(schedule["edges_ns"], decisions)]
    points.append((schedule["stop_ns"] * 1e-9, decisions[-1], 1))
    trims = " ".join(f"{vdd * ((code >> bit) & 1):g}" for bit in range(6))
    rows = [f"{time:.6e} {vdd * decision:g} {vdd * done:g} {trims}" for time, decision, done in points]

    folder.mkdir(parents=True)
    header = "time v(decision) v(done) " + " ".join(f"v(trim{bit})" for bit in range(6))
    (folder / "system.dat").write_text(header + "\n" + "\n".join(rows) + "\n")
    (folder / "run.sp").write_text(f"* run at a corner\n.temp 27\n.param vdd={vdd}\n.param vcm=0.7\n")
    (folder / "run.log").write_text(log)


def write_runs(tmp_path, schedule, bench, tight):
    """bench and tight map a run's name to (code, trip after 0, trip after 1)."""
    for side, runs in (("bench", bench), ("tight", tight)):
        for name, (code, rising, falling) in runs.items():
            write_run(tmp_path / side / name, schedule, code, rising, falling)
    return [str(tmp_path / "bench"), str(tmp_path / "tight")]


AGREEING = {"typ_sample_1": (34, -0.15, -0.15), "typ_sample_2": (29, 0.35, 0.35),
            "fast_cold_sample_1": (35, 0.35, 0.35), "fast_cold_sample_2": (29, 0.55, 0.45)}


def run_main(folders):
    return system_reference.main(["system_reference.py", *folders, "--corners", CORNERS, "--samples", "2"])


# comparison of two runs' figures

def test_one_step_apart_agrees_and_two_do_not():
    tight = {"trim_code": 35, "trip_rising_mv": (0.2 + 0.3) / 2, "trip_falling_mv": (0.2 + 0.3) / 2}
    one_step = dict(tight, trip_rising_mv=(0.3 + 0.4) / 2, trip_falling_mv=(0.1 + 0.2) / 2)
    assert system_reference.differences(one_step, tight) == []
    two_steps = dict(tight, trip_falling_mv=(0.0 + 0.1) / 2)
    assert system_reference.differences(two_steps, tight) == ["trip point after 1 -0.20 mV off"]


def test_other_code_misses_with_equal_trip_points():
    tight = {"trim_code": 35, "trip_rising_mv": 0.35, "trip_falling_mv": 0.35}
    assert system_reference.differences(dict(tight, trim_code=34), tight) == ["trim code 34 against 35"]


def test_review_figures_miss():
    # fast_cold and slow_hot_lowres of the mismatch draw that showed the old step control's error
    cases = [((35, 0.65, 0.65), (35, 0.35, 0.35), 2), ((34, -0.15, -0.15), (34, -0.25, -0.35), 1)]
    for bench, tight, missed in cases:
        names = ("trim_code", "trip_rising_mv", "trip_falling_mv")
        found = system_reference.differences(dict(zip(names, bench)), dict(zip(names, tight)))
        assert len(found) == missed


# whole runs

def test_agreeing_runs_pass(tmp_path, schedule, capsys):
    assert run_main(write_runs(tmp_path, schedule, AGREEING, AGREEING)) == 0
    out = capsys.readouterr().out
    assert out.count("  ok") == 4
    assert "fast_cold         2" in out


def test_runs_read_their_supply(tmp_path, schedule):
    write_run(tmp_path / "low", schedule, 21, 0.45, -0.05, vdd=1.08)
    figures = system_reference.run_figures(tmp_path / "low", schedule)
    assert figures["trim_code"] == 21
    assert figures["trip_rising_mv"] == pytest.approx(0.45)
    assert figures["trip_falling_mv"] == pytest.approx(-0.05)


def test_moved_trip_point_fails(tmp_path, schedule, capsys):
    moved = dict(AGREEING, fast_cold_sample_1=(35, 0.65, 0.65))
    assert run_main(write_runs(tmp_path, schedule, moved, AGREEING)) == 1
    assert "trip point after 0 +0.30 mV off; trip point after 1 +0.30 mV off" in capsys.readouterr().out


def test_missing_run_fails(tmp_path, schedule, capsys):
    tight = {name: figures for name, figures in AGREEING.items() if name != "typ_sample_2"}
    assert run_main(write_runs(tmp_path, schedule, AGREEING, tight)) == 1
    assert "typ_sample_2: no such run" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path, schedule):
    folders = write_runs(tmp_path, schedule, AGREEING, AGREEING)
    assert run_main([folders[0], str(tmp_path / "elsewhere")]) == 1


def test_failed_run_fails(tmp_path, schedule, capsys):
    folders = write_runs(tmp_path, schedule, AGREEING, AGREEING)
    (pathlib.Path(folders[1]) / "typ_sample_1" / "run.log").write_text("doAnalyses: Timestep too small\n")
    assert run_main(folders) == 1
    assert "Timestep too small" in capsys.readouterr().out


def test_garbled_waves_and_deck_fail(tmp_path, schedule):
    folders = write_runs(tmp_path, schedule, AGREEING, AGREEING)
    (pathlib.Path(folders[0]) / "typ_sample_1" / "system.dat").write_text("time v(decision)\n0 0\n1e-9 1.2\n")
    (pathlib.Path(folders[1]) / "fast_cold_sample_2" / "run.sp").write_text("* run without a supply\n")
    lines, failures = system_reference.compare(*folders, ["typ", "fast_cold"], 2, schedule)
    assert failures == 2
    assert "no column v(done)" in lines[2] and "no .param vdd line" in lines[5]


def test_trip_point_beyond_the_staircase_fails(tmp_path, schedule):
    folders = write_runs(tmp_path, schedule, dict(AGREEING, typ_sample_1=(34, 1.8, -0.15)), AGREEING)
    assert run_main(folders) == 1


def test_other_draw_reads_runs_by_seed(tmp_path, schedule):
    runs = {name.replace("sample_", "sample_1000"): figures for name, figures in AGREEING.items()}
    folders = write_runs(tmp_path, schedule, runs, runs)
    assert run_main(folders) == 1
    assert system_reference.main(["system_reference.py", *folders, "--corners", CORNERS, "--samples", "2",
                                  "--seed", "1"]) == 0
