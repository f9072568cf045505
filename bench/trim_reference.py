#!/usr/bin/env python3
"""Trim bench figures against the tight deck's, for every corner and sample."""

import argparse
import math
import pathlib
import re
import sys

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "slow_hot_lowres"]
SAMPLES = [1, 2]

# largest difference allowed, in the unit that the benches print
BOUNDS = {
    "offset_mv": 0.05,
    "range_mv": 0.05,
    "carry_step_mv": 0.05,
    "offset_share": 0.005,
}

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class ComparisonError(Exception):
    pass


def read_figures(log):
    """Figures that a run printed as name = number; the last value of a name counts."""
    figures = {}
    for name, text in FIGURE_LINE.findall(log.read_text(errors="replace")):
        try:
            figures[name] = float(text)
        except ValueError:
            figures[name] = math.nan
    return figures


def run_log(runs, bench, corner, sample):
    """run.log of one sample, from the folder that signoff sim --out wrote for one bench and corner."""
    return pathlib.Path(runs) / bench / corner / "spec" / bench / f"{corner}_sample_{sample}" / "run.log"


def run_figures(runs, bench, corner, sample):
    log = run_log(runs, bench, corner, sample)
    if not log.is_file():
        raise ComparisonError(f"{log}: no run")
    figures = read_figures(log)
    chosen = {}
    for name in BOUNDS:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise ComparisonError(f"{log}: no figure {name}")
        chosen[name] = value
    return chosen


def compare(runs, corners=CORNERS, samples=SAMPLES, reference="trim_tight", candidate="trim"):
    """One row a corner and sample: both benches' figures, their differences and the failures."""
    rows = []
    for corner in corners:
        for sample in samples:
            row = {"corner": corner, "sample": sample, "failures": []}
            try:
                reference_figures = run_figures(runs, reference, corner, sample)
                candidate_figures = run_figures(runs, candidate, corner, sample)
            except ComparisonError as error:
                row["failures"].append(str(error))
                rows.append(row)
                continue
            for name, bound in BOUNDS.items():
                difference = candidate_figures[name] - reference_figures[name]
                row[name] = (reference_figures[name], candidate_figures[name], difference)
                if abs(difference) > bound:
                    row["failures"].append(f"{name} differs by {difference:.4g}, bound {bound:g}")
            rows.append(row)
    return rows


def cpu_seconds(runs, bench, corner):
    """User and system time of one signoff sim command, from /usr/bin/time -v; None if not timed."""
    path = pathlib.Path(runs) / bench / f"{corner}.time"
    if not path.is_file():
        return None
    text = path.read_text(errors="replace")
    times = [float(value) for value in re.findall(r"^\s*(?:User|System) time \(seconds\):\s*(\S+)", text, re.MULTILINE)]
    return sum(times) if len(times) == 2 else None


def format_row(row):
    label = f"{row['corner']:<16} {row['sample']:>2}"
    if not all(name in row for name in BOUNDS):
        return f"{label}  {'; '.join(row['failures'])}"
    cells = []
    for name in BOUNDS:
        reference, candidate, difference = row[name]
        cells.append(f"{name} {reference:.5f} {candidate:.5f} {difference:+.5f}")
    verdict = "FAIL " + "; ".join(row["failures"]) if row["failures"] else "ok"
    return f"{label}  {'  '.join(cells)}  {verdict}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with BENCH/CORNER as written by make trim-reference")
    parser.add_argument("--reference", default="trim_tight", help="bench taken as the reference")
    parser.add_argument("--candidate", default="trim", help="bench under test")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", default=",".join(str(sample) for sample in SAMPLES))
    options = parser.parse_args(arguments)

    corners = [corner for corner in options.corners.split(",") if corner]
    samples = [int(sample) for sample in options.samples.split(",") if sample]
    if not corners or not samples:
        print("trim_reference: no corner or no sample to compare", file=sys.stderr)
        return 1

    print(f"corner        sample  figure, then {options.reference}, {options.candidate} and their difference")
    rows = compare(options.runs, corners, samples, options.reference, options.candidate)
    for row in rows:
        print(format_row(row))

    print(f"\nCPU seconds of each signoff sim command: {options.candidate}, {options.reference}")
    columns = [[cpu_seconds(options.runs, bench, corner) for corner in corners]
               for bench in (options.candidate, options.reference)]
    totals = [None if None in column else sum(column) for column in columns]
    for label, times in zip(corners + ["all corners"], list(zip(*columns)) + [totals]):
        print(f"{label:<16} " + "  ".join(" not timed" if value is None else f"{value:10.1f}" for value in times))

    failed = sum(1 for row in rows if row["failures"])
    if failed:
        print(f"trim_reference: {failed} of {len(rows)} runs out of bounds or not measured")
        return 1
    print(f"trim_reference: {len(rows)} runs within bounds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
