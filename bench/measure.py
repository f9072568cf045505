#!/usr/bin/env python3
"""Figures of the slicer benches, read from the waveforms that each deck writes."""

import json
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEDULE = ROOT / "bench" / "stim" / "system.json"


class MeasureError(Exception):
    pass


def read_table(path, needed):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    for name in needed:
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}")
    time = columns["time"]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def value_at(time, wave, when):
    """Linear interpolation of a waveform at one instant."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return wave[low]
    share = (when - time[low]) / (time[high] - time[low])
    return wave[low] + share * (wave[high] - wave[low])


def crossings(time, wave, level, direction):
    """Instants where a waveform crosses a level, rising (+1) or falling (-1)."""
    found = []
    for k in range(1, len(time)):
        before, after = wave[k - 1] - level, wave[k] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            share = before / (before - after)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def logic_level(volts, vdd):
    """1 or 0 for a clean logic level, None for a level between 20% and 80% of vdd."""
    if volts >= 0.8 * vdd:
        return 1
    if volts <= 0.2 * vdd:
        return 0
    return None


def trip_point(levels, decisions, rising):
    """Input level where a staircase first flips the decision, midway between its steps."""
    before, after = (0, 1) if rising else (1, 0)
    if decisions[0] != before:
        raise MeasureError(f"the {'rising' if rising else 'falling'} staircase starts past its trip point")
    for k in range(1, len(levels)):
        if decisions[k] == after:
            return (levels[k - 1] + levels[k]) / 2
    raise MeasureError(f"the {'rising' if rising else 'falling'} staircase finds no trip point")


def worst_magnitude(first, second):
    """The larger of two values in magnitude, keeping its sign."""
    return first if abs(first) >= abs(second) else second


def system_figures(columns, schedule, vdd):
    time = columns["time"]
    start = schedule["data_start_ns"] * 1e-9

    # calibration
    done_rises = crossings(time, columns["v(done)"], vdd / 2, +1)
    if not done_rises:
        raise MeasureError("done never rises")
    if done_rises[0] >= start:
        raise MeasureError(f"done rises at {done_rises[0] * 1e9:.1f} ns, after the clock has switched")
    code = 0
    for bit in range(6):
        level = logic_level(value_at(time, columns[f"v(trim{bit})"], start), vdd)
        if level is None:
            raise MeasureError(f"trim{bit} is no logic level when the data starts")
        code |= level << bit

    # a decision made at edge k is captured at edge k+1, read just before edge k+2
    edges = [edge * 1e-9 for edge in schedule["edges_ns"]]
    period = edges[1] - edges[0]

    def decision(index):
        return logic_level(value_at(time, columns["v(decision)"], edges[index] + 1.8 * period), vdd)

    levels = schedule["levels_mv"]
    figures = {"trim_code": code, "done_ns": done_rises[0] * 1e9}
    trips = []
    for name, rising in (("stair_up", True), ("stair_down", False)):
        first, last = schedule[name]
        trips.append(trip_point(levels[first:last], [decision(k) for k in range(first, last)], rising))
    figures["trip_rising_mv"], figures["trip_falling_mv"] = trips
    figures["residual_mv"] = worst_magnitude(*trips)
    figures["hysteresis_mv"] = trips[0] - trips[1]

    first, last = schedule["prbs"]
    expected = schedule["prbs_bits"]
    if last - first != len(expected):
        raise MeasureError("the schedule's PRBS window and pattern differ in length")
    figures["prbs_errors"] = sum(decision(first + k) != bit for k, bit in enumerate(expected))
    return figures


def delay_figures(columns, vdd, first_ns, period_ns):
    """Clock edge to q, both at 50%, for every edge from first_ns on; q must move each cycle."""
    time = columns["time"]
    clock = [edge for edge in crossings(time, columns["v(clk)"], vdd / 2, +1) if edge >= first_ns * 1e-9]
    rises = crossings(time, columns["v(q)"], vdd / 2, +1)
    falls = crossings(time, columns["v(q)"], vdd / 2, -1)
    period = period_ns * 1e-9
    delays = {"rise": [], "fall": []}
    for edge in clock:
        if edge + period > time[-1]:
            break
        moved = [(moment - edge, name) for name, moments in (("rise", rises), ("fall", falls))
                 for moment in moments if edge < moment < edge + period]
        if len(moved) != 1:
            raise MeasureError(f"q moves {len(moved)} times after the clock edge at {edge * 1e9:.2f} ns")
        delays[moved[0][1]].append(moved[0][0])
    if not delays["rise"] or not delays["fall"]:
        raise MeasureError("q has no rising or no falling edge in the window")
    rise, fall = max(delays["rise"]) * 1e12, max(delays["fall"]) * 1e12
    return {"delay_rise_ps": rise, "delay_fall_ps": fall, "delay_ps": max(rise, fall)}


def average(time, wave, start, stop):
    """Mean of a waveform over a window, by the trapezoid rule."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the averaging window lies outside the run")
    total = 0.0
    points = [start] + [moment for moment in time if start < moment < stop] + [stop]
    values = [value_at(time, wave, moment) for moment in points]
    for k in range(1, len(points)):
        total += (values[k] + values[k - 1]) / 2 * (points[k] - points[k - 1])
    return total / (stop - start)


