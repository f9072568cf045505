import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import stimulus  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows) + "\n")


def step_wave(time, changes, edge=10e-12):
    """Piecewise-constant wave with linear edges: changes are (instant, value), first at time 0."""
    wave = []
    for moment in time:
        value = changes[0][1]
        for instant, level in changes[1:]:
            if moment >= instant + edge:
                value = level
            elif moment > instant:
                value = value + (level - value) * (moment - instant) / edge
                break
            else:
                break
        wave.append(value)
    return wave


# helpers

def test_crossings_known_instants():
    time = [0.0, 1.0, 2.0, 3.0]
    wave = [0.0, 1.2, 0.0, 1.2]
    assert measure.crossings(time, wave, 0.6, +1) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, wave, 0.6, -1) == pytest.approx([1.5])


def test_value_at_interpolates_and_refuses_outside():
    assert measure.value_at([0.0, 2.0], [0.0, 1.0], 0.5) == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 2.0], [0.0, 1.0], 3.0)


def test_worst_magnitude_keeps_sign_in_both_orders():
    assert measure.worst_magnitude(0.4, -1.7) == -1.7
    assert measure.worst_magnitude(-1.7, 0.4) == -1.7
    assert measure.worst_magnitude(2.0, -0.3) == 2.0
    assert measure.worst_magnitude(-0.3, 2.0) == 2.0


def test_trip_point_midway_and_direction():
    levels = [-0.3, -0.2, -0.1, 0.0, 0.1, 0.2]
    assert measure.trip_point(levels, [0, 0, 0, 1, 1, 1], True) == pytest.approx(-0.05)
    down = list(reversed(levels))
    assert measure.trip_point(down, [1, 1, 0, 0, 0, 0], False) == pytest.approx(0.05)
    with pytest.raises(measure.MeasureError, match="starts past"):
        measure.trip_point(levels, [1, 1, 1, 1, 1, 1], True)
    with pytest.raises(measure.MeasureError, match="no trip"):
        measure.trip_point(levels, [0, 0, 0, 0, 0, 0], True)


def test_logic_level_rejects_midrail():
    assert measure.logic_level(1.1, VDD) == 1
    assert measure.logic_level(0.1, VDD) == 0
    assert measure.logic_level(0.6, VDD) is None


# delay

def delay_columns(rise_ps, fall_ps, cycles=8, period=1e-9):
    time = [k * 1e-12 for k in range(int(cycles * period / 1e-12) + 1)]
    clk_changes = [(0.0, 0.0)]
    q_changes = [(0.0, 0.0)]
    for k in range(cycles):
        start = k * period + 0.1e-9
        clk_changes += [(start, VDD), (start + period / 2, 0.0)]
        q_changes.append((start + (rise_ps if k % 2 == 0 else fall_ps) * 1e-12, VDD if k % 2 == 0 else 0.0))
    return {"time": time, "v(clk)": step_wave(time, clk_changes), "v(q)": step_wave(time, q_changes)}


def test_delay_known_edges_and_worst_in_both_orders():
    slow_rise = measure.delay_figures(delay_columns(300, 180), VDD, 0.0, 1.0)
    assert slow_rise["delay_rise_ps"] == pytest.approx(300, abs=2)
    assert slow_rise["delay_fall_ps"] == pytest.approx(180, abs=2)
    assert slow_rise["delay_ps"] == pytest.approx(300, abs=2)
    slow_fall = measure.delay_figures(delay_columns(180, 300), VDD, 0.0, 1.0)
    assert slow_fall["delay_rise_ps"] == pytest.approx(180, abs=2)
    assert slow_fall["delay_ps"] == pytest.approx(300, abs=2)


def test_delay_fails_when_q_misses_a_cycle():
    columns = delay_columns(200, 200)
    columns["v(q)"] = [0.0] * len(columns["time"])
    with pytest.raises(measure.MeasureError):
        measure.delay_figures(columns, VDD, 0.0, 1.0)


# kickback

def test_kickback_worst_pin_inside_windows_only():
    time = [k * 1e-10 for k in range(101)]
    source = [0.7] * len(time)
    pin_p = [0.7 + (0.002 if k == 30 else 0.0) + (0.05 if k == 5 else 0.0) for k in range(len(time))]
    pin_n = [0.7 - (0.0035 if k == 70 else 0.0) for k in range(len(time))]
    columns = {"time": time, "v(inp)": pin_p, "v(inn)": pin_n, "v(srcp)": source, "v(srcn)": source}
    figures = measure.kickback_figures(columns, [(1.0, 10.0)])
    assert figures["kickback_mv"] == pytest.approx(3.5)
    columns["v(inp)"], columns["v(inn)"] = pin_n, pin_p
    assert measure.kickback_figures(columns, [(1.0, 10.0)])["kickback_mv"] == pytest.approx(3.5)


def test_windows_garbled():
    assert measure.parse_windows("2:10,11:20") == [(2.0, 10.0), (11.0, 20.0)]
    for text in ("2-10", "10:2", "a:b", ""):
        with pytest.raises(measure.MeasureError):
            measure.parse_windows(text)


# system

