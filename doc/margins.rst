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
