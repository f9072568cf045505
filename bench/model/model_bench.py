#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model's parameter fit, and model against transistors."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from measure import MeasureError, crossings, delay_figures, read_table  # noqa: E402

# The delay law is fitted at these overdrives; 5 mV is the comparison point.
FIT_OVERDRIVES_MV = [2.0, 10.0, 20.0, 50.0]
COMPARE_OVERDRIVE_MV = 5.0
# order of the runs in delay.sp
DECK_OVERDRIVES_MV = [2.0, 5.0, 10.0, 20.0, 50.0]
DELAY_FIRST_NS = 1.5
DELAY_PERIOD_NS = 1.0

# weights.sp: code 31, then each bit k < 5 taken out of it, then 63, then 31 with search high
WEIGHT_CODES = [31, 30, 29, 27, 23, 15, 63]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures_of(text):
    """Every 'name = number' line of a tool's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def need(figures, names, source):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def dac_parameters(dc_trips_mv, trip31_mv):
    """Bit weights, half unit and offset from the DC trip points of weights.sp.

    dc_trips_mv holds the trip points of codes 31, 30, 29, 27, 23, 15 and 63 with search low,
    then of code 31 with search high. The trip point is
        offset + sum over bits of (+weight if set, else -weight) + (-half if search else +half),
    so taking bit k out of code 31 lowers it by twice that bit's weight. The offset is set so
    that code 31 trips where the transient bisection found it.
    """
    if len(dc_trips_mv) != len(WEIGHT_CODES) + 1:
        raise MeasureError(f"{len(dc_trips_mv)} DC trip points, {len(WEIGHT_CODES) + 1} expected")
    code31 = dc_trips_mv[0]
    weights = [(code31 - dc_trips_mv[1 + bit]) / 2 for bit in range(5)]
    weights.append((dc_trips_mv[6] - code31) / 2)
    half = (code31 - dc_trips_mv[7]) / 2
    if any(weight <= 0 for weight in weights) or half <= 0:
        raise MeasureError(f"a weight is not positive: {weights}, half {half}")
    offset = trip31_mv - sum(weights[:5]) + weights[5] - half
    return weights, half, offset


def fit_delay(overdrives_mv, delays_ps, v1_mv):
    """Least-squares fit of delay = t0 + tau ln(V1 / overdrive); returns (t0, tau)."""
    if len(overdrives_mv) != len(delays_ps) or len(overdrives_mv) < 2:
        raise MeasureError("the delay fit needs two or more overdrives, each with a delay")
    if any(level <= 0 for level in overdrives_mv):
        raise MeasureError("an overdrive is not positive")
    x = [math.log(v1_mv / level) for level in overdrives_mv]
    count = len(x)
    mean_x = sum(x) / count
    mean_t = sum(delays_ps) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasureError("the overdrives are all equal")
    tau = sum((value - mean_x) * (delay - mean_t) for value, delay in zip(x, delays_ps)) / spread
    t0 = mean_t - tau * mean_x
    if tau <= 0:
        raise MeasureError(f"the delay does not fall with overdrive (tau {tau:.3g} ps)")
    return t0, tau


def latch_decision_ps(columns, vdd, first_ns, period_ns):
    """Clock edge to the SR latch's input inverters taking the decision (s or r rising through
    half the supply), worst edge from first_ns on. The rest of the delay is the SR latch's own."""
    time = columns["time"]
    taken = crossings(time, [max(s, r) for s, r in zip(columns["v(xdut.xsr.s)"], columns["v(xdut.xsr.r)"])],
                      vdd / 2, +1)
    edges = [edge for edge in crossings(time, columns["v(clk)"], vdd / 2, +1) if edge >= first_ns * 1e-9]
    period = period_ns * 1e-9
    worst = None
    for edge in edges:
        if edge + period > time[-1]:
            break
        found = [moment for moment in taken if edge < moment < edge + period]
        if not found:
            raise MeasureError(f"the latch takes no decision after the clock edge at {edge * 1e9:.2f} ns")
        worst = max(worst or 0.0, (found[0] - edge) * 1e12)
    if worst is None:
        raise MeasureError("no clock edge in the window")
    return worst


def law_delay_ps(t0, tau, v1_mv, overdrive_mv):
    return t0 if overdrive_mv >= v1_mv else t0 + tau * math.log(v1_mv / overdrive_mv)


def error_pct(model_ps, transistor_ps):
    if transistor_ps <= 0:
        raise MeasureError("the transistor delay is not positive")
    return abs(model_ps - transistor_ps) / transistor_ps * 100


