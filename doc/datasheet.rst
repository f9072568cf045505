kunslicer datasheet
===================

kunslicer is an offset-calibrated data slicer for the decision point of an optical-link
receiver, on IHP SG13G2 with the 1.2 V sg13_lv devices. It decides a 5 mV differential input
within 450 ps at 1 GS/s, and a start-up calibration holds its input offset within 1.5 mV at
the temperature at which it ran.

A resistively loaded NMOS cascode pair amplifies the input by about 2.7. The cascode keeps the
Miller-multiplied gate-drain capacitance and the latch's kickback off the limiting amplifier in
front (see the design note). A StrongARM latch decides on the rising clock edge, and a symmetric
SR latch holds the decision for the receiver's first flip-flop. A 6-bit binary-weighted
current-steering DAC at the preamplifier outputs cancels the offset. Its code is set once at
start-up by the calibration logic kunslicer_cal, a successive-approximation search with a
majority of five decisions a bit, which runs at 250 MHz while the driver is squelched.

The preamplifier and the latch are drawn in KLayout from the kit's PCells (layout/); the SR
latch and the DAC are delivered as SPICE netlists.

.. image:: kunslicer_preamp.png
   :width: 45%
.. image:: kunslicer_latch.png
   :width: 45%

The preamplifier (63.7 x 85.0 um, left) with its common-centroid input pair, and the latch
(15.0 x 16.1 um, right), drawn by ``make layout`` and pictured by ``make layout-png``.

Pins
----

