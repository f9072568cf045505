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

@RESULTS@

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
