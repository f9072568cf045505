Design note
===========

kunslicer follows the limiting amplifier of an optical-link receiver, which drives each
input pin through 1 kohm. The preamplifier gives the signal some gain, the StrongARM latch
decides on the rising clock edge, and the SR latch holds the decision for the receiver's first
flip-flop. The trim DAC steers a small current into the preamplifier outputs to cancel the
offset, at a code that the calibration logic finds at start-up. The latch and the DAC both hang
on the preamplifier outputs, and the preamplifier is the only block that the limiting amplifier
sees.

Preamplifier
------------

The preamplifier is an NMOS differential pair with an NMOS cascode on each drain and an rppd
load on each output. The tail is a mirror from ibias, which the testbench feeds with 50 uA.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Device
     - W / L / ng
     - Role
   * - xmin_p, xmin_n
     - 10 um / 0.3 um / 4
     - input pair, outp on the inn side
   * - xmcas_p, xmcas_n
     - 8 um / 0.3 um / 2
     - cascodes
   * - xrload_p, xrload_n
     - rppd 0.5 um / 7.2 um
     - loads
   * - xmref, xmtail
     - 60 um and 165 um / 0.5 um
     - tail mirror from ibias
   * - xrfeed, xmrep, xrshift
     - rppd 0.5 / 14 um, 0.55 / 0.3 um, rppd 0.5 / 11 um
     - cascode gate bias
   * - xccasc, xcnbias
     - cap_cmim 18.2 um square
     - 0.5 pF on the cascode gate and on nbias
   * - xmbleed_p, xmbleed_n
     - 5.9 um / 0.5 um / 2 (PMOS)
     - current bleed into the cascode sources

The cascode gate (casc) is no fixed bias. The replica chain from vdd holds it one replica VGS
and a resistor drop above the tail node, so it follows the input common mode, and the pair keeps
its VDS between vcm 0.65 V and 0.75 V. The two bleed sources supply part of the pair current
from vdd, straight into the cascode sources, so the loads carry less current and the outputs sit
higher. How the three-device stack shares the supply at 1.08 V, and the runs that show every MOS
of the preamplifier at least 50 mV above VDSAT at the five corners and eight crossings, are in
"Preamplifier headroom". The decoupling of casc comes from the design review (item DR6), because
the latch's common-mode kick otherwise reaches the cascode gate and from there the input pins.

Why a cascode
-------------

A plain resistively loaded pair would be simpler and would leave more headroom. Its drains are
the outputs, though, and that costs us in two ways. The gate-drain capacitance of each input
device (mostly overlap) then sits between the input pin and a node that swings against it with
the gain, so the pin sees it multiplied by one plus the gain. The same capacitance also carries
the latch's common-mode kick on the outputs back to the pins. With the cascode the pair drains
into the cascode source, a low-impedance node that moves about as much as the gate, and the
output steps stop at the cascode.

To put numbers on it we simulated the slicer as it is and with two plain pairs in place of the
preamplifier. The first keeps every device of the preamplifier except the cascodes and their
gate chain. The cascode gate chain draws its current from the tail node, so with the same tail
this pair carries 11 uA more a side at typ. The second has its tail cut from 66 to 55 fingers,
which brings the pair current back to that of the cascode design. All three columns are
schematic runs, every block from its netlist with the estimated wire loads, at trim code 31. The
limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 16 10

   * - Figure
     - Corner
     - Cascode
     - Plain pair
     - Plain pair, equal current
     - Limit
   * - Input capacitance per side, 1 GHz (fF)
     - typ
     - 31.11
     - 34.47
     - 32.62
     - 40
   * -
     - slow_cold
     - 30.99
     - 34.10
     - 32.33
     - 40
   * - Kickback at the input pins, peak (mV)
     - typ
     - 0.95
     - 18.95
     - 20.41
     - 3
   * -
     - slow_cold
     - 0.54
     - 11.47
     - 12.56
     - 3
   * - Delay, clock to q, 5 mV, 1 GS/s (ps)
     - typ
     - 186.5
     - 184.4
     - 185.8
     - 450
   * -
     - slow_cold
     - 358.0
     - 347.3
     - 356.3
     - 450
   * - Power at 1 GS/s (mW)
     - typ
     - 0.464
     - 0.463
     - 0.441
     - 1.5
   * - Differential gain
     - typ
     - 2.70
     - 2.79
     - 2.50
     -
   * -
     - slow_cold
     - 2.82
     - 2.95
     - 2.65
     -
   * - -3 dB bandwidth with latch and DAC load (GHz)
     - typ
     - 1.48
     - 1.50
     - 1.51
     -
   * -
     - slow_cold
     - 1.38
     - 1.38
     - 1.39
     -