.. list-table:: kunslicer (analog top, netlist/kunslicer.spice)
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - differential data input, common mode 0.65 to 0.75 V, each side from a 1 kohm source
   * - clk
     - in
     - sampling clock, rising edge decides; 1 GHz in use, 250 MHz during calibration
   * - q, qb
     - out
     - decision, q = 1 when inp - inn lies above the trip point; each drives one kit
       flip-flop input (sg13g2_dfrbpq_1)
   * - ibias
     - in
     - bias current, 50 uA sunk from vdd into the pin
   * - trim0 to trim5
     - in
     - trim code, CMOS levels; a larger code raises the trip point
   * - search
     - in
     - half-unit steering, high while the calibration runs (kunslicer_cal's squelch)
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

.. list-table:: kunslicer_cal (rtl/kunslicer_cal.sv)
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - clk_cal
     - in
     - 250 MHz, from the same source as clk during calibration
   * - rst_n
     - in
     - asynchronous reset, active low; its release starts a calibration
   * - decision
     - in
     - the receiver flip-flop's Q (q captured one edge after it was decided)
   * - trim[5:0]
     - out
     - trim code to trim5 to trim0
   * - squelch
     - out
     - high from reset to done: squelches the driver and drives search
   * - done
     - out
     - high once the code is set; trim then holds until the next reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Input common mode
     - 0.65 to 0.75 V
   * - Source impedance
     - 1 kohm a side, 30 ps edges
   * - Bias ibias
     - 50 uA
   * - ibias on before the release of rst_n
     - at least 400 ns (see Start-up)
   * - Data rate
     - 1 GS/s (2 GS/s at the typical corner, stretch row)
   * - Output load
     - one sg13g2_dfrbpq_1 D input on each of q and qb

The sign-off corners are typ (tt, 1.20 V, 27 C, vcm 0.70 V), slow_cold (ss, 1.08 V, -20 C,
resistors and capacitors wcs, vcm 0.65 V), slow_hot (ss, 1.08 V, 85 C, wcs, vcm 0.75 V),
fast_cold (ff, 1.32 V, -20 C, bcs, vcm 0.75 V) and slow_hot_lowres (ss, 1.08 V, 85 C, resistors
bcs, capacitors wcs, vcm 0.65 V).

Calibration sequence
--------------------

1. Assert rst_n. squelch rises at once, trim goes to 0 and done to 0.
2. Turn ibias on, and run clk and clk_cal at 250 MHz from one source. The driver is squelched,
   so both inputs sit at the common mode.
3. Release rst_n once ibias has been on for the time given under Operating conditions. The
   logic waits 8 cycles, then for each bit from 5 down to 0 it sets the bit,
   drops the two decisions still made with the old code, takes 5 decisions and keeps the bit
   when 3 or more are 1.
4. done rises 56 cycles (224 ns) after the release, squelch falls, and the half-unit source
   moves to its run position, which places the trip point within about half a step of zero.
5. Switch clk to 1 GHz. clk_cal may keep running; the logic ignores decision until the next
   reset.

The code is found at the temperature of the calibration and does not track it afterwards. With
the code held, a calibration at one end of the temperature range, measured at the other, fails
the 1.5 mV limit. Run the calibration again (assert and release rst_n) after a change of
temperature. The largest change that a code tolerates has not been measured.

Start-up
--------

The DAC's unit sources mirror nbias, which the preamplifier makes from ibias in a
diode-connected NMOS of 14 units. The DAC's own gates, the diode and the 0.5 pF of cap_cmim
all sit on that node and are charged by a few microamperes, so the DAC's full-scale current
needs 200 to 330 ns after ibias turns on to come within 1% of its final value. The search must
not run on a bias that is still moving, because the upper bits are decided first. Released
together with ibias, bits 5 to 3 would be decided on a DAC at 60 to 66% of its full scale at
the slow corners (S), by 128 ns after the release.

We therefore ask for ibias to be on for at least 400 ns before rst_n is released. The
project's own row startup holds the settling time to that bound at every corner, and the
logic's 8-cycle wait adds 32 ns before the first counted decision. By then the full scale is
within 0.1% at every corner (S), which moves a trip point by less than a twentieth of a step.

.. list-table:: Time from ibias on to within 1% of the final value (startup bench, code 63)
   :header-rows: 1

   * - Corner
     - nbias, S
     - DAC full scale, S
     - nbias, E
     - DAC full scale, E
     - Full-scale current
   * - typ
     - 200 ns
     - 248 ns
     - 211 ns
     - 261 ns
     - 23.1 uA
   * - slow_cold
     - 219 ns
     - 280 ns
     - 233 ns
     - 297 ns
     - 17.8 uA
   * - slow_hot
     - 255 ns
     - 313 ns
     - 268 ns
     - 329 ns
     - 19.6 uA
   * - fast_cold
     - 160 ns
     - 200 ns
     - 170 ns
     - 211 ns
     - 27.4 uA
   * - slow_hot_lowres
     - 255 ns
     - 313 ns
     - 269 ns
     - 329 ns
     - 19.7 uA

A whole calibration at the minimum time was run as well. ``make startup-system`` runs the
system bench at slow_cold without mismatch twice, once from an operating point with the bias on
and once with ibias off at the operating point, stepped on at 9 ns and rst_n released at 409 ns
(bench/system_startup.sp). On commit fa5a48e (preamplifier and latch extracted, SR latch and DAC
schematic) both runs ended on code 30 with trip points of 0.45 mV after a 0 and -0.75 mV after
a 1, and PRBS-7 without error; nbias at the release lay 0.019% below its final value. The
start-up run alone gave the same figures on 2d8f6fa, whose system benches take trtol 1 through
the staircases (``signoff sim signoff/kunslicer.toml system_startup --corner slow_cold
--samples 0``).

The bench (bench/startup.sp) starts from the operating point with ibias off, turns the 50 uA
on with a 1 ns edge, and reads nbias and the current that the DAC returns to ground. Its
figures come from ``signoff sim signoff/kunslicer.toml startup --corner
typ,slow_cold,slow_hot,fast_cold,slow_hot_lowres --samples 0 -j 2`` on commit b9bfa49 (E: the
preamplifier extracted, the DAC schematic) and the same command with ``--schematic`` (S). The
shares at 128 ns and within 0.1% at 432 ns are read from the S runs' waveforms.

Characteristics
---------------

Three kinds of figure are given, each marked:

- **S**, schematic: every block from its netlist with the estimated wire loads, from
  ``signoff sim signoff/kunslicer.toml system trim delay delay2g kickback cin noise bandwidth
  --schematic -j 8`` on commit a539242 (the trim figures from the earlier trim bench).
- **E**, core extracted: the preamplifier and latch extracted from their layouts (capacitance),
  the SR latch and the DAC from their netlists, from ``signoff run signoff/kunslicer.toml`` in the
  CI run of commit 3c80db3. The CI run of 0a90cd2 on two cores, whose system bench follows its
  tight deck and whose trim and kickback benches are shorter, gave the same figures for the
  system, trim and kickback rows. No figure here is fully extracted.
- **M**, model: the real-number model at the parameter sets of ``make model-params`` on
  commit 66e915f, which the model bench fitted to the same core-extracted runs (its bench in the
  CI run of 3c80db3 gave the same figures), and the records of ``make model-records``
  (doc/model_records.rst).

Mismatch rows give the range or sigma of their fixed-seed samples (6 for the system bench, 12
for the trim bench). Worst is the worst corner, named.

.. list-table::
   :header-rows: 1
   :widths: 25 11 21 21 22

   * - Row (specification's limit)
     - Limit
     - S, worst
     - E, typ / worst
     - M
   * - PRBS-7 bit errors after calibration, every corner (function)
     - 0
     - 0
     - 0 / 0
     -
   * - Residual offset after trim (residual_offset)
     - +-1.5 mV
     - -0.85 mV, slow_cold
     - -0.25 to 0.55 / 1.25 mV, slow_cold
     - -1.35 to 1.46 mV over 1000 seeds a corner, with noise
   * - Trim range, smaller one-sided reach (trim_range)
     - at least 15 mV
     - 21.83 mV, slow_cold
     - 27.68 to 32.18 / 21.80 mV, slow_cold
     - 25.85 mV, slow_cold, no mismatch
   * - Untrimmed offset sigma over reach (trim_sigmas)
     - at most 0.25
     - 0.156, slow_cold
     - 0.127 / 0.139, slow_hot_lowres
     -
   * - Untrimmed offset sigma (offset_sigma, reported)
     -
     - 4.63 mV, slow_hot_lowres
     - 3.83 / 4.27 mV, slow_hot_lowres
     -
   * - Delay, clock to q, 5 mV, 1 GS/s (delay)
     - 450 ps
     - 358.0 ps, slow_cold
     - 197.2 / 388.5 ps, slow_cold
     - 197.3 / 418.9 ps, slow_cold
   * - Kickback at the input pins (kickback)
     - 3 mV
     - 1.35 mV, fast_cold
     - 1.09 / 1.56 mV, fast_cold
     -
   * - Input capacitance per side, 1 GHz (cin)
     - 40 fF
     - 32.45 fF, fast_cold
     - 34.01 / 35.19 fF, fast_cold
     -
   * - Power at 1 GS/s, typ (power)
     - 1.5 mW
     - 0.464 mW
     - 0.473 mW
     -
   * - Model delay against the extracted delay (model_delay)
     - 15%
     -
     -
     - 0.02% typ, 6.9% slow_cold (worst)
   * - Delay at 2 GS/s, typ (delay_2g, stretch)
     - 250 ps
     - 187.6 ps
     - 201.7 ps
     -
   * - Input noise, estimate (noise, stretch)
     - 0.8 mV rms
     - 0.701 mV, slow_hot_lowres
     - 0.498 / 0.621 mV, slow_hot_lowres
     - the same estimate, as the model's noise sigma

The project's own rows hold, at every corner and sample, each staircase trip point within
+-1.5 mV (E: at most 1.25 mV, slow_cold), and the model's own delay at slow_cold within 450 ps
(M: 418.9 ps) and the residual of one modelled calibration within +-1.5 mV at every corner (M:
at most 0.33 mV). The hysteresis row, the trip point after a 0 minus after a 1 within +-0.5 mV,
is missed at slow_cold (E: 0.9 to 1.6 mV; S: 0.7 to 0.9 mV): there the latch has not decided
within about 0.5 mV of the trip point when the clock falls, and the SR latch keeps its last
decision. The residual offset rows still hold at slow_cold. The record of the attempts is in
"Design failures".

The noise figure is an estimate from .noise of the preamplifier at code 31 with the clock low,
the latch's input pair as its load and the 1 kohm sources included. ngspice has no periodic noise
analysis and its devices are silent in transient, so the estimate leaves out the latch's own
noise during regeneration, the noise of the DAC switches as they settle, clock jitter and the
supply. The model takes it as the sigma of the input noise. With it, the model's calibration
leaves up to 1.46 mV at slow_hot, where the noiseless transistor runs leave at most 1.25 mV: the
noise takes most of the residual offset's room at the hot corners.

Calibration logic
-----------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - Self-checking bench around the model, failures (logic_bench)
     - 0
     - 0 of 260 cases (26 offsets a corner at five parameter sets, with and without noise)
   * - Reset test in Icarus, unknown output bits (logic_reset)
     - 0
     - 0 of 1955 sampled output words
   * - Setup slack at 250 MHz, 5% derate (flow_setup)
     - at least 0
     - 0.563 ns, slow corner, kit's maximum extraction rules
   * - Hold slack, 5% derate (flow_hold)
     - at least 0
     - 0.103 ns, fast corner
   * - Detailed routing violations (flow_route)
     - 0
     - 0

From the CI run of 3c80db3: flow/run.sh (the stock OpenROAD flow with sg13g2_stdcell, then
OpenSTA at the slow and fast Liberty corners) and the benches tb/cal_bench.sh and
tb/cal_reset.sh, the figures as signoff prints them.

Curves
------

.. image:: delay_overdrive.png

Clock to q against overdrive at 1 GS/s, code 31, centred on the trip point: the model bench's
transistor runs (points; preamplifier and latch extracted) and the model's fitted law
t0 + tau ln(V1 / overdrive) (lines), from ``make model-params`` on commit 66e915f. The law is
fitted at 2, 10, 20 and 50 mV and compared at 5 mV. At slow_cold the delay grows faster than
the log law below 5 mV, so the model reads up to 7% high there.

.. image:: trim_transfer.png

Trip point against trim code with search low, model, from ``make model-records``.

.. image:: residual_offset.png

Residual offset after calibration over 1000 seeded offsets of 4.3 mV sigma a corner, model with
the noise estimate, from ``make model-records``. All plots are drawn by doc/plots.py
(``make plots``).

Model
-----

model/kunslicer_model.sv is a real-number SystemVerilog model for link simulations, with the
ports vin (real, inp - inn in volts), clk, trim[5:0], search, q and qb. Each rising clock edge
compares vin plus a seeded Gaussian sample (sigma noise_mv_rms) with the trip point::

    trip = offset + sum of (+weight_k if bit k is set, else -weight_k) + (-half if search, else +half)

and q follows after ``t0 + tau ln(V1 / |overdrive|)``, or t0 from V1 up. The SR latch passes the
decision sr_ps after the latch; if the latch has not decided when the clock falls, the decision
is lost and q holds. Give the parameter set as +kunslicer_params=FILE (model/params/CORNER.params)
and the noise seed as +kunslicer_seed=N. A link simulation adds its own mismatch draw to the
instance's mismatch_mv.

.. list-table:: Parameter sets (model/params/, make model-params on 66e915f)
   :header-rows: 1

   * - Corner
     - t0 (ps)
     - tau (ps)
     - sr (ps)
     - Step (mV)
     - Half unit (mV)
     - Noise (mV rms)
   * - typ
     - 134.2
     - 27.4
     - 47.5
     - 1.02
     - 0.29
     - 0.50
   * - slow_cold
     - 194.8
     - 97.3
     - 83.2
     - 0.82
     - 0.25
     - 0.44
   * - slow_hot
     - 215.2
     - 61.0
     - 78.7
     - 0.96
     - 0.28
     - 0.53
   * - fast_cold
     - 88.6
     - 13.2
     - 29.8
     - 1.03
     - 0.28
     - 0.46
   * - slow_hot_lowres
     - 219.8
     - 64.9
     - 83.8
     - 1.05
     - 0.30
     - 0.62

Known limits
------------

- The residual offset holds within 1.5 mV near the temperature of the calibration. A
  calibration at one end of the temperature range, measured at the other with the code held,
  fails the limit.
- The hysteresis between the trip point after a 0 and after a 1 reaches 1.6 mV at slow_cold
  (own row, missed and listed as pending).
- The preamplifier's -3 dB bandwidth with its loads is 1.38 GHz on the schematic and 1.13 GHz
  with the core extracted at slow_cold, against the design's own budget of 1.5 GHz. No row holds it, and the
  delay row is met at every corner.
- The trim DAC's bit weights in the model carry no mismatch. A link simulation that needs the
  DAC's own mismatch must add it.
