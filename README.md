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

Two columns of figures, at each row's worst corner:

- **Schematic**: every block from its netlist with the estimated wire loads, from
  `signoff sim signoff/kunslicer.toml system trim delay delay2g kickback cin noise bandwidth
  --schematic -j 8` on commit SCHEMCOMMIT (not a sign-off run).
- **Core extracted**: the preamplifier and the latch extracted from their layouts (capacitance),
  the SR latch and the DAC schematic, from `signoff run signoff/kunslicer.toml` in the CI run
  named below. signoff labels these rows "on the schematic", since the SR latch, the DAC and the
  kit's cells stay SPICE; no figure here is fully extracted.

Rows with mismatch give the range of the samples, or the sigma where the row takes a sigma.
Both runs use the same benches and the same fixed mismatch seeds.

RESULTS_TABLE

## Status

STATUS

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