def parameter_text(corner, values, origin):
    lines = [f"# kunslicer model parameters, corner {corner}", f"# {origin}", f"corner {corner}"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self):
        self.root = pathlib.Path.cwd()
        self.run = pathlib.Path(self.environment("SIGNOFF_DIR"))
        self.corner = self.environment("SIGNOFF_CORNER")
        self.vdd = float(self.environment("SIGNOFF_VDD"))
        pdk = pathlib.Path(self.environment("PDK_ROOT"))
        cells = pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        includes = [self.environment("SIGNOFF_HEADER"), self.environment("SIGNOFF_NETLIST"), cells,
                    self.root / "netlist" / "kunslicer.spice", self.root / "bench" / "harness.inc"]
        for path in includes:
            if not pathlib.Path(path).is_file():
                raise MeasureError(f"{path}: no such file")
        setup = "* written by bench/model/model_bench.py\n"
        setup += "".join(f".include {path}\n" for path in includes)
        (self.run / "model_setup.inc").write_text(setup)

    @staticmethod
    def environment(name):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        return value

    def ngspice(self, deck):
        shutil.copy(HERE / deck, self.run / deck)
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.run, capture_output=True, text=True)
        log = self.run / (deck.removesuffix(".sp") + ".log")
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"ngspice {deck} ended with status {result.returncode}; see {log}")
        for line in (result.stdout + result.stderr).splitlines():
            if "error" in line.lower() and "warning" not in line.lower():
                raise MeasureError(f"ngspice {deck}: {line.strip()}")
        return figures_of(result.stdout)

    def icarus(self, parameters, trip_mv):
        binary = self.run / "model_tb.vvp"
        sources = [self.root / "model" / "kunslicer_model.sv", self.root / "rtl" / "kunslicer_cal.sv",
                   HERE / "model_tb.sv"]
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
        result = subprocess.run(["vvp", "-n", str(binary), f"+kunslicer_params={parameters}",
                                 f"+trip_mv={trip_mv:.6f}", "+kunslicer_seed=1"],
                                cwd=self.run, capture_output=True, text=True)
        (self.run / "model_tb.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise MeasureError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
        return figures_of(result.stdout)

    def measure(self):
        printed = {}

        # offset and bit weights
        (trip31,) = need(self.ngspice("trip.sp"), ["trip31_mv"], "trip.sp")
        names = [f"dc_trip_{index}" for index in range(1, len(WEIGHT_CODES) + 2)]
        dc_trips = need(self.ngspice("weights.sp"), names, "weights.sp")
        weights, half, offset = dac_parameters(dc_trips, trip31)

        # delay against overdrive, centred on the trip point of code 31
        (self.run / "trip.inc").write_text(f".param trip = {trip31 * 1e-3:.6e}\n")
        self.ngspice("delay.sp")
        delays = {}
        sr_shares = []
        for index, level in enumerate(DECK_OVERDRIVES_MV, start=1):
            columns = read_table(self.run / f"delay_{index}", ["v(clk)", "v(q)", "v(xdut.xsr.s)", "v(xdut.xsr.r)"])
            delays[level] = delay_figures(columns, self.vdd, DELAY_FIRST_NS, DELAY_PERIOD_NS)["delay_ps"]
            latch = latch_decision_ps(columns, self.vdd, DELAY_FIRST_NS, DELAY_PERIOD_NS)
            sr_shares.append(delays[level] - latch)
            printed[f"delay_{level:g}mv_ps"] = delays[level]
            printed[f"latch_{level:g}mv_ps"] = latch

        (noise,) = need(self.ngspice("noise.sp"), ["noise_mv_rms"], "noise.sp")

        # fit, with V1 at the largest fitted overdrive
        v1 = max(FIT_OVERDRIVES_MV)
        t0, tau = fit_delay(FIT_OVERDRIVES_MV, [delays[level] for level in FIT_OVERDRIVES_MV], v1)
        values = {"offset_mv": offset}
        values.update({f"weight{bit}_mv": weight for bit, weight in enumerate(weights)})
        values.update({"half_mv": half, "t0_ps": t0, "tau_ps": tau, "v1_mv": v1,
                       "sr_ps": sum(sr_shares) / len(sr_shares), "noise_mv_rms": noise})
        parameters = self.run / f"kunslicer_{self.corner}.params"
        origin = f"made by bench/model/model_bench.py in {self.run}"
        parameters.write_text(parameter_text(self.corner, values, origin))

        # the model at 5 mV and one modelled calibration
        model = self.icarus(parameters, trip31)
        model_delay, residual, code = need(model, ["model_delay_ps", "residual_mv", "calibrated_code"],
                                           "the model run")
        transistor = delays[COMPARE_OVERDRIVE_MV]

        printed.update(values)
        printed.update({"trip31_mv": trip31, "transistor_delay_ps": transistor, "model_delay_ps": model_delay,
                        "law_delay_ps": law_delay_ps(t0, tau, v1, COMPARE_OVERDRIVE_MV),
                        "delay_error_pct": error_pct(model_delay, transistor),
                        "residual_mv": residual, "calibrated_code": code})
        return printed


def main():
    try:
        figures = Bench().measure()
    except (MeasureError, OSError, ValueError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
