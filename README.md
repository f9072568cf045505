# kunslicer

kunslicer is an offset-calibrated data slicer for the decision point of an optical-link
receiver, on IHP SG13G2 (sg13_lv devices, 1.2 V). It decides a 5 mV differential input within
450 ps at 1 GS/s and holds its input offset to 1.5 mV after a start-up calibration. A cascode
preamplifier gives the input gain and keeps the latch's kickback off the limiting amplifier in
front of it; a StrongARM latch regenerates on the rising clock edge; an SR latch holds the
decision for the receiver's first flip-flop, and loads each latch output with one inverter that
is reset low in every precharge, so that the latch sees the same load whatever the SR latch
holds; a 6-bit current-steering DAC at the preamplifier outputs cancels the offset. Its code is
found at start-up by a successive-approximation search in SystemVerilog, running at 250 MHz
while the driver is squelched.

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

The preamplifier and the latch are drawn (layout/kunslicer_layout.py, doc/layout.rst); the SR
latch and the DAC are not, and the top netlist keeps estimated wire loads for the wiring between
the blocks.

## Results

Two sets of figures, each at the row's worst corner, and the typical corner of the second:

- **Schematic**: every block from its netlist with the estimated wire loads, from
  `signoff sim signoff/kunslicer.toml system trim delay delay2g kickback cin noise bandwidth
  --schematic -j 8` on commit a539242 (not a sign-off run).
- **Core extracted**: the preamplifier and the latch extracted from their layouts (capacitance),
  the SR latch and the DAC schematic, from `signoff run signoff/kunslicer.toml` in the CI run
  named below. signoff labels these rows "on the schematic", since the SR latch, the DAC and the
  kit's cells stay SPICE; no figure here is fully extracted.

The CI run: `.ci/run` on a clean clone of commit 584fdd3 with ../shared beside it, CI=true and
an empty HOME, on 2026-12-25. It exited 0 after 29 min 19 s of wall time on 8 cores, with 166.5
CPU-minutes of user time (9992 s, from /usr/bin/time -v). In it, signoff/kunslicer.toml took
1725 s and ended SIGNOFF OPEN, and signoff/kunslicer_latch.toml (84 s) and
signoff/kunslicer_preamp.toml (23 s) each ended SIGNOFF PASS; make test passed 51 Python tests
and 20 vote-window cases, and make rulecheck passed. An earlier CI run of 7d47124, with the same
circuits, layouts and benches, gave every figure of the table the same and took 150.4
CPU-minutes (28 min 19 s), so the CPU time varies by about a tenth between runs on this machine.
The commits after 584fdd3 change only documents and the reason text of the hysteresis row in
signoff/pending. On a machine with 2 cores the wall time would be about the CPU time over 2,
near 85 minutes; that was not run.

Rows with mismatch give the range of the samples, or the sigma where the row takes a sigma.
Both runs use the same benches and the same fixed mismatch seeds.

| Row | Figure | Limit | Schematic, worst corner | Core extracted, typical | Core extracted, worst corner |
|---|---|---|---|---|---|
| function_typ, function | PRBS-7 bit errors after calibration, 6 samples | 0 | 0 at every corner | 0 | 0 at every corner |
| residual_offset | residual offset after trim, larger of the two trip points, 6 samples | +-1.5 mV | -0.85 mV, slow_cold | -0.25 to 0.55 mV | 1.25 mV, slow_cold |
| trip_after_zero (own) | trip point after a 0, 6 samples | +-1.5 mV | -0.55 mV, typ | -0.25 to 0.55 mV | 1.25 mV, slow_cold |
| trip_after_one (own) | trip point after a 1, 6 samples | +-1.5 mV | -0.85 mV, slow_cold | -0.15 to 0.55 mV | -0.65 mV, slow_cold |
| hysteresis (own) | trip after a 0 minus trip after a 1, 6 samples | +-0.5 mV | 0.9 mV, slow_cold (0.7 to 0.9 mV there): **missed**, pending | -0.1 to 0 mV | 1.6 mV, slow_cold (0.9 to 1.6 mV there): **missed**, pending |
| trim_range | smaller one-sided reach, 12 samples | at least 15 mV | 21.83 mV, slow_cold | 27.67 to 32.18 mV | 21.81 mV, slow_cold |
| trim_sigmas | sigma of offset over reach, 12 samples | at most 0.25 | 0.156, slow_cold | 0.127 | 0.139, slow_hot_lowres |
| offset_sigma | untrimmed offset sigma, 12 samples (reported) | none | 4.63 mV, slow_hot_lowres | 3.83 mV | 4.27 mV, slow_hot_lowres |
| delay | clock edge to q, worse edge, 5 mV, 1 GS/s | 450 ps | 358.0 ps, slow_cold | 197.2 ps | 388.5 ps, slow_cold (13.7% under the limit) |
| delay_2g (stretch) | the same at 2 GS/s | 250 ps | 187.6 ps, typical only | 201.7 ps | typical only |
| kickback | peak at the input pins | 3 mV | 1.35 mV, fast_cold | 1.09 mV | 1.56 mV, fast_cold |
| cin | input capacitance per side, 1 GHz | 40 fF | 32.45 fF, fast_cold | 34.01 fF | 35.19 fF, fast_cold |
| power | at 1 GS/s | 1.5 mW | 0.464 mW, typical only | 0.473 mW | typical only |
| noise (stretch) | input noise, estimate from .noise of the preamplifier | 0.8 mV rms | 0.701 mV rms, slow_hot_lowres | 0.498 mV rms | 0.621 mV rms, slow_hot_lowres |
| model_delay | model against transistor delay | 15% | not measured: no model yet | | pending |
| flow_setup, flow_hold, flow_route | the logic's flow | | not measured: no flow yet | | pending |
| logic_bench, logic_reset | the logic's bench on the model, reset test | | not measured: not built | | pending |