def system_columns(schedule, offset_mv, hysteresis_mv=0.0, flip_bits=(), done_ns=230.0, code=37):
    """Flip-flop output of an ideal slicer with a trip point of offset +- hysteresis / 2."""
    edges = [edge * 1e-9 for edge in schedule["edges_ns"]]
    levels = schedule["levels_mv"]
    decisions = []
    last = 0
    for k, level in enumerate(levels):
        trip = offset_mv + (hysteresis_mv / 2 if last == 0 else -hysteresis_mv / 2)
        last = 1 if level > trip else 0
        decisions.append(last)
    first, _ = schedule["prbs"]
    for k in flip_bits:
        decisions[first + k] ^= 1
    step = 10e-12
    stop = schedule["stop_ns"] * 1e-9
    time = [k * step for k in range(int(stop / step) + 1)]
    changes = [(0.0, 0.0)] + [(edge + 1.0e-9 + 0.25e-9, VDD * value) for edge, value in zip(edges, decisions)]
    columns = {"time": time, "v(decision)": step_wave(time, changes, edge=20e-12),
               "v(done)": step_wave(time, [(0.0, 0.0), (done_ns * 1e-9, VDD)])}
    for bit in range(6):
        columns[f"v(trim{bit})"] = [VDD * ((code >> bit) & 1)] * len(time)
    return columns


@pytest.fixture(scope="module")
def schedule():
    return stimulus.build()[0]


def test_system_known_offset_and_code(schedule):
    figures = measure.system_figures(system_columns(schedule, 0.73), schedule, VDD)
    assert figures["trim_code"] == 37
    assert figures["trip_rising_mv"] == pytest.approx(0.75)
    assert figures["trip_falling_mv"] == pytest.approx(0.75)
    assert figures["residual_mv"] == pytest.approx(0.75)
    assert figures["prbs_errors"] == 0
    negative = measure.system_figures(system_columns(schedule, -1.26), schedule, VDD)
    assert negative["residual_mv"] == pytest.approx(-1.25)


def test_system_residual_is_worst_trip_not_midpoint(schedule):
    figures = measure.system_figures(system_columns(schedule, 0.0, hysteresis_mv=3.0), schedule, VDD)
    assert figures["trip_rising_mv"] == pytest.approx(1.55)
    assert figures["trip_falling_mv"] == pytest.approx(-1.45)
    assert figures["residual_mv"] == pytest.approx(1.55)
    assert figures["hysteresis_mv"] == pytest.approx(3.0)
    mirrored = measure.system_figures(system_columns(schedule, -0.2, hysteresis_mv=3.0), schedule, VDD)
    assert mirrored["residual_mv"] == pytest.approx(-1.65)


def test_system_trip_beyond_the_staircase_is_no_figure(schedule):
    # 4 mV of hysteresis puts both trip points 2 mV out, past the +-1.7 mV staircase
    with pytest.raises(measure.MeasureError, match="finds no trip point"):
        measure.system_figures(system_columns(schedule, 0.0, hysteresis_mv=4.0), schedule, VDD)


def test_system_counts_flipped_and_missing_bits(schedule):
    figures = measure.system_figures(system_columns(schedule, 0.2, flip_bits=(0, 5, 126)), schedule, VDD)
    assert figures["prbs_errors"] == 3
    columns = system_columns(schedule, 0.2)
    first, last = schedule["prbs"]
    edges = schedule["edges_ns"]
    # hold the flip-flop output mid-rail across two bits of the pattern: missing decisions
    for k, moment in enumerate(columns["time"]):
        if (edges[first + 10] + 1.5) * 1e-9 <= moment <= (edges[first + 11] + 1.9) * 1e-9:
            columns["v(decision)"][k] = VDD / 2
    assert measure.system_figures(columns, schedule, VDD)["prbs_errors"] == 2


def test_system_fails_without_trip_or_late_done(schedule):
    with pytest.raises(measure.MeasureError, match="staircase"):
        measure.system_figures(system_columns(schedule, 3.0), schedule, VDD)
    with pytest.raises(measure.MeasureError, match="done"):
        measure.system_figures(system_columns(schedule, 0.0, done_ns=255.0), schedule, VDD)


# files

def test_table_round_trip(tmp_path):
    path = tmp_path / "delay.dat"
    write_table(path, {"time": [0.0, 1e-9], "v(clk)": [0.0, 1.2], "v(q)": [0.0, 0.0]})
    assert measure.read_table(path, ["v(clk)", "v(q)"])["v(clk)"] == [0.0, 1.2]


@pytest.mark.parametrize("name, message", [
    ("garbled.dat", "not a number"),
    ("no_q.dat", "no column v\\(q\\)"),
    ("no_header.dat", "no header"),
    ("missing.dat", "no such file"),
])
def test_bad_files_fail_clearly(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(CASES / name, ["v(clk)", "v(q)"])


def test_main_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure.py", "delay", "2", "1"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    columns = delay_columns(250, 210)
    write_table(tmp_path / "delay.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure.py", "delay", "0", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["delay_ps"]) == pytest.approx(250, abs=2)
    assert float(printed["delay_fall_ps"]) == pytest.approx(210, abs=2)


def test_committed_schedule_matches_generator():
    committed = json.loads((ROOT / "bench" / "stim" / "system.json").read_text())
    assert committed == json.loads(json.dumps(stimulus.build()[0]))
