# kunslicer

kunslicer is an offset-calibrated data slicer for the decision point of an optical-link
receiver, on IHP SG13G2 (sg13_lv devices, 1.2 V). It decides a 5 mV differential input within
450 ps at 1 GS/s and holds its input offset to 1.5 mV after a start-up calibration. A cascode
preamplifier gives the input gain and keeps the latch's kickback off the limiting amplifier in
front of it; a StrongARM latch regenerates on the rising clock edge; a symmetric SR latch holds
the decision for the receiver's first flip-flop; a 6-bit current-steering DAC at the
preamplifier outputs cancels the offset. Its code is found at start-up by a
successive-approximation search in SystemVerilog, running at 250 MHz while the driver is
squelched.

```
            ibias           clk                       clk_cal (250 MHz)
              |              |                              |
 inp --1k--+  v              v                              v
           +-[preamp]--outp/outn--[latch]--outp_n/outn_n--[sr]--q/qb--> FF D --> [cal logic]
 inn --1k--+     ^   nbias                                        (receiver)     |   |   |
                 |     |                                                         |   |   |
                 +--[trimdac]<------------------------ trim[5:0] ----------------+   |   |
                       ^----------------------------- squelch (also to the driver) --+   |
                                                      done -------------------------------+
```

## Results at the typical corner

All figures are from the schematic with estimated wire loads; none is extracted, as no layout
exists yet. They come from the CI run of `.ci/run` on a clean clone of commit bacad30 with an
empty HOME, on 2026-12-25: 13 min 26 s wall time on 8 cores, `signoff run` ended SIGNOFF OPEN.
That clone had no ../shared beside it, so its lock check was not applicable; an earlier CI run of
b430fc3, with ../shared beside it, passed the lock check and gave the same figures. Rows with
mismatch give the range of the samples, or the sigma where the row takes a sigma. The last
column is the worst of the four corners.

| Row | Figure | Typical (schematic) | Limit | Worst corner (schematic) |
|---|---|---|---|---|
| function_typ, function | PRBS-7 bit errors after calibration, 6 samples | 0 | 0 | 0 at every corner |
| residual_offset | residual offset after trim, larger of the two trip points, 6 samples | -0.75 to 0.85 mV | +-1.5 mV | 1.35 mV, fast_cold |
| trip_after_zero (own) | trip point after a 0, 6 samples | -0.75 to 0.25 mV | +-1.5 mV | -1.35 mV, fast_cold |
| trip_after_one (own) | trip point after a 1, 6 samples | -0.15 to 0.85 mV | +-1.5 mV | 1.35 mV, fast_cold |
| trim_range | smaller one-sided reach, 12 samples | 28.96 mV | at least 15 mV | 23.54 mV, slow_cold |
| trim_sigmas | sigma of offset over reach, 12 samples | 0.143 | at most 0.25 | 0.157, slow_cold |
| offset_sigma | untrimmed offset sigma, 12 samples (reported) | 4.57 mV | none | 4.71 mV, fast_cold |
| delay | clock edge to q, worse edge, 5 mV, 1 GS/s | 228 ps | 450 ps | 405.5 ps, slow_hot |
| delay_2g (stretch) | the same at 2 GS/s | 229.6 ps | 250 ps | typical only |
| kickback | peak at the input pins | 0.62 mV | 3 mV | 0.97 mV, fast_cold |
| cin | input capacitance per side, 1 GHz | 28.5 fF | 40 fF | 29.5 fF, fast_cold |
| power | at 1 GS/s | 0.412 mW | 1.5 mW | typical only |
| noise (stretch) | input noise, estimate from .noise of the preamplifier | 0.537 mV rms | 0.8 mV rms | 0.585 mV rms, slow_hot |
| model_delay | model against transistor delay | not measured: no model yet | 15% | pending |
| flow_setup, flow_hold, flow_route | the logic's flow | not measured: no flow yet | | pending |
| logic_bench, logic_reset | the logic's bench on the model, reset test | not measured: not built | | pending |

Also printed by the benches, not rows: hysteresis (trip after a 0 minus trip after a 1) -0.6 to
-0.5 mV at typ, 1.0 to 1.7 mV at slow_cold and -1.0 to -0.8 mV at fast_cold; trim step 0.92 to
1.09 mV at typ; repeat_mv, the change of the code-31 trip point when it is measured again in the
same sample, 0 in all 48 trim runs.

## Status

The verdict of `signoff run signoff/kunslicer.toml` is SIGNOFF OPEN: every check that fails is
on the pending list, `signoff/pending`, which CI prints. Only SIGNOFF PASS is signed off, and this
design is not. Not built yet, and listed there: the real-number model and its bench, the logic's
bench around the model and its reset test, the OpenROAD flow of the logic, the layout of the
preamplifier and the latch with their analog configurations and extracted runs, the planted
faults, the headroom and crossing runs, the datasheet and the design note. Every figure here is
from the schematic, with estimated wire loads; none is extracted.

## Set-up and use

The project needs, on PATH: `signoff` (the sign-off command, a tool that the project needs and
does not contain), ngspice 45 with vlnggen, Verilator, make, git and Python 3 with venv; and the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

    make system     # builds the logic for d_cosim, then the system bench at typ, 6 mismatch samples
    make test       # tests of the measurement scripts, the stimulus and the logic's vote window

`.ci/run` installs what it uses, runs `make all` and `make test`, then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

While designing, one bench at one corner:

    signoff sim signoff/kunslicer.toml BENCH --corner typ

## Files

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block: kunslicer_preamp, kunslicer_latch, kunslicer_sr, kunslicer_trimdac, and the top kunslicer with its wire loads |
| rtl/ | kunslicer_cal.sv, the calibration logic, and its d_cosim wrapper |
| tb/ | the vote-window test of the logic |
| bench/ | ngspice decks, one a row; the stimulus generator with its output (stim/); measure.py, the measurement of the transient benches |
| tests/ | tests of measure.py and the stimulus; own test inputs in tests/cases/ |
| signoff/ | the copied limits, kunslicer.toml (cells, benches and the project's own rows), pending |
| doc/ | design review table (design_review.rst), design failures (failures.rst) |
