# kunslicer

kunslicer is an offset-calibrated data slicer for the decision point of an optical-link
receiver, on IHP SG13G2 (sg13_lv devices, 1.2 V). It decides a 5 mV differential input within
450 ps at 1 GS/s and holds its input offset to 1.5 mV at the temperature of its start-up
calibration. A cascode preamplifier gives the input gain and keeps the latch's kickback off the
limiting amplifier in front of it; a StrongARM latch regenerates on the rising clock edge; an
SR latch holds the decision for the receiver's first flip-flop, and loads each latch output
with one inverter that is reset low in every precharge, so that the latch sees the same load
whatever the SR latch holds; a 6-bit current-steering DAC at the preamplifier outputs cancels
the offset. Its code is found at start-up by a successive-approximation search in
SystemVerilog, running at 250 MHz while the driver is squelched.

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
the blocks. A real-number SystemVerilog model (model/kunslicer_model.sv) with parameter sets
fitted to the core at each corner serves link simulations and the logic's own bench.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst); the reason for the cascode, in numbers,
is in the design note, [doc/design_note.rst](doc/design_note.rst).

## Results

Three kinds of figure, each at the row's worst corner:

- **Schematic**: every block from its netlist with the estimated wire loads, from
  `signoff sim signoff/kunslicer.toml system trim delay delay2g kickback cin noise bandwidth
  --schematic -j 8` on commit a539242 (not a sign-off run; the trim figures come from the trim
  bench of that commit, which searched the same codes in wider windows, and the system figures
  from the system bench of that commit).
- **Core extracted**: the preamplifier and the latch extracted from their layouts (capacitance),
  the SR latch and the DAC schematic, from `signoff run signoff/kunslicer.toml` in the CI run of
  3c80db3, and for the system, trim, kickback and start-up rows in the CI run of 0a90cd2 on two
  cores (below). The circuits of the two commits are the same; 0a90cd2 runs the system bench
  with the step control held to its tight deck, shorter trim and kickback benches, and the
  start-up bench. signoff labels these rows "on the schematic", since the SR latch, the DAC and
  the kit's cells stay SPICE; no figure here is fully extracted.
- **Model**: the real-number model at the parameter sets that the model bench fitted to the
  core-extracted runs, in the CI run of 3c80db3, and the records of `make model-records`
  (doc/model_records.rst).

Rows with mismatch give the range of the samples, or the sigma where the row takes a sigma.

| Row | Limit | Schematic, worst | Core extracted, typ / worst | Model |
|---|---|---|---|---|
| function_typ, function: PRBS-7 errors after calibration, 6 samples | 0 | 0 | 0 / 0 | |
| residual_offset, 6 samples | +-1.5 mV | -0.85 mV, slow_cold | -0.25 to 0.55 / 1.25 mV, slow_cold | 0.33 mV worst of one calibration a corner; -1.35 to 1.46 mV over 1000 seeds a corner with noise |
| trip_after_zero, trip_after_one (own), 6 samples | +-1.5 mV | -0.85 mV, slow_cold | -0.25 to 0.55 / 1.25 mV, slow_cold | |
| hysteresis (own), 6 samples | +-0.5 mV | 0.9 mV, slow_cold: **missed** | -0.1 to 0 / 1.6 mV, slow_cold: **missed**, pending | |
| startup (own): DAC bias within 1% after ibias steps on | 400 ns | 313 ns, slow_hot_lowres | 261 / 329 ns, slow_hot_lowres | |
| trim_range, 12 samples | at least 15 mV | 21.83 mV, slow_cold | 27.68 to 32.18 / 21.80 mV, slow_cold | 25.85 mV, slow_cold, no mismatch |
| trim_sigmas, 12 samples | at most 0.25 | 0.156, slow_cold | 0.127 / 0.139, slow_hot_lowres | |
| offset_sigma (reported), 12 samples | | 4.63 mV, slow_hot_lowres | 3.83 / 4.27 mV, slow_hot_lowres | |
| delay, 5 mV, 1 GS/s | 450 ps | 358.0 ps, slow_cold | 197.2 / 388.5 ps, slow_cold | 197.3 / 418.9 ps, slow_cold (model_own_delay) |
| model_delay, model against transistors | 15% | | | 0.02% typ, 6.9% slow_cold |
| kickback | 3 mV | 1.35 mV, fast_cold | 1.09 / 1.56 mV, fast_cold | |
| cin, 1 GHz | 40 fF | 32.45 fF, fast_cold | 34.01 / 35.19 fF, fast_cold | |
| power, typ | 1.5 mW | 0.464 mW | 0.473 mW | |
| delay_2g (stretch), typ | 250 ps | 187.6 ps | 201.7 ps | |
| noise (stretch), estimate from .noise | 0.8 mV rms | 0.701 mV, slow_hot_lowres | 0.498 / 0.621 mV, slow_hot_lowres | the same estimate, as its noise sigma |

