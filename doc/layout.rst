Layout of the preamplifier and latch
====================================

The preamplifier (kunslicer_preamp) and the StrongARM latch (kunslicer_latch) are drawn by one
KLayout script, layout/kunslicer_layout.py, from the kit's PCells (library SG13_dev). ``make
layout`` runs it and writes build/layout/kunslicer_preamp.gds and kunslicer_latch.gds, which are
never committed. The SR latch and the trim DAC stay schematic with their estimated wire loads.

The script reads every device size from the netlists (netlist/kunslicer_preamp.spice and
kunslicer_latch.spice), by the name of the device that each drawn role stands for, so a size is
written in one place. Only the drawing's own choices are in the script: the mirror rows of six
fingers and the DAC bias in two units.

Floorplan
---------

The preamplifier is a stack of device rows. A row holds its devices side by side on one
baseline, and every net of the row has its own horizontal Metal2 track: source and drain tracks
run over the active area, and gate tracks run below the gate bar. Each Metal1 strip of a device
is run up or down to the track of its net, where a via lands it. Vertical Metal3 spines join the
tracks of one net in different rows, and the ports are labelled on the spines (Metal3 pin and
text). A substrate tie strip (ptap1) lies between neighbouring rows, and a ptap1 guard ring on
vss surrounds the block. PMOS rows sit in one NWell with ntap1 ties.

The latch is drawn in a tighter style of its own (see Latch below), because the tracks and
spines put about 8 fF on each of its outputs.

.. image:: kunslicer_preamp.png
   :width: 45%

.. image:: kunslicer_latch.png
   :width: 45%

The pictures were made by ``make layout-png``.

Preamplifier
------------

From the bottom: the DAC bias mirror (two units of seven 6 um fingers, with the cascode bias
replica ahead of the first), the level-shift resistor lying along the block, the tail mirror in
two rows (reference and split units spread through the tail units, six 2.5 um fingers each),
the PMOS mirror of the DAC bias in its own well, the input pair with the cascodes stacked on it,
the load and feed resistors, and the two 0.5 pF MIM capacitors.

The input pair is one row, ABBA between dummies, in units of two 2.5 um fingers. Each unit has
its own cascode unit (one 4 um finger) right above it, placed so that the cascode's source strip
continues the pair's drain strip. The two are joined by a straight Metal1 run 0.95 um long, and
the cascode gate is contacted below its active area, beside that run, on a casc track in the
gap. Each end of the row holds a well with a tap and a bleed pair, drawn alike at both ends
(tap, drain_n unit, drain_p unit, sources outside), so that the drain_n and drain_p tracks come
out exactly as long. These two tracks join the A units and the B units, and neither net has a
spine. They run along the bottom and the top of the pair with the tail track halfway between,
since tail is quiet for a differential signal. The dummies are tied to vss through their own
gate bars, so no vss track runs over the pair. Each bleed pair has its own short vdd track,
and the right one is taken up to the supply track of the loads by a Metal3 riser at the end
of the row, away from the outputs.

The outputs rise straight up from the cascode drains to two Metal2 tracks just above the
cascodes, 1.26 um apart. Both span the same four columns. The two loads stand on the tracks
above the first two columns, so each output runs in one Metal1 line from its cascode drain to
the bottom pad of its load. The output ports are labelled on these tracks (Metal2 pin and
text). The feed resistor stands at the left end of the load row, away from the outputs.

The inputs keep the scheme of the first layout. Each gate of the pair goes straight up to
Metal4 through a via stack, and one Metal4 line a net (0.2 um wide) joins the gates: inp at the
gate bars, inn 0.97 um lower, with the vss gate track of the dummies on Metal2 between them.
The inp line ends at the left of the pair and the inn line at the right, where the ports are
labelled on Metal4.

The remaining spines are on the left edge, in this order outward from the block: vss, casc,
vdd, nbias, ibias, tail, replica and pmirror.

The wiring of the signal nets, from the extracted netlist (``signoff extract
signoff/kunslicer_preamp.toml kunslicer_preamp``, build/extracted/kunslicer_preamp.spice):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - inp
     - 2.77
     - vss 1.48, drain_n 0.55, inn 0.36, tail 0.19
   * - inn
     - 2.68
     - vss 1.59, inp 0.36, drain_p 0.25, pmirror 0.21
   * - drain_n
     - 5.96
     - tail 1.44, vss 1.30, vdd 0.91, inp 0.55, outn 0.54, drain_p 0.51
   * - drain_p
     - 5.88
     - tail 1.51, casc 1.04, vdd 0.98, vss 0.65, outp 0.63, drain_n 0.51
   * - outp
     - 2.09
     - vss 0.77, drain_p 0.63, outn 0.39, casc 0.14
   * - outn
     - 1.98
     - vss 0.68, drain_n 0.54, outp 0.39, casc 0.21

