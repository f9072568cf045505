Layout of the preamplifier and latch
====================================

The preamplifier (kunslicer_preamp) and the StrongARM latch (kunslicer_latch) are drawn by one
KLayout script, layout/kunslicer_layout.py, from the kit's PCells (library SG13_dev). ``make
layout`` runs it and writes build/layout/kunslicer_preamp.gds and kunslicer_latch.gds, which are
never committed. The SR latch and the trim DAC stay schematic with their estimated wire loads.

Every size is in one table at the top of the script for each cell (PREAMP, LATCH), copied from
the netlists. A size change in a netlist must be made in that table too, or LVS will fail.

Floorplan
---------

Each block is a stack of device rows. A row holds its devices side by side on one baseline,
and every net of the row has its own horizontal Metal2 track: source and drain tracks run over
the active area, and gate tracks run below the gate bar. Each Metal1 strip of a device is run
up or down to the track of its net, where a via lands it. Vertical Metal3 spines join the tracks
of one net in different rows, and the ports are labelled on the spines (Metal3 pin and text).
A substrate tie strip (ptap1) lies between neighbouring rows, and a ptap1 guard ring on vss
surrounds the block. PMOS rows sit in one NWell with ntap1 ties.

.. image:: kunslicer_preamp.png
   :width: 45%

.. image:: kunslicer_latch.png
   :width: 45%

The pictures were made by ``make layout-png``.

Preamplifier
------------

From the bottom: the DAC bias mirror (two units of seven 6 um fingers), the level-shift
resistor lying along the block, the tail mirror in two rows (reference and split units spread
through the tail units, four fingers each), the input pair in two rows, ABBA over BAAB with a
dummy at each end, the cascodes in ABBA with the bias replica beside them, the load and feed
resistors, the two 0.5 pF MIM capacitors, and the PMOS mirror of the DAC bias in its well. The
spines are on the left edge. A vss track and spine run between those of inp and inn, since
their coupling counts twice in a differential drive.

Latch
-----

From the bottom: the clocked tail between dummies, the input pair and the cross-coupled NMOS
pair (each device split in two units, ABAB between dummies), and the PMOS row (precharge,
cross-coupled pair and equaliser, mirrored about the equaliser). The B units have drain and
source swapped, so that the two sides of the latch are mirror images, and the spines mirror
about the centre line with clk on it. The wiring of dp and dn, and of outp_n and outn_n,
then differs by less than 1 fF.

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
     - 60.6 x 92.3
     - cin (fF)
     - 35.4
     - 35.4
     - 35.6
     - 36.3
     - 34.7
     - at most 40
   * - kunslicer_latch
     - 21.6 x 24.0
     - delay (ps)
     - 308.9
     - 536.8
     - 552.2
     - 190.7
     - 567.7
     - at most 450

The figures come from ``signoff run signoff/kunslicer_preamp.toml -j 2`` and ``signoff run
signoff/kunslicer_latch.toml -j 2``, after ``make layout``; signoff does not build the layout.
The latch misses its delay row at the three slow corners, because its outputs carry about 8 fF
of wiring where the schematic assumed 1 fF; doc/failures.rst has the runs. In the whole slicer
(signoff/kunslicer.toml, preamplifier and latch extracted, SR latch and DAC schematic), ``signoff
sim signoff/kunslicer.toml delay --corner typ`` and ``cin --corner typ`` give the figures in the
table below, against 228 ps and 28.5 fF with every block schematic.

.. list-table::
   :header-rows: 1

   * - Row at typ
     - Schematic
     - Preamplifier and latch extracted
   * - delay
     - 228 ps
     - 314.2 ps
   * - cin
     - 28.5 fF
     - 35.4 fF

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
