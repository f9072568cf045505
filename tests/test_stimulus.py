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


def deck_steps(text):
    """Stop time, xtrtol at the start, and each (stop time, xtrtol) that follows, in ns, from a system deck."""
    stop = first = xtrtol = pending = None
    ends = []
    switches = []
    for line in text.splitlines():
        line = line.strip()
        if found := re.fullmatch(r"set xtrtol=(\d+)", line):
            xtrtol = int(found.group(1))
        elif found := re.fullmatch(r"stop when time > ([0-9.]+)n", line):
            if pending is not None:
                raise ValueError("two stops before one run")
            pending = float(found.group(1))
        elif found := re.fullmatch(r"tran \S+ ([0-9.]+)n \S+ \S+", line):
            if ends or xtrtol is None:
                raise ValueError("a second tran, or no xtrtol before the first")
            stop, first = float(found.group(1)), xtrtol
            ends.append(pending)
            pending = None
        elif line == "resume":
            if not ends or ends[-1] is None:
                raise ValueError("a resume before tran or after the run has ended")
            switches.append((ends[-1], xtrtol))
            ends.append(pending)
            pending = None
    times = [time for time, _ in switches]
    if stop is None or pending is not None or ends[-1] is not None or times != sorted(times) or times[-1:] >= [stop]:
        raise ValueError("no stop time, a stop without its resume, or switches out of order")
    return stop, first, switches


KNOWN_DECK = """set xtrtol=10
stop when time > 1n
tran 20p 40n 0 1n
delete all
set xtrtol=2
stop when time > 2n
resume
delete all
set xtrtol=1
stop when time > 3n
resume
delete all
set xtrtol=10
resume
"""


def test_deck_steps_known_and_garbled():
    assert deck_steps(KNOWN_DECK) == (40.0, 10, [(1.0, 2), (2.0, 1), (3.0, 10)])
    garbled = [
        "stop when time > 12.5n\ntran 20p 40n 0 1n\n",
        KNOWN_DECK.replace("> 3n", "> 0.5n"),
        KNOWN_DECK.replace("> 3n", "> 45n"),
        KNOWN_DECK.rsplit("resume", 1)[0],
        KNOWN_DECK.replace("tran 20p 40n 0 1n", "resume"),
        KNOWN_DECK.replace("delete all\nset xtrtol=2\n", "stop when time > 1.5n\n"),
        KNOWN_DECK + "resume\n",
        "",
    ]
    for text in garbled:
        with pytest.raises(ValueError):
            deck_steps(text)


def test_deck_stops_and_switches_with_the_schedule():
    schedule, _ = stimulus.build()
    stop_ns, first, switches = deck_steps((ROOT / "bench" / "system.sp").read_text())
    assert stop_ns == schedule["stop_ns"]
    times = [time for time, _ in switches]
    steps = [first] + [xtrtol for _, xtrtol in switches]
    assert steps.count(2) == 1 and steps.count(1) == 1
    counted = steps.index(2)
    tight = steps.index(1)
    assert tight == counted + 1 < len(switches) and counted > 0
    counted_ns, tight_ns, tight_end_ns = times[counted - 1], times[tight - 1], times[tight]

    # The logic waits 8 cycles after reset, then sets a trim code every 8 cycles and counts the
    # comparisons made in the first 5 cycles with each code.
    period = stimulus.CAL_PERIOD_NS
    release = schedule["reset_release_ns"]
    first_edge = min(edge for edge in (stimulus.FIRST_EDGE_NS + k * period for k in range(64)) if edge > release)
    first_code = first_edge + 7 * period
    last_comparison = first_edge + 52 * period
    assert first_code - period + 0.25 < counted_ns < first_code - stimulus.EDGE_NS / 2
    assert last_comparison + 0.25 < tight_ns < last_comparison + period - stimulus.EDGE_NS / 2

    # trtol 1 until the last staircase decision, the PRBS-7's step from its first level on
    edges = schedule["edges_ns"]
    _, last_down = schedule["stair_down"]
    lead = stimulus.DATA_LEAD_NS + stimulus.EDGE_NS / 2
    assert edges[last_down - 1] + 0.25 < tight_end_ns < edges[last_down] - lead
    assert steps[tight + 1:] == [10]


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
    stop_ns, first, switches = deck_steps((ROOT / "bench" / "system.sp").read_text())
    startup_stop, startup_first, startup_switches = deck_steps((ROOT / "bench" / "system_startup.sp").read_text())
    shift = schedule["reset_release_ns"] - plain["reset_release_ns"]
    assert startup_stop == stop_ns + shift == schedule["stop_ns"]
    assert startup_first == first
    assert startup_switches == [(time + shift, xtrtol) for time, xtrtol in switches]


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
