import json
import pathlib
import re
import sys

import pytest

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


def rising_edges(points):
    """Midpoints of the low-to-high ramps of a unit square wave."""
    return [(start + end) / 2 for (start, low), (end, high) in zip(points, points[1:])
            if low == 0.0 and high == 1.0]


def test_last_decision_is_captured_and_read_before_the_stop():
    schedule, waves = stimulus.build()
    last = schedule["edges_ns"][-1]
    assert any(abs(edge - (last + stimulus.DATA_PERIOD_NS)) < 1e-9 for edge in rising_edges(waves["clk"]))
    # measure.py reads a decision 1.8 periods after the edge that made it
    assert last + 1.8 * stimulus.DATA_PERIOD_NS < schedule["stop_ns"]


def deck_times(text):
    """Stop time and the stops that change the time step control, in ns, from the system deck."""
    stop = re.search(r"^tran \S+ ([0-9.]+)n ", text, re.MULTILINE)
    switches = [float(value) for value in re.findall(r"^stop when time > ([0-9.]+)n$", text, re.MULTILINE)]
    if not stop or len(switches) != 4 or switches != sorted(switches):
        raise ValueError("the deck names no stop time, or not four switches in order")
    return float(stop.group(1)), switches


def test_deck_times_known_and_garbled():
    text = "stop when time > 1n\ntran 20p 40n 0 1n\nstop when time > 2n\nstop when time > 3n\nstop when time > 4n\n"
    assert deck_times(text) == (40.0, [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        deck_times("stop when time > 12.5n\ntran 20p 40n 0 1n\n")
    with pytest.raises(ValueError):
        deck_times(text.replace("> 3n", "> 5n"))


def test_deck_stops_and_switches_with_the_schedule():
    schedule, _ = stimulus.build()
    stop_ns, (counted_ns, uncounted_ns, staircases_ns, prbs_ns) = deck_times((ROOT / "bench" / "system.sp").read_text())
    assert stop_ns == schedule["stop_ns"]

    # The logic waits 8 cycles after reset, then sets a trim code every 8 cycles and counts the
    # comparisons made in the first 5 cycles with each code.
    period = stimulus.CAL_PERIOD_NS
    release = schedule["reset_release_ns"]
    first = min(edge for edge in (stimulus.FIRST_EDGE_NS + k * period for k in range(64)) if edge > release)
    first_code = first + 7 * period
    last_comparison = first + 52 * period
    assert first_code - period + 0.25 < counted_ns < first_code - stimulus.EDGE_NS / 2
    assert last_comparison + 0.25 < uncounted_ns < last_comparison + period - stimulus.EDGE_NS / 2

    # the staircases' step from their first level on, the PRBS-7's after their last decision
    edges = schedule["edges_ns"]
    first_up, _ = schedule["stair_up"]
    _, last_down = schedule["stair_down"]
    lead = stimulus.DATA_LEAD_NS + stimulus.EDGE_NS / 2
    assert edges[first_up - 1] + 0.25 < staircases_ns < edges[first_up] - lead
    assert edges[last_down - 1] + 0.25 < prbs_ns < edges[last_down] - lead


def test_startup_run_waits_for_the_bias():
    plain, _ = stimulus.build()
    schedule, waves = stimulus.build_startup()
    bias_edge = [time for time, value in waves["ibias"] if 0.0 < value]
    assert bias_edge[0] == stimulus.IBIAS_ON_NS + stimulus.IBIAS_EDGE_NS
    assert schedule["reset_release_ns"] - stimulus.IBIAS_ON_NS == stimulus.BIAS_WAIT_NS
    # everything after the release moves by the wait, the clocks keep running from the start
    assert schedule["data_start_ns"] == plain["data_start_ns"] + stimulus.BIAS_WAIT_NS
    assert schedule["levels_mv"] == plain["levels_mv"]
    assert rising_edges(waves["clk"])[0] == rising_edges(stimulus.build()[1]["clk"])[0]


def test_delay_must_be_whole_cycles():
    with pytest.raises(ValueError):
        stimulus.build(2.0)


def test_startup_deck_stops_and_switches_with_the_schedule():
    plain, _ = stimulus.build()
    schedule, _ = stimulus.build_startup()
    stop_ns, switches = deck_times((ROOT / "bench" / "system.sp").read_text())
    startup_stop, startup_switches = deck_times((ROOT / "bench" / "system_startup.sp").read_text())
    shift = schedule["reset_release_ns"] - plain["reset_release_ns"]
    assert startup_stop == stop_ns + shift == schedule["stop_ns"]
    assert startup_switches == [time + shift for time in switches]


def test_committed_startup_files_match_generator(tmp_path):
    schedule, waves = stimulus.build_startup()
    stimulus.write_include(tmp_path / "system_startup.inc", waves)
    stim = ROOT / "bench" / "stim"
    assert (tmp_path / "system_startup.inc").read_text() == (stim / "system_startup.inc").read_text()
    assert json.loads((stim / "system_startup.json").read_text()) == schedule


def test_startup_deck_reads_nbias_at_the_release():
    schedule, _ = stimulus.build_startup()
    text = (ROOT / "bench" / "system_startup.sp").read_text()
    release = re.search(r"nbias_at_release find v\(xdut\.nbias\) at=([0-9.]+)n", text)
    final = re.search(r"nbias_final find v\(xdut\.nbias\) at=([0-9.]+)n", text)
    assert release and float(release.group(1)) == schedule["reset_release_ns"]
    assert final and schedule["data_start_ns"] < float(final.group(1)) < schedule["stop_ns"]