The input device xmin_p at its operating point, typ, from the same runs:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Cascode
     - Plain pair
     - Plain pair, equal current
   * - Drain current (uA)
     - 55.1
     - 66.3
     - 56.0
   * - gm (mS)
     - 0.775
     - 0.864
     - 0.773
   * - Gate-source capacitance (fF)
     - 16.56
     - 16.03
     - 15.25
   * - Gate-drain capacitance (fF)
     - 4.70
     - 4.42
     - 4.39
   * - Miller factor at 1 GHz
     - 2.11
     - 3.11
     - 2.87
   * - Miller capacitance (fF)
     - 9.90
     - 13.74
     - 12.59

The kickback is the reason for the cascode. Either plain pair puts 19 to 20 mV on the pins at
typ, more than six times the 3 mV limit and twenty times what the cascode lets through. Both
pins move together, as the kick is common mode.

The input capacitance shows the Miller effect. The gate-drain capacitance is about the same in
all three, and the Miller factor is one minus the real part of the drain-to-gate voltage ratio
at 1 GHz, with the differential drive of the capacitance bench and the clock low. With the
cascode the factor is 2.11, because the cascode source moves about as much as the gate. Without
it the drain swings with the gain and the factor is 3.11, or 2.87 with the lower gain of the
equal-current pair. The Miller capacitance is then 3.8 and 2.7 fF higher than with the cascode.
The pin capacitance rises by less (3.4 and 1.5 fF), because the pair of the cascode design has
0.5 to 1.3 fF more gate-source capacitance at its operating point. The plain pairs still meet
the 40 fF limit on the schematic, with less room left for the drawn wiring.

The cascode costs next to no delay. At equal pair current the plain pair decides within 2 ps of
the cascode design at both corners, and it has 6 to 7% less gain, because the output conductance
of the pair and of the bleed source now loads the outputs. With the same tail the plain pair is
faster (10.7 ps at slow_cold) only because its pair carries the current that the cascode gate
chain otherwise takes from the tail, about 11 uA a side at typ. The price of the cascode is that
current, 0.024 mW at typ, and the third device in the stack, whose headroom is recorded in
"Preamplifier headroom".

How the figures were made
-------------------------

The figures come from ``make cascode-note`` on commit 4ddaaac, which runs
bench/cascode/compare.sh. The script copies netlist/, bench/ and signoff/ twice into
build/cascode/ and puts the plain preamplifier (bench/cascode/kunslicer_preamp_plain.spice) in
place of the real one in both copies, with the tail cut in the second. It then runs
``signoff sim build/cascode/compare.toml cin kickback delay bandwidth pair --schematic --corner typ,slow_cold -j 2``
in the project and in each copy, with their runs in build/cascode_run/, and writes the table to
build/cascode/summary.txt. build/cascode/compare.toml is the project's configuration plus the
bench bench/cascode/pair.sp, which prints the current, gm and capacitances of xmin_p (PSP
operating-point values, overlap included) and the Miller factor. The script fails when any
figure is missing from any column. The whole run takes under two minutes on two cores.

The first plain pair has the same subcircuit name, ports, input pair, tail mirror, loads, DAC
bias and decoupling of nbias. The cascodes, the cascode gate chain and its capacitor are
removed, and the pair drains straight into the loads. The bleed sources are kept, so that the
loads carry the pair current less the bleed, as with the cascodes. Their drains are now on the
outputs, where they have little VDS at codes 0 and 63 ("Preamplifier headroom", attempt 4).
Every bench here runs at code 31. In the delay bench q followed the input in every cycle for
every column at both corners.

Only typ and slow_cold were run. fast_cold, where the kickback is largest in the project's
results, and the extracted preamplifier were not run with the plain pairs.