The coupling of each output to its drain net (0.54 and 0.63 fF) lies between the Metal1 strips
of the cascode units themselves. drain_p sees the casc track in the gap above the pair, and
drain_n the inp gate line below it, in about equal parts.

Latch
-----

The two halves of the latch are mirror images about a vertical centre line, and clk runs up
that line on Metal3, from the tail's gate bar at the bottom to the clock line on Metal2 above
the PMOS devices. From the bottom:

- the clocked tail, its three drain strips joined by a Metal2 track over the device and its
  sources brought out to the guard ring on Metal2,
- the input lines, inp above inn, on Metal2,
- the input pair in one diffusion of eight 1.5 um fingers (AABBAABB). The tail's drains sit
  straight under the pair's inner sources, and the two outer sources go down to the tail track
  on Metal1. Both inputs are contacted 0.33 um under the pair, every gate contact at the same
  height, and drop on Metal1 to their lines,
- the tracks of dp and dn, one short Metal2 track each,
- one column on each side with the cross-coupled NMOS, the cross-coupled PMOS above it and the
  output precharge stacked on that. Their drains lie on one vertical Metal1 line, which is the
  output, and the PMOS supplies are joined straight up on Metal1 too,
- the equaliser on the centre line, and the node precharge beside each column, reached from the
  outer NMOS strip by a 0.55 um Metal1 jog,
- the well ties at both ends of the PMOS row, and a vdd line on Metal2 across it.

The inner strip of each cross-coupled NMOS lies over a drain of the pair, so dp (and dn) is a
Metal1 strip from one device to the other plus a Metal2 track to the second pair drain and the
outer NMOS strip. The gates of a column have a poly bar on each device, joined in poly along the
inner finger. The other side's output reaches them by one Metal2 line across the centre line.
The two crossings are 0.9 um apart and sit low in the 2.3 um gap between the NMOS and the
PMOS, because the upper one took extra load from the well edge.

The ports are labelled in the top cell:

==============  =======  ==========================================
Port            Metal    Labelled on
==============  =======  ==========================================
outp_n, outn_n  Metal1   the output column, just above the NMOS
inp, inn        Metal2   their lines under the pair
clk             Metal3   the centre line
vdd             Metal2   the line across the PMOS row
vss             Metal1   the guard ring
==============  =======  ==========================================

Sizes and results
-----------------

Both cells are DRC clean in the kit's KLayout deck and match their netlists in LVS. The
extracted rows, at each corner:

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Row
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - slow_hot_lowres
     - Limit
   * - kunslicer_preamp
     - 63.7 x 85.0
     - cin (fF)
     - 34.03
     - 33.99
     - 34.05
     - 35.22
     - 33.05
     - at most 40
   * - kunslicer_latch
     - 15.0 x 16.1
     - delay (ps)
     - 198.9
     - 392.7
     - 353.9
     - 120.4
     - 373.6
     - at most 450

The figures come from the CI run of 584fdd3, where .ci/run runs
``signoff run signoff/kunslicer_preamp.toml -j 1`` and ``signoff run
signoff/kunslicer_latch.toml -j 1`` after ``make layout``, since signoff does not build the
layout. In these configurations the one drawn cell is extracted and the other blocks are
schematic. The latch's worst corner is 12 ps under the 405 ps that we aim for as a layout
margin. Its delay is the slower of the two decisions, which differ by 35 ps at slow_cold in this
bench (392.7 ps rising, 358.0 ps falling). With both cells extracted in kunslicer.toml, the same
CI run gave a delay of 388.5 ps at slow_cold, and cin of 35.19 fF at fast_cold.

The latch's nets carry the wiring below, summed per net from build/extracted/kunslicer_latch.spice
after ``signoff extract signoff/kunslicer_latch.toml kunslicer_latch``. The whole cell has
17.4 fF (``kunslicer_latch.wiring_fF`` in the sign-off run), against about 8 fF on each output
alone in the track and spine style.

==================  ===========  ===========
Nets                First (fF)   Second (fF)
==================  ===========  ===========
outp_n, outn_n      2.79         2.75
dp, dn              2.33         2.32
inp, inn            1.50         1.83
tail                5.22
clk                 4.23
==================  ===========  ===========

The figures below, up to the bandwidth bench, were run on the latch branch (commit 71a3eb4),
with the first preamplifier layout; the preamplifier was redrawn after that, and the README
gives the figures of the present layout. In the whole slicer (signoff/kunslicer.toml,
preamplifier and latch extracted, SR latch and DAC schematic) ``signoff sim
signoff/kunslicer.toml delay kickback --corner
typ,slow_cold,slow_hot,fast_cold,slow_hot_lowres -j 2`` and ``signoff sim signoff/kunslicer.toml
delay2g --corner typ`` give:

