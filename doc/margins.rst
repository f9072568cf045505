Latch and SR latch margins
==========================

The StrongARM latch regenerates on the rising clock edge and the SR latch holds the decision
for the receiver's flip-flop. Before layout, the latch was made faster and the SR latch's load
was taken off the latch outputs. All figures here are from the schematic with the estimated wire
loads, unless a row says otherwise.

Design
------

The input pair sets how fast the latch outputs fall, so it was widened to 6 um with a 12 um
tail. Regeneration starts sooner, and the 5 mV decision at slow_hot reaches q about 50 ps
earlier. A wider pair would be faster still, but its kickback grows with it. The cross-coupled
NMOS are at l=0.18 um, which gave a shorter delay than 0.13, 0.22 and 0.25 um. Near threshold
the kit's reverse short-channel effect gives the longer device more current, and above 0.18 um
its gate load costs more than that gains. The precharge devices and the equaliser were widened with the
latch, so that the outputs are still reset within the 250 ps low phase at 2 GS/s.

Each latch output drives one inverter in the SR latch and nothing else. The inverter is reset
low in every precharge, so the latch sees the same load whatever the SR latch holds. The
pull-down of q is gated by the inverter of the other side, and the pull-up of q by a second
inverter. q therefore rises one stage later than it falls, and the drivers are sized to make up
for that stage.

Latch devices (kunslicer_latch):

=========  ==================  ======  ======  ==  =================
Device     Role                W (um)  L (um)  ng  Finger width (um)
=========  ==================  ======  ======  ==  =================
XMtail     clocked tail        12      0.13    6   2
XM1, XM2   input pair          6       0.13    4   1.5
XM3, XM4   cross-coupled NMOS  3       0.18    2   1.5
XM5, XM6   cross-coupled PMOS  0.8     0.13    2   0.4
XM7, XM8   output precharge    1       0.13    1   1
XM9, XM10  internal precharge  0.6     0.13    1   0.6
XM11       equaliser           1.2     0.13    1   1.2
=========  ==================  ======  ======  ==  =================

SR latch devices (kunslicer_sr):

===========================  ======================  =======  =======  ====
Device                       Role                    W (um)   L (um)   ng
===========================  ======================  =======  =======  ====
XMsp, XMrp / XMsn, XMrn      input inverters         1.6/0.5  0.13     1
XMup, XMvp / XMun, XMvn      pull-up drivers         0.3/2    0.13     1
XMqp, XMbp                   q and qb pull-up        2.4      0.13     1
XMqn, XMbn                   q and qb pull-down      1.2      0.13     1
XMkqp, XMkbp / XMkqn, XMkbn  keepers                 0.3/0.3  0.13     1
===========================  ======================  =======  =======  ====

Evaluation window (tried, not kept)
-----------------------------------

At 1 GS/s the clock is high for about 0.47 ns. At slow_cold (ss, 1.08 V, -20 C) the latch
outputs are still linear in the input within about +-2 mV when the clock falls, the SR latch then
keeps its last state, and the trip point moves by 0.9 to 1.6 mV with the last decision. We tried
a latch that evaluates for longer without any gate between the clk pin and the tail on the
rising edge (commits ad5bcca to fd4896f, merged in 9f78836). It mended slow_cold but moved the
hysteresis of the hot corners the other way, and it was taken out again (doc/failures.rst,
"Evaluation window stretched by a delayed clock"). This section records the design and its
runs.

A NAND of clk and rate1g (the inverse of a static pin rate2g) and a strong inverter made
clk_late, a copy of the clock delayed by 118 ps at typ and 185 ps at slow_cold on its fall.
clk_late drove a second tail device (XMtail_late) in parallel with the clocked tail, and the
vdd-side device of every precharge pair, which became two PMOS in series with the clk device at
the node. The equaliser was three PMOS in series (clk, clk_late, clk), since a single clk device
would short the outputs during the stretch. The evaluation lasted until clk_late fell, about
0.61 ns at typ and 0.67 ns at slow_cold, and the precharge got the remaining 330 to 430 ps. With
rate2g high clk_late stayed low and the latch was a plain StrongARM again, for the 250 ps low
phase at 2 GS/s.