def kickback_figures(columns, windows_ns):
    """Worst deviation of either input pin from its source, inside the given windows."""
    time = columns["time"]
    worst = 0.0
    seen = 0
    for start, stop in windows_ns:
        for side in ("p", "n"):
            pin, source = columns[f"v(in{side})"], columns[f"v(src{side})"]
            for k, moment in enumerate(time):
                if start * 1e-9 <= moment <= stop * 1e-9:
                    worst = max(worst, abs(pin[k] - source[k]))
                    seen += 1
    if not seen:
        raise MeasureError("no point of the run lies in a kickback window")
    return {"kickback_mv": worst * 1e3}


def environment_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        raise MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def parse_windows(text):
    """Windows in ns, written as start:stop,start:stop."""
    try:
        windows = [tuple(float(value) for value in pair.split(":")) for pair in text.split(",")]
    except ValueError:
        raise MeasureError(f"garbled windows: {text!r}") from None
    if any(len(window) != 2 or window[1] <= window[0] for window in windows):
        raise MeasureError(f"garbled windows: {text!r}")
    return windows


def figures_for(argv):
    bench = argv[0] if argv else ""
    if bench == "system" and len(argv) in (1, 2):
        schedule = ROOT / argv[1] if len(argv) == 2 else SCHEDULE
        if not schedule.is_file():
            raise MeasureError(f"{schedule}: no such schedule")
        vdd = environment_vdd()
        names = ["v(done)", "v(decision)"] + [f"v(trim{bit})" for bit in range(6)]
        columns = read_table(run_folder() / "system.dat", names)
        return system_figures(columns, json.loads(schedule.read_text()), vdd)
    if bench == "delay" and len(argv) == 3:
        try:
            first_ns, period_ns = float(argv[1]), float(argv[2])
        except ValueError:
            raise MeasureError(f"garbled start or period: {argv[1:]}") from None
        columns = read_table(run_folder() / "delay.dat", ["v(clk)", "v(q)"])
        return delay_figures(columns, environment_vdd(), first_ns, period_ns)
    if bench == "kickback" and len(argv) == 2:
        columns = read_table(run_folder() / "kickback.dat", ["v(inp)", "v(inn)", "v(srcp)", "v(srcn)"])
        return kickback_figures(columns, parse_windows(argv[1]))
    raise MeasureError("usage: measure.py system [SCHEDULE] | delay FIRST_NS PERIOD_NS | kickback WINDOWS")


def report(program, figures_of, argv):
    """Print the figures as signoff reads them, or the error and a non-zero status."""
    try:
        figures = figures_of(argv[1:])
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return report("measure.py", figures_for, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
