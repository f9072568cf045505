#!/usr/bin/env python3
"""Trim code and trip points of the system bench against its tight reference, run by run."""

import argparse
import json
import pathlib
import re
import sys

from measure import SCHEDULE, MeasureError, read_table, system_figures

STEP_MV = 0.1
TOLERANCE_MV = 1e-6
COLUMNS = ["v(done)", "v(decision)"] + [f"v(trim{bit})" for bit in range(6)]
TRIPS = (("trip_rising_mv", "after 0"), ("trip_falling_mv", "after 1"))

# the lines of a run log that void the run, as signoff reads them
FAILED_RUN = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small")
VDD = re.compile(r"^\.param vdd=(\S+)\s*$", re.MULTILINE)


def run_vdd(folder):
    """Supply of a run, from the .param line that signoff writes into its deck."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    found = VDD.search(deck.read_text())
    if not found:
        raise MeasureError(f"{deck}: no .param vdd line")
    try:
        return float(found.group(1))
    except ValueError:
        raise MeasureError(f"{deck}: vdd is not a number: {found.group(1)!r}") from None


def run_figures(folder, schedule):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run")
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    for line in log.read_text().splitlines():
        if FAILED_RUN.search(line):
            raise MeasureError(f"{log}: {line.strip()}")
    columns = read_table(folder / "system.dat", COLUMNS)
    return system_figures(columns, schedule, run_vdd(folder))


def differences(bench, tight):
    """Where a run of the bench misses the tight deck's figures; empty when it matches."""
    found = []
    if bench["trim_code"] != tight["trim_code"]:
        found.append(f"trim code {bench['trim_code']} against {tight['trim_code']}")
    for name, words in TRIPS:
        apart = bench[name] - tight[name]
        if abs(apart) > STEP_MV + TOLERANCE_MV:
            found.append(f"trip point {words} {apart:+.2f} mV off")
    return found


def compare(bench_runs, tight_runs, corners, samples, schedule, seed=0):
    """One line a corner and sample, and the number of runs that miss or could not be read."""
    lines = [f"{'':18s}{'':7s}{'code':11s}{'after 0 (mV)':24s}{'after 1 (mV)':24s}",
             f"{'corner':18s}{'sample':7s}{'bench':>5s}{'tight':>6s}"
             + f"{'bench':>8s}{'tight':>8s}{'apart':>8s}" * 2]
    failures = 0
    for corner in corners:
        for sample in range(1, samples + 1):
            # signoff names a run after its seed, the draw times 10000 plus the sample
            name = f"{corner}_sample_{seed * 10000 + sample}"
            label = f"{corner:18s}{sample:<7d}"
            try:
                bench = run_figures(pathlib.Path(bench_runs) / name, schedule)
                tight = run_figures(pathlib.Path(tight_runs) / name, schedule)
            except MeasureError as error:
                failures += 1
                lines.append(f"{label}no figures: {error}")
                continue
            cells = f"{bench['trim_code']:5d}{tight['trim_code']:6d}"
            for key, _ in TRIPS:
                cells += f"{bench[key]:8.2f}{tight[key]:8.2f}{bench[key] - tight[key]:+8.2f}"
            missed = differences(bench, tight)
            failures += bool(missed)
            lines.append(label + cells + "  " + ("; ".join(missed) if missed else "ok"))
    return lines, failures


def main(argv):
    parser = argparse.ArgumentParser(description="the system bench's runs against the tight deck's")
    parser.add_argument("bench_runs", help="run folders of the system bench (OUT/spec/system)")
    parser.add_argument("tight_runs", help="run folders of the tight deck (OUT/spec/system_tight)")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--samples", type=int, required=True, help="samples 1 to N of each corner")
    parser.add_argument("--seed", type=int, default=0, help="the draw, as given to signoff sim")
    args = parser.parse_args(argv[1:])
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners or args.samples < 1 or args.seed < 0:
        parser.error("no corner or no sample to compare, or a negative seed")

    lines, failures = compare(args.bench_runs, args.tight_runs, corners, args.samples,
                              json.loads(SCHEDULE.read_text()), args.seed)
    print("\n".join(lines))
    runs = len(corners) * args.samples
    if failures:
        print(f"system_reference.py: {failures} of {runs} runs miss the tight deck or have no figures",
              file=sys.stderr)
        return 1
    print(f"all {runs} runs: same trim code, trip points within {STEP_MV} mV of the tight deck")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
