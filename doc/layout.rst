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
through the tail units, six 2.5 um fingers each), the input pair in two rows, ABBA over BAAB
with a dummy at each end, the cascodes in ABBA with the bias replica beside them, the PMOS
mirror of the DAC bias and the bleed pair in one well, the load and feed resistors, and the two
0.5 pF MIM capacitors. The bleed units are placed symmetrically about the PMOS diode (bleed
drain_n, drain_p, diode, DAC output, drain_p, drain_n), and the well sits right above the
cascodes, so the drain_n and drain_p spines stay short.

The inputs leave the common spine and track scheme. Each gate of the pair goes straight up
to Metal4 through a via stack, and one Metal4 line a net (0.2 um wide) joins the gates of a
row: inp at the gate bars, inn 0.97 um lower, with the vss gate track of the dummies on Metal2
between them. The inp lines meet at the left end of the pair rows and the inn lines at the right
end, where the ports are labelled on Metal4. This keeps the inputs away from the substrate and
from every other track, and inp away from inn, whose coupling counts twice under a
differential drive.

The pairs drain_n, drain_p and outp, outn swing in antiphase too. Each of their Metal2 tracks
lies between vss shield tracks, and each of their Metal3 spines lies between spines of quiet
nets (vss, casc, vdd, nbias, ibias). The spines are on the left edge, in this order outward
from the block: vss, drain_n, casc, drain_p, vdd, outn, nbias, outp, ibias, tail, replica and
pmirror.

The wiring of the signal nets, from the extracted netlist (``signoff extract
signoff/kunslicer_preamp.toml kunslicer_preamp``, build/extracted/kunslicer_preamp.spice):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - inp
     - 4.04
     - vss 2.46, tail 0.64, inn 0.62, drain_n 0.25
   * - inn
     - 3.95
     - vss 2.78, inp 0.62, tail 0.25, drain_p 0.20
   * - drain_n
     - 23.58
     - vss 11.95, vdd 3.81, casc 2.34, pmirror 2.04, drain_p 0.93
   * - drain_p
     - 22.35
     - vss 10.92, nbias 2.76, pmirror 2.30, casc 1.29, drain_n 0.93
   * - outp
     - 10.11
     - vss 3.93, nbias 2.17, casc 2.02, drain_p 0.81, outn 0.48
   * - outn
     - 10.29
     - vss 5.31, nbias 2.13, vdd 0.64, drain_p 0.60, outp 0.48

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
     - 64.9 x 93.1
     - cin (fF)
     - 34.39
     - 34.30
     - 34.44
     - 35.64
     - 33.35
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
of wiring where the schematic assumed 1 fF; doc/failures.rst has the runs. We hold the preamplifier to 38 fF at fast_cold, 2 fF inside the limit, since the top level adds
its own input wiring.

In the whole slicer (signoff/kunslicer.toml, preamplifier and latch extracted, SR latch and
DAC schematic), ``signoff sim signoff/kunslicer.toml cin kickback noise --corner
typ,fast_cold,slow_hot_lowres -j 2`` gives the figures below. The schematic column comes from
the same command with ``--schematic`` (fast_cold and slow_hot_lowres only), and the delay
figures were measured with the earlier layout of the preamplifier, before its re-bias.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic
     - Extracted
     - Limit
   * - cin
     - typ
     -
     - 34.39 fF
     - at most 40 fF
   * - cin
     - fast_cold
     - 32.45 fF
     - 35.65 fF
     - at most 40 fF
   * - cin
     - slow_hot_lowres
     - 30.00 fF
     - 33.36 fF
     - at most 40 fF
   * - kickback
     - typ, fast_cold, slow_hot_lowres
     -
     - 0.34, 0.51, 0.20 mV
     - at most 3 mV
   * - noise
     - fast_cold
     - 0.510 mV
     - 0.408 mV
     - at most 0.8 mV
   * - noise
     - slow_hot_lowres
     - 0.701 mV
     - 0.556 mV
     - at most 0.8 mV
   * - delay (earlier preamplifier layout)
     - typ
     - 228 ps
     - 314.2 ps
     -

The extracted noise is lower because the output wiring narrows the noise bandwidth. The same
wiring costs bandwidth. With the preamplifier and latch extracted, the headroom bench's
small-signal bandwidth at code 31 falls from 1.38 GHz to 0.88 GHz at slow_cold, so the
preamplifier layout is not final (doc/failures.rst).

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