The start-up row's schematic and core-extracted figures come from `signoff sim
signoff/kunslicer.toml startup --corner typ,slow_cold,slow_hot,fast_cold,slow_hot_lowres
--samples 0 -j 2` on commit b9bfa49 (with `--schematic` for the first); the datasheet gives the
whole table.

The calibration logic, in the CI run of 3c80db3: its self-checking bench around the model
(logic_bench) found 0 failures in 260 cases; the reset test in Icarus (logic_reset) found 0
unknown output bits, and 0 wrong values or late done (logic_reset_sequence, own); the stock
OpenROAD flow at 250 MHz left 0.563 ns of setup slack at the slow corner (with the kit's maximum
extraction rules) and 0.103 ns of hold slack at the fast corner, both with a 5% derate, and 0
routing violations.

repeat_changes, the trim bench's check that a sample keeps its mismatch across its runs, was 0
in all 60 trim runs of the CI runs of 3c80db3 and 0a90cd2. The drawn blocks' own configurations, with one row
each at the five corners: delay with the latch extracted, at most 392.7 ps (slow_cold); cin with
the preamplifier extracted, at most 35.22 fF (fast_cold). Both cells are DRC clean and LVS
matched.

### Run time

CI must fit a machine of 2 cores. `.ci/run` ran on clean clones, each with a read-only copy of
../shared beside it, CI=true and an empty HOME, side by side on one 8-core machine on
2026-12-26: commit 0a90cd2 pinned to two cores (`taskset -c 2,3 .ci/run`) and the reference
commit d22be4a pinned to two others (`taskset -c 0,1`), both started together. Times are from
/usr/bin/time -v.

| Commit | Cores | Wall time | User time | Exit |
|---|---|---|---|---|
| d22be4a (reference) | 2 | 85 min 40 s | 10129 s (168.8 CPU-minutes) | 1 (only its lock check: the three limits files locked after it are not in it) |
| 0a90cd2 | 2 | 47 min 56 s | 5610 s (93.5 CPU-minutes) | 0 |

The run of 0a90cd2 ended SIGNOFF OPEN on kunslicer.toml (2840 s; only the pending hysteresis
row fails; lock passed; three planted faults caught) and SIGNOFF PASS on kunslicer_latch.toml
(152 s) and kunslicer_preamp.toml (48 s); make test passed 123 Python tests and 20 vote-window
cases, and make rulecheck passed. The budget is 60% of the reference's user time, 6077 s,
and this run took 55.4%: met, with 467 s to spare. The reference ran on alone for the last 37
minutes of its run, after 0a90cd2 had ended. The commits after 0a90cd2 change documents,
signoff/pending and one test of bench/trim_reference.py only. A whole run of a81e0a4 on a clean
clone, on all 8 cores of the same machine, ended the same way with exit 0 in 17 min 43 s of
wall time and 5942 s of user time. A whole run of 0768aed, which changes documents and
signoff/pending only, on a clean clone with an empty HOME and all 8 cores of a machine of a
later session (not side by side with the runs above), ended the same way (SIGNOFF OPEN on
kunslicer.toml with only the hysteresis row failing, SIGNOFF PASS on the two drawn blocks, the
same core-extracted worst figures as the table) with exit 0 in 17 min 12 s of wall time and
5777 s of user time.

Three benches changed against the last two-core run (fa5a48e, 6114 s against 9789 s for
d22be4a on another machine, 62.5%), each held to a tight deck at gear, reltol 1e-4 and trtol 1
at every corner on samples 1 and 2, and recorded in doc/failures.rst:

| Bench | Change | CPU a run, side by side |
|---|---|---|
| system (30 runs) | trtol 1 from the last counted comparison through the staircases, so that the trip points follow the tight deck ("System bench's step control moved trip points") | about 15% more |
| trim (60 runs) | narrower windows on the tight deck's bisection cells, the clock edge at 20 ps and noopiter, with the step control unchanged ("Trim bench too long for a two-core CI") | 38.9% less |
| kickback (5 runs) | three input levels of 4 ns in place of 10 ns ("Kickback bench longer than its figure needs") | 58% less |

The system bench had earlier come down by about 60% a run against d22be4a (doc/failures.rst,
"System bench too slow for CI"). An earlier CI run of 3c80db3 on 8 cores took 28 min 7 s of
wall time and 9290 s of user time.

## Status

The verdict of `signoff run signoff/kunslicer.toml` is SIGNOFF OPEN: every check that fails is
on the pending list, `signoff/pending`, which CI prints. The drawn blocks' configurations end
SIGNOFF PASS. Four planted faults are caught: a slow SR latch pull-up (delay), a narrow latch
regeneration pair drawn through the layout script (the model's own delay), one discarded
decision instead of two in the logic (logic_bench), and a miswired latch finger (LVS, in the
latch's configuration).

Open, and listed in signoff/pending:

- the project's own hysteresis row at slow_cold (0.9 to 1.6 mV with the core extracted, against
  +-0.5 mV), after eight recorded attempts (doc/failures.rst); the residual offset rows hold
  there with 1.25 mV at worst. The eighth, a latch whose evaluation a delayed clock stretches,
  mended slow_cold but gave -0.2 to -0.5 mV at the hot corners and a residual offset of 1.55 mV
  at slow_hot_lowres (CI run of 81d9b06), so it was taken out again (doc/margins.rst);
- the design's own preamplifier bandwidth budget (1.13 GHz at slow_cold with the core
  extracted, against 1.5 GHz); no row holds it, three recorded attempts each slowed the decision,
  and the delay row is met;
- parts not built yet: the SR latch, the DAC and the top drawn with their configurations (the
  locked limits kunslicer_sr, kunslicer_trimdac and kunslicer_macro are copied and wait for
  them), the calibration under noise (sequential votes and the logic's directed vote test), the
  model's hysteresis window and its row, the temperature record (a calibration at one end of
  the temperature range, measured at the other with the code held, fails the residual offset
  limit; the largest change of temperature that a code tolerates is not measured), and the
  second slicer for edge sampling.

The search needs a settled DAC bias: the datasheet asks for ibias to be on at least 400 ns
before rst_n is released, the own row startup holds the settling time to that, and
`make startup-system` ran a whole calibration at that minimum time (datasheet, Start-up).

Only SIGNOFF PASS is signed off; kunslicer.toml ends SIGNOFF OPEN, so the slicer as a whole is
not signed off.

## Set-up and use

The project needs, on PATH: `signoff` (the sign-off command, a tool that the project needs and
does not contain; only its last line SIGNOFF PASS is a sign-off), ngspice 45 with vlnggen,
Verilator, Icarus Verilog (iverilog, vvp), OpenROAD and Yosys with OpenROAD-flow-scripts in
`$FLOW_HOME`, KLayout with its Python module, Magic and Netgen (used by signoff for extraction
and LVS), make, git, patch and Python 3 with venv; and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. On a fresh machine:

    make system     # the main job: builds the logic and the layout, then the system bench at typ, 6 samples
    make test       # tests of the measurement scripts, the model, the stimulus, the rule check and the logic

`.ci/run` installs what it uses, runs `make all`, `make test` and `make rulecheck`, then
`signoff run` on every configuration in `signoff/`: kunslicer.toml with all but two cores,
and the two drawn blocks' configurations beside it on one core each. It prints
`signoff/pending` at the end.

While designing, one bench at one corner:

    signoff sim signoff/kunslicer.toml BENCH --corner typ

Other targets: `make layout` (build/layout/*.gds, never committed), `make layout-png` (the
pictures in doc/), `make rulecheck` (the kit's LU.b and wide-metal spacing rules, measured by
layout/rulecheck.py), `make headroom` (VDS against VDSAT at every corner and crossing),
`make crossings` (the short benches at the crossings of bench/crossings.toml),
`make trim-reference` (the trim bench against its tight deck, bench/trim_tight.sp, at the five
corners on two samples, with the CPU time of each),
`make doubled-loads` (the delay with every wire load doubled), `make flow` (the logic through
OpenROAD), `make model-params` (the model bench at the five corners, and the parameter sets in
model/params/), `make model-records` (trim transfer and 1000 seeded calibrations a corner on the
model), `make startup-system` (the system bench at slow_cold with ibias stepped on and rst_n
released 400 ns later, beside the same run from an operating point), `make system-reference`
(the system bench against its tight deck at the five corners, samples 1 and 2), `make plots` (the datasheet's plots, with matplotlib in its own venv) and
`make cascode-note` (the design note's comparison with plain pairs).

## Files

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block: kunslicer_preamp, kunslicer_latch, kunslicer_sr, kunslicer_trimdac, and the top kunslicer with its estimated wire loads |
| layout/ | kunslicer_layout.py, which draws the preamplifier and the latch from the kit's PCells; rulecheck.py, the project's check of LU.b and the wide-metal spacing rules |
| rtl/ | kunslicer_cal.sv, the calibration logic, and its d_cosim wrapper |
| model/ | kunslicer_model.sv, the real-number model; params/, its parameter sets, made by `make model-params` |
| tb/ | the logic's self-checking bench around the model (cal_bench), its reset test (cal_reset) and the vote-window test |
| flow/ | the ORFS configuration, SDC, track and routing settings, and run.sh, which runs the flow and times it |
| bench/ | ngspice decks, one a row or record; the stimulus generator with its output (stim/); measure.py, the measurement of the transient benches; system_reference.py, the system bench against its tight deck; headroom.py; crossings.toml, the crossings of the corners; doubled_loads.sh; model/, the model bench and the model's records; cascode/, the design note's plain pairs |
| tests/ | tests of measure.py, system_reference.py, the model fit, the model, the stimulus and rulecheck.py; own test inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the copied limits, kunslicer.toml (cells, benches, own rows, planted faults), kunslicer_preamp.toml and kunslicer_latch.toml (the drawn blocks, one row each, a planted layout fault), pending |
| doc/ | datasheet, design note, model records, design review, design failures, latch and SR latch margins, preamplifier headroom and crossings, layout, the pictures and plots.py |