Not rows: the bandwidth bench (differential -3 dB bandwidth of the preamplifier at code 31, with
the latch and DAC load) gives 1.38 GHz at slow_cold in the schematic run above, and 1.13 GHz with
the core extracted (`signoff sim signoff/kunslicer.toml bandwidth --corner slow_cold` on commit
0d9fc83, whose netlists and layout script are those of this commit). The plan budgets 1.5 GHz;
that budget is on the pending list.

repeat_mv, the change of the code-31 trip point measured again in the same sample, was 0 in all
60 trim runs of both columns.

A sample's mismatch draw is not the same in the two columns (sample 1 at typ takes trim code 28
on the schematic and 34 extracted), so compare ranges and worst figures, not single samples. The
hysteresis at slow_cold is the open item of doc/failures.rst ("Hysteresis came from the SR
latch, in two ways" and the attempts after it): within about 0.5 mV of the trip point the latch
has not decided when the clock falls at -20 C and 1.08 V.

The drawn blocks' own configurations, from the same CI run, with their one row each at the five
corners: delay with the latch extracted and the other blocks schematic, 198.9 ps at typ and at
most 392.7 ps (slow_cold); cin with the preamplifier extracted and the other blocks schematic,
34.03 fF at typ and at most 35.22 fF (fast_cold). Both cells are DRC clean and LVS matched.

## Status

The verdict of `signoff run signoff/kunslicer.toml` is SIGNOFF OPEN: every check that fails is
on the pending list, `signoff/pending`, which CI prints. The drawn blocks' configurations,
signoff/kunslicer_latch.toml and signoff/kunslicer_preamp.toml, end SIGNOFF PASS, with DRC, LVS
and extraction passing and their planted layout fault caught.

Open, and listed in signoff/pending:

- the project's own hysteresis row at slow_cold (0.9 to 1.6 mV with the core extracted, against
  +-0.5 mV), after seven recorded attempts (doc/failures.rst); the residual offset rows hold
  there with 1.25 mV at worst;
- the preamplifier's bandwidth budget of the plan (1.13 GHz at slow_cold with the core
  extracted, against 1.5 GHz); no row holds it, and the delay row is met;
- not built yet: the real-number model and its bench, the logic's self-checking bench around the
  model and its reset test, the OpenROAD flow of the logic, the planted faults of the model and
  the logic, the datasheet and the design note.

Only SIGNOFF PASS is signed off; kunslicer.toml ends SIGNOFF OPEN, so the slicer as a whole is
not signed off.

## Set-up and use

The project needs, on PATH: `signoff` (the sign-off command, a tool that the project needs and
does not contain; only its last line SIGNOFF PASS is a sign-off), ngspice 45 with vlnggen,
Verilator, KLayout with its Python module, Magic and Netgen (used by signoff for extraction and
LVS), make, git, patch and Python 3 with venv; and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. On a fresh machine:

    make system     # the main job: builds the logic and the layout, then the system bench at typ, 6 samples
    make test       # tests of the measurement scripts, the stimulus, the rule check and the logic

`.ci/run` installs what it uses, runs `make all`, `make test` and `make rulecheck`, then
`signoff run` on every configuration in `signoff/`: kunslicer.toml with all but two cores,
and the two drawn blocks' configurations beside it on one core each. It prints
`signoff/pending` at the end.

While designing, one bench at one corner:

    signoff sim signoff/kunslicer.toml BENCH --corner typ

Other targets: `make layout` (build/layout/*.gds, never committed), `make layout-png` (the
pictures in doc/), `make rulecheck` (the kit's LU.b and wide-metal spacing rules, measured by
layout/rulecheck.py), `make headroom` (VDS against VDSAT at every corner and crossing),
`make crossings` (the short benches at the crossings of bench/crossings.toml) and
`make doubled-loads` (the delay with every wire load doubled).

## Files

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block: kunslicer_preamp, kunslicer_latch, kunslicer_sr, kunslicer_trimdac, and the top kunslicer with its estimated wire loads |
| layout/ | kunslicer_layout.py, which draws the preamplifier and the latch from the kit's PCells; rulecheck.py, the project's check of LU.b and the wide-metal spacing rules |
| rtl/ | kunslicer_cal.sv, the calibration logic, and its d_cosim wrapper |
| tb/ | the vote-window test of the logic |
| bench/ | ngspice decks, one a row or record; the stimulus generator with its output (stim/); measure.py, the measurement of the transient benches; headroom.py; crossings.toml, the crossings of the corners; doubled_loads.sh |
| tests/ | tests of measure.py, the stimulus and rulecheck.py; own test inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the copied limits, kunslicer.toml (cells, benches, own rows, a planted fault), kunslicer_preamp.toml and kunslicer_latch.toml (the drawn blocks, one row each, a planted layout fault), pending |
| doc/ | design review (design_review.rst), design failures (failures.rst), latch and SR latch margins (margins.rst), preamplifier headroom and crossings (headroom.rst), layout (layout.rst) and its pictures |
