#!/usr/bin/env python3
"""The datasheet's plots: delay against overdrive, trim transfer and residual offset over seeds."""

import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "slow_hot_lowres"]
OVERDRIVES_MV = [2, 5, 10, 20, 50]


def parameters(corner):
    values = {}
    for line in (ROOT / "model" / "params" / f"{corner}.params").read_text().splitlines():
        if line.startswith("#") or line.startswith("corner"):
            continue
        name, value = line.split()
        values[name] = float(value)
    return values


def printed(path):
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


def rows(path):
    with open(path) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def delay_plot(runs, target):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        measured = printed(runs / corner / "command.log")
        law = parameters(corner)
        points = [measured[f"delay_{level}mv_ps"] for level in OVERDRIVES_MV]
        line = axes.plot(OVERDRIVES_MV, points, "o", label=f"{corner}, transistors")[0]
        levels = [0.5 * 1.05 ** step for step in range(int(math.log(100) / math.log(1.05)) + 1)]
        model = [law["t0_ps"] + law["tau_ps"] * math.log(law["v1_mv"] / min(level, law["v1_mv"]))
                 for level in levels]
        axes.plot(levels, model, "-", color=line.get_color(), linewidth=1)
    axes.axhline(450, color="black", linestyle=":", linewidth=1)
    axes.set_xscale("log")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("clock to q (ps)")
    axes.set_title("Delay at 1 GS/s: transistors (points), model (lines)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def transfer_plot(records, target):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        data = rows(records / f"{corner}.transfer.csv")
        axes.plot([int(row["code"]) for row in data], [float(row["trip_mv"]) for row in data],
                  ".-", markersize=3, linewidth=0.8, label=corner)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("trim code (search low)")
    axes.set_ylabel("trip point (mV)")
    axes.set_title("Trim transfer, model")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def residual_plot(records, target):
    figure, axes = plt.subplots(figsize=(6, 4))
    bins = [-1.6 + 0.1 * step for step in range(33)]
    for corner in CORNERS:
        data = rows(records / f"{corner}.calibration.csv")
        axes.hist([float(row["residual_mv"]) for row in data], bins=bins, histtype="step", label=corner)
    for limit in (-1.5, 1.5):
        axes.axvline(limit, color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("residual offset after calibration (mV)")
    axes.set_ylabel("seeds")
    axes.set_title("Calibration over 1000 seeded offsets a corner, model with noise")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py MODEL_RUNS RECORDS", file=sys.stderr)
        return 1
    runs, records = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    delay_plot(runs, ROOT / "doc" / "delay_overdrive.png")
    transfer_plot(records, ROOT / "doc" / "trim_transfer.png")
    residual_plot(records, ROOT / "doc" / "residual_offset.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