===============  ==========  ==========
Corner           Delay       Kickback
===============  ==========  ==========
typ              196.6 ps    1.34 mV
slow_cold        367.1 ps    0.73 mV
slow_hot         359.8 ps    0.75 mV
fast_cold        120.2 ps    2.08 mV
slow_hot_lowres  349.6 ps    0.81 mV
===============  ==========  ==========

The limits are 450 ps and 3 mV. Here the two decisions differ by 5 ps at most. At 2 GS/s
(delay2g, typ) the delay is 203.9 ps, against the 250 ps stretch row, and ``signoff sim
signoff/kunslicer.toml cin --corner typ`` gives 35.3 fF of input capacitance (at most 40 fF).
``signoff sim signoff/kunslicer.toml hysteresis --corner slow_cold --samples 0`` gives 1.25 mV
(trip points +0.51 mV after a 0 and -0.74 mV after a 1), against 0.99 mV on the schematic and
the +-0.5 mV target, which is not met (doc/failures.rst).

The bandwidth bench (bench/bandwidth.sp, not a row) drives the slicer differentially behind
the harness's 1 kohm resistors at code 31 with the clock low. It prints the low-frequency gain
from the sources to outp minus outn, and the -3 dB bandwidth, and needs no device names, so it
runs on the extracted preamplifier. On the schematic it gives the same 1.383 GHz at slow_cold
as the headroom bench, in signoff/kunslicer.toml and in bench/crossings.toml alike. The
1.50 GHz of the headroom record was measured before the latch speed-up, whose input pair went
from 3 um to 6 um. The same run with the earlier latch netlist put back gives 1.504 GHz.

On the preamplifier branch (commit 36a1c7c, the redrawn preamplifier with the latch before its
compact redraw), in the whole slicer (signoff/kunslicer.toml, preamplifier and latch extracted,
SR latch and DAC schematic), ``signoff sim signoff/kunslicer.toml bandwidth cin kickback --corner
typ,slow_cold,fast_cold -j 2`` gives the extracted column below. The schematic bandwidth comes
from ``signoff sim signoff/kunslicer.toml bandwidth --corner CORNER --samples 0 --schematic``
(slow_cold alone, then typ and fast_cold).

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic
     - Extracted
     - Limit
   * - bandwidth
     - typ
     - 1.480 GHz
     - 1.327 GHz
     -
   * - bandwidth
     - slow_cold
     - 1.383 GHz
     - 1.234 GHz
     - budget at least 1.5 GHz
   * - bandwidth
     - fast_cold
     - 1.630 GHz
     - 1.479 GHz
     -
   * - gain
     - typ, slow_cold, fast_cold
     - 2.70, 2.82, 2.85
     - 2.70, 2.82, 2.85
     -
   * - cin
     - typ, slow_cold, fast_cold
     - fast_cold 32.45 fF
     - 34.05, 34.00, 35.23 fF
     - at most 40 fF
   * - kickback
     - typ, slow_cold, fast_cold
     -
     - 0.43, 0.25, 0.65 mV
     - at most 3 mV
   * - delay (layout before the re-bias)
     - typ
     - 228 ps
     - 314.2 ps
     -

On that branch the drawn wiring cost 11% of the bandwidth at slow_cold, against 36% in the
first layout at these sizes. Both figures, and the budget of 1.5 GHz, include the latch's gate
load and the DAC. doc/failures.rst shows where the rest goes. With the compact latch merged
(commit 0d9fc83) the extracted bandwidth at slow_cold is 1.13 GHz; the cause of that further
drop was not looked into.

Own rule check
--------------

``make rulecheck`` runs layout/rulecheck.py on both cells. It measures two of the kit's rules
that the KLayout deck does not hold for us: every part of an N+ area outside a well lies within
20 um of a substrate tie (LU.b), and the space beside wide lines.

.. list-table::
   :header-rows: 1

   * - Layer
     - Wider than (um)
     - Parallel run above (um)
     - Least space (um)
   * - Metal1
     - 0.3
     - 1
     - 0.22
   * - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - Metal1 to Metal5
     - 10
     - 10
     - 0.6
   * - TopMetal2
     - 5
     - 50
     - 5

It prints one figure a rule and a cell, and exits non-zero on a violation, a missing or
unreadable file, or a layout without the Activ, Cont, pSD or Metal1 layer. Its tests
(tests/test_rulecheck.py, in ``make test``) draw layouts a few shapes large, just inside and
just outside each rule.
