#!/usr/bin/env python3
"""Settling of nbias and of the DAC's full-scale current after ibias steps on."""

import math
import sys

from measure import MeasureError, read_table, report, run_folder, value_at

TOLERANCE = 0.01

# The final value is the last point of the run. It only counts as final when the last fifth of
# the run stays within a tenth of the tolerance, so a run cut short fails instead of reading fast.
QUIET_SHARE = 0.2
QUIET_TOLERANCE = 0.001


def settling_time(time, wave, step, name):
    """Time from the step until the wave stays within TOLERANCE of its final value."""
    if not time[0] <= step < time[-1]:
        raise MeasureError(f"{name}: the step at {step * 1e9:.4g} ns lies outside the run")
    final = wave[-1]
    if not math.isfinite(final) or final == 0:
        raise MeasureError(f"{name}: final value {final} is no level to settle to")
    band = TOLERANCE * abs(final)

    quiet_start = time[-1] - QUIET_SHARE * (time[-1] - step)
    for moment, value in zip(time, wave):
        if moment >= quiet_start and abs(value - final) > QUIET_TOLERANCE * abs(final):
            raise MeasureError(f"{name}: not settled by the end of the run")
    if abs(value_at(time, wave, step) - final) <= band:
        raise MeasureError(f"{name}: already within {TOLERANCE:.0%} of its final value at the step")

    last = max(k for k in range(len(time)) if abs(wave[k] - final) > band)
    edge = final + band if wave[last] > final else final - band
    share = (edge - wave[last]) / (wave[last + 1] - wave[last])
    return time[last] + share * (time[last + 1] - time[last]) - step


def startup_figures(columns, step):
    time = columns["time"]
    nbias = settling_time(time, columns["v(nbias)"], step, "nbias")
    current = settling_time(time, columns["i(vdacground)"], step, "DAC current")
    return {
        "nbias_settle_ns": nbias * 1e9,
        "dac_settle_ns": current * 1e9,
        "settle_ns": max(nbias, current) * 1e9,
        "nbias_v": columns["v(nbias)"][-1],
        "dac_full_scale_ua": abs(columns["i(vdacground)"][-1]) * 1e6,
    }


def figures_for(argv):
    if len(argv) != 1:
        raise MeasureError("usage: startup.py STEP_NS")
    try:
        step = float(argv[0]) * 1e-9
    except ValueError:
        raise MeasureError(f"garbled step instant: {argv[0]!r}") from None
    columns = read_table(run_folder() / "startup.dat", ["v(nbias)", "i(vdacground)"])
    return startup_figures(columns, step)


def main(argv):
    return report("startup.py", figures_for, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
