import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import stimulus  # noqa: E402


def test_prbs7_is_maximal_length():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_staircase_steps_and_ends():
    up, down = stimulus.staircase(2.5, 0.1)
    assert len(up) == 51 and up[0] == -2.5 and up[-1] == 2.5
    assert all(abs(b - a - 0.1) < 1e-9 for a, b in zip(up, up[1:]))
    assert down == list(reversed(up))


def test_clock_switches_after_calibration():
    schedule, waves = stimulus.build()
    edges = schedule["edges_ns"]
    assert edges[0] == schedule["data_start_ns"]
    assert all(abs(b - a - 1.0) < 1e-9 for a, b in zip(edges, edges[1:]))
    # 8 + 6 x 8 cycles of 4 ns after the reset release, and some margin
    assert schedule["reset_release_ns"] + 57 * 4.0 < schedule["data_start_ns"]
    clock = waves["clk"]
    times = [point[0] for point in clock]
    assert all(b >= a for a, b in zip(times, times[1:]))


def test_data_is_prbs_at_five_millivolts():
    schedule, _ = stimulus.build()
    first, last = schedule["prbs"]
    levels = schedule["levels_mv"][first:last]
    assert [1 if level > 0 else 0 for level in levels] == schedule["prbs_bits"]
    assert {abs(level) for level in levels} == {5.0}


def test_committed_include_matches_generator(tmp_path):
    stimulus.write_include(tmp_path / "system.inc", stimulus.build()[1])
    assert (tmp_path / "system.inc").read_text() == (ROOT / "bench" / "stim" / "system.inc").read_text()