We compared this with a double-tail latch, whose regeneration does not rely on PMOS below
threshold, each with its whole clock path from the harness's sg13g2_buf_4, on the schematic.
Delay is at 5 mV (delay bench), hysteresis from the hysteresis bench without mismatch, and the
clock-pin load is the charge drawn on a rising edge over vdd, for the latch alone (a plain
ngspice deck with the kit's corner libraries, not a signoff run).

==============================  ==========  ========  =========  ========  =========  ===============  ============
Latch, schematic                Hysteresis  Delay     Delay      Delay     Delay      Delay            Clock pin,
                                slow_cold   typ       slow_cold  slow_hot  fast_cold  slow_hot_lowres  typ
==============================  ==========  ========  =========  ========  =========  ===============  ============
no stretch (e97050f)            0.977 mV    186.5 ps  358.0 ps   326.9 ps  115.4 ps   338.9 ps         25.4 fF
delayed clock (ad5bcca)         0.117 mV    195.2 ps  347.9 ps   334.4 ps  121.6 ps   345.1 ps         44.0 fF
double-tail (copy)              0.605 mV    251.9 ps  554.4 ps   470.1 ps  163.7 ps   486.2 ps         32.6 fF
==============================  ==========  ========  =========  ========  =========  ===============  ============

The double-tail's second stage sits with both devices near threshold behind its PMOS tail at
1.08 V and -20 C, so it regenerates no faster than the StrongARM there, and it misses the delay
row. The delayed clock was the one drawn and run in the whole slicer. Commands:
``signoff sim signoff/kunslicer.toml delay hysteresis --schematic --corner
typ,slow_cold,slow_hot,fast_cold,slow_hot_lowres --samples 0`` on each commit or copy.

The stretched latch on ad5bcca (schematic, the same commands with kickback and cin, and the hysteresis bench with
``--samples 3`` at slow_cold):

===============  ==========  ==========  =========  ========  ===================  ============
Corner           Delay       Power       Kickback   cin       Hysteresis, nominal  Delay, 2 mV
===============  ==========  ==========  =========  ========  ===================  ============
typ              195.2 ps    0.630 mW    0.90 mV    31.1 fF   0.000 mV             219.9 ps
slow_cold        347.9 ps    0.476 mW    0.55 mV    31.0 fF   0.117 mV             453.6 ps
slow_hot         334.4 ps    0.510 mW    0.66 mV    31.1 fF   -0.107 mV            397.0 ps
fast_cold        121.6 ps    0.788 mW    1.28 mV    32.5 fF   0.010 mV             134.1 ps
slow_hot_lowres  345.1 ps    0.501 mW    0.60 mV    30.0 fF   -0.127 mV            407.4 ps
===============  ==========  ==========  =========  ========  ===================  ============

With mismatch at slow_cold the hysteresis bench gave 0.117, 0.078 and 0.107 mV for samples 1 to
3. The stretch costs about 0.16 mW at typ, mostly in the wider precharge and the clock chain.

At 2 mV and slow_cold the decision is complete well inside the window. From the clock's rising
edge (a copy of the delay bench at +-2 mV with clk_late and the latch and SR nodes saved,
schematic, ad5bcca), the SR latch's inputs cross half the supply at 331 and 355 ps, q crosses
50% at 421 and 454 ps and settles (90% and 10%) at 443 and 473 ps, clk falls at 484 ps and
clk_late at 669 ps. q has settled about 196 ps before the evaluation ends.

At 250 MHz the high phase is 2 ns, so the stretch plays no part in the calibration. A copy of
the hysteresis bench clocked at 250 MHz gave 0 mV at slow_cold and slow_hot and a slow_cold trip
point of 0.210 mV, against 0.190 mV without the stretch.

The latch with its delayed clock was drawn (16.4 x 29.1 um), and its own configuration ended
SIGNOFF PASS on cc9347e, with 370.8 ps at slow_cold and 371.2 ps at slow_hot_lowres. In the whole
slicer with the core extracted (CI run of 81d9b06) the system bench gave 0.1 to 0.3 mV of
hysteresis at slow_cold, but -0.2 to -0.5 mV at slow_hot and slow_hot_lowres, and a residual
offset of 1.55 mV at slow_hot_lowres sample 6, past the specification's 1.5 mV.

Delay, power and kickback
-------------------------

Delay is from the clock edge to q, 50% to 50%, at 5 mV and 1 GS/s, the worse of both edges.
The figures come from
``signoff sim signoff/kunslicer.toml delay kickback --corner typ,slow_cold,slow_hot,fast_cold,slow_hot_lowres -j 2``.

===============  ==========  ==========  ==========
Corner           Delay       Power       Kickback
===============  ==========  ==========  ==========
typ              194.0 ps    0.492 mW    1.07 mV
slow_cold        360.6 ps    0.374 mW    0.50 mV
slow_hot         353.5 ps    0.408 mW    0.68 mV
fast_cold        118.5 ps    0.606 mW    1.90 mV
slow_hot_lowres  344.4 ps    0.399 mW    0.60 mV
===============  ==========  ==========  ==========

The first cut gave 405.5 ps at slow_hot, 418.9 ps at slow_hot_lowres, 0.41 mW at typ and
0.97 mV of kickback at fast_cold. The input capacitance did not grow with the latch pair:
``signoff sim signoff/kunslicer.toml cin --corner typ,slow_cold,slow_hot,fast_cold,slow_hot_lowres -j 2``
gives 27.7 to 29.5 fF, the most at fast_cold. At 2 GS/s,
``signoff sim signoff/kunslicer.toml delay2g --corner typ`` gives 192.6 ps (229.6 ps before).
In a copy of that run with the latch outputs saved, they are 0.61 mV apart 60 ps before the
next rising edge.

The delay2g row is held at typ only. The same bench at slow_hot
(``signoff sim signoff/kunslicer.toml delay2g --corner slow_hot``) gives 345.1 ps, with q
following the input in every cycle.

Doubled wire loads
------------------

The layout must fit inside the estimated wire loads with room to spare. ``make doubled-loads``
(bench/doubled_loads.sh) copies netlist/, bench/ and signoff/ into build/doubled/, doubles the
c= value of every cparasitic there (19 elements), and runs
``signoff sim signoff/kunslicer.toml delay --corner slow_hot,slow_hot_lowres -j 2`` from that
copy, with its runs in build/doubled_run/.

===============  ================  =================
Corner           Estimated loads   Every load doubled
===============  ================  =================
slow_hot         353.5 ps          380.8 ps
slow_hot_lowres  344.4 ps          370.5 ps
===============  ================  =================

The first cut gave 484.4 ps at slow_hot with every load doubled.

Hysteresis
----------

Hysteresis is the trip point after a 0 minus the trip point after a 1. bench/hysteresis.sp
finds both by bisection, one cycle after three cycles of the test level plus or minus 5 mV,
without calibration. The system bench reports it as hysteresis_mv from its two staircases,
after calibration.

==========================================  ========  =========  ========  =========  ===============
Run                                         typ       slow_cold  slow_hot  fast_cold  slow_hot_lowres
==========================================  ========  =========  ========  =========  ===============
hysteresis bench, first cut                 not run   1.86 mV    not run   -0.96 mV   not run
hysteresis bench, now                       0.02 mV   0.99 mV    0.16 mV   0.01 mV    0.22 mV
system bench, first cut (CI run, 6 seeds)   -0.6 to   1.0 to     not run   -1.0 to    not run
                                            -0.5 mV   1.7 mV               -0.8 mV
system bench, now (2 seeds)                 not run   0.8 and    not run   0 and 0    not run
                                                      1.2 mV
==========================================  ========  =========  ========  =========  ===============

The bench rows come from
``signoff sim signoff/kunslicer.toml hysteresis --corner typ,slow_cold,slow_hot,fast_cold,slow_hot_lowres --samples 0 -j 2``
and the system rows from
``signoff sim signoff/kunslicer.toml system --corner slow_cold --samples 2 -j 2`` and the same at
fast_cold, after ``make all``. The first-cut system figures are those of the CI run named in the
README. In the system runs PRBS-7 had no error, and the residual offset was -0.85 and -0.65 mV at
slow_cold and -0.45 and -0.05 mV at fast_cold.

The state-dependent load is gone, which was the whole hysteresis at fast_cold. At slow_cold
about 1 mV remains and is out of the +-0.5 mV target. It comes from decisions that are not
complete when the clock falls. Within about 0.5 mV of the trip point, the latch outputs are still
near 0.45 to 0.5 V and 100 mV apart at the falling edge, and the SR latch keeps its last state.
The attempts to shorten that window are recorded in doc/failures.rst.

The SR latch's input inverters switch at a high threshold, and at fast_cold the winner's lowest
point comes close to it. In a copy of the fast_cold delay run with the SR latch's nodes saved,
the winner fell to 0.64 V and the other inverter's output rose to 0.44 V for a moment, without
moving q. That margin should be checked again on the extracted latch.
