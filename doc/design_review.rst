Design review
=============

The plan was reviewed before any design work, and a second reading of the plan and the
specification followed. Each finding is listed with its failing case, its severity, what we did
about it and the test or run that covers it. A run named as later work is on the pending list
(signoff/pending) until it exists.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Keeping a bit whenever q = 1 ends on the largest code whose trip point is below zero, so
       the residual is one-sided and up to a whole step (1.17 mV at slow_hot), leaving 0.2 mV for
       DNL against 1.5 mV.
     - blocks residual_offset
     - Half-unit source in the DAC, steered into outn by search during calibration and into
       outp afterwards, so the final trip point lies within half a step of zero.
     - system bench (residual_offset, every corner and seed). The logic's own bench on the model
       is later work.
   * - DR2
     - 100 uA a side at gm/ID 12.5 needs 11 to 13 um of input pair at L = 0.3 um, 38 to 46 fF
       at fast_cold with wiring, against 40 fF.
     - blocks cin
     - Tail 140 uA, L = 0.3 um, W about 8 um, loads about 3.6 kohm.
     - cin bench at every corner on the schematic. Extracted runs are later work.
   * - DR3
     - A gain of about 3, not 4, puts the untrimmed sigma near 5.2 mV; with a 22 mV reach and
       12 fixed seeds trim_sigmas fails at fast_cold about one time in three.
     - blocks trim_sigmas
     - One consistent set of gm, load and gain, and a reach of at least 28 mV at fast_cold.
     - trim bench, 12 samples at every corner (trim_range, trim_sigmas, offset_sigma).
   * - DR4
     - A decision reaches the logic two edges after its comparison. With one discarded decision
       the first counted vote still carries the old code and always says keep.
     - wrong LSBs with noise
     - Two discarded decisions a bit, 8 cycles a bit, 56 in all.
     - vote-window test of the RTL in CI (tb/kunslicer_cal_tb.sv). cal_bench on the model is later
       work.
   * - DR5
     - In a cross-coupled NAND2 SR latch q falls only after qb rises, about 165 ps at slow_hot
       against an 80 ps budget.
     - costs the delay margin
     - Symmetric SR latch with direct drive of each output and small keepers.
     - delay bench, worse of q rising and falling, every corner.
   * - DR6
     - The latch's common-mode kick reaches the cascode gate node and, through the pair's Cgd,
       the input pins: 2 to 3 mV against 3 mV at fast_cold.
     - blocks kickback
     - About 0.5 pF of cap_cmim on the cascode gate node and on nbias.
     - kickback bench at every corner on the schematic. Extracted runs are later work.
   * - DR7
     - A PMOS mirror feeding the cascode replica leaves saturation at slow_hot, 1.08 V,
       vcm 0.75 V, and the pair drops into triode.
     - gain loss at slow_hot
     - The replica is fed from vdd through an rppd.
     - The make target that prints VDS against VDSAT at the corners and crossings is later work.
       The block's own operating-point runs are in the failure and design notes.
   * - DR8
     - The run-time estimate covered one of three configurations, 33 to 40 minutes serial.
     - CI time
     - The flow's rows come first, and .ci/run starts the analog configurations alongside the
       models configuration.
     - The CI log's wall time, in the README: 13 min 26 s for the models configuration, the only
       one so far. The flow is not built yet, and the analog configurations come with the
       layout.

Second round
------------

A second reading of the plan and the specification raised two more cases. Each was checked by a
short run or by the measurement's tests before anything was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Finding and fix
     - Covered by
   * - R2.1
     - The trim bench would redraw the kit's mismatch at every bisection step, if each step
       re-read the deck, so the codes would be compared on different slicers and the offset
       sigma would read low.
     - would hide a trim_sigmas failure
     - Does not hold here. bench/mismatch_hold.sp prints the preamplifier's output offset, then
       again after ``reset``, then after ``alterparam`` and ``reset``. In
       ``signoff sim signoff/kunslicer.toml mismatch_hold --corner typ --samples 3`` each sample
       gave the same value three times (0.108, -11.771 and -5.202 mV): ngspice draws the
       mismatch once a run, from signoff's seed. The trim bench changes the input and the code
       with ``alter`` on their sources and never resets.
     - The trim bench measured code 31 a second time at the end and printed repeat_mv, the
       difference between the two trip points of one sample: 0 in all 48 trim runs of the CI
       run of the first landing. Since the benches were shortened it decides code 31 again at
       both ends of its final bracket and prints repeat_changes, the decisions that differ
       from the first time (0 expected).
   * - R2.2
     - Residual offset read as the midpoint of the rising and falling staircase trip points
       passes a slicer that trips at +2 mV after a 0 and at -2 mV after a 1, while a +1.8 mV
       input after a 0 is decided wrong.
     - hides a residual_offset failure
     - residual_mv is the trip point of larger magnitude, with its sign; hysteresis_mv is printed
       for information. The project's own rows trip_after_zero and trip_after_one hold each
       staircase's trip point to 1.5 mV.
     - tests/test_measure.py (a +2 and -2 mV pair gives a residual of 2 mV, in both orders);
       system bench at every corner and seed.

Third round
-----------

The schematic of the first landing was run again at the slow corners, at the crossings and at
its operating points, and the next work was read against signoff's manual. Each finding is
listed with the run that showed it and the run that now covers it. The figures of the fixes
name their runs in doc/margins.rst, doc/headroom.rst and doc/layout.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - Delay 405.5 ps at slow_hot against 450 ps, 484.4 ps with every wire load doubled, and
       418.9 ps at ss with resistors bcs. The latch outputs regenerated at 95 to 110 ps per
       e-fold against the SR latch's gate load, and at 0.5 mV q stalled in 3 of 4 cycles.
     - blocks delay after layout
     - Wider latch pair and tail, cross-coupled NMOS at 3 um and 0.18 um, wider PMOS, and each
       latch output loaded by one SR inverter only. Schematic pass mark met: 353.5 ps at
       slow_hot and 344.4 ps at slow_hot_lowres, 380.8 and 370.5 ps with every load doubled
       (``make doubled-loads``, doc/margins.rst). The first drawn latch put 8 fF on each output
       and gave 552 ps, so the latch was redrawn compactly (doc/layout.rst).
     - delay rows at the five corners with the latch extracted, in kunslicer.toml and in the
       latch's own configuration; the planted fault sr_pullup_length.
   * - R3.2
     - The trip points after a 0 and after a 1 differed by 1.0 to 1.7 mV at slow_cold and -1.0
       to -0.8 mV at fast_cold, with the worst residual at 1.35 mV.
     - costs the residual margin
     - Shown by copies of bench/hysteresis.sp: with the SR latch replaced by a fixed 2.5 fF load
       the hysteresis was 0.03 mV at slow_cold and 0.01 mV at fast_cold. The SR latch's
       state-dependent load was removed (doc/failures.rst). About 1 mV remains at slow_cold,
       from decisions still incomplete when the clock falls; seven recorded attempts did not
       bring it within 0.5 mV.
     - own row hysteresis (system bench, five corners, 6 samples), pending at slow_cold;
       residual_offset, trip_after_zero and trip_after_one.
   * - R3.3
     - Tail 16 to 22 mV above VDSAT at the slow corners, cascodes in triode at fs and ff,
       1.08 V, 85 C, and a cascode gate that followed the supply.
     - gain and isolation lost at the crossings
     - Shorter shift resistor so the gate follows the tail node, wider tail, and PMOS bleed
       sources into the cascode sources, so the loads carry less current and the outputs sit
       higher. Every held device is at least 50 mV above VDSAT at codes 0, 31 and 63 at the
       five corners and eight crossings (``make headroom``, doc/headroom.rst). The cost is
       about 9% of gain.
     - make headroom, outside CI, recorded in doc/headroom.rst.
   * - R3.4
     - The crossings had never been run, and ss with resistors bcs was 13 ps slower than the
       slowest locked corner.
     - a corner left unchecked
     - The locked corner slow_hot_lowres runs every row that runs at all corners, the own trip
       and hysteresis rows included. ``make crossings`` runs delay, trim and the system bench at
       the eight crossings of bench/crossings.toml.
     - every five-corner row in CI; make crossings, recorded in doc/headroom.rst.
   * - W1 to W5
     - A headroom mark on the DAC's switches can never be met; a slip patched into a drawn
       block's SPICE changes nothing simulated; signoff labels rows with SPICE blocks "on the
       schematic"; a model fault at five corners costs CI time; a new corner left out of rows
       held at every corner.
     - planning
     - The mark holds the preamplifier and the DAC's current sources only; the circuit fault is
       in the SR latch, which stays schematic; the docs say "preamplifier and latch extracted,
       SR latch and DAC schematic"; the model fault is later work; every such row lists all
       five corners.
     - make headroom; the fault sr_pullup_length; the README's table.

Fourth round
------------

The whole specification stood built at this round (CI run of d22be4a). The analog design, the
logic and model, the documents and the run time were read again, with short runs of the
reviewers' own copies at one corner, and the plan for the margin work was read against them.
This round lists the findings that the evaluation window, the start-up bound and the shorter
system bench were to address; the evaluation window was tried and taken out again. R4.3, R4.5, R4.7, R4.8, R4.9, P3 and P4 (the calibration under noise, the
temperature record, the logic's directed test, the model's window and parameter reader, the
documents and the drawn macro) are open and come with that work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The transistor runs have hysteresis but no noise, and the model has noise but no
       hysteresis. At slow_cold samples sat at 0.95 to 1.25 mV after a 0 with 0.9 to 1.6 mV of
       hysteresis (core extracted), so one code of noise error would put a part near 2.1 mV.
     - residual margin
     - Open. The hysteresis is not removed yet (R4.2). The calibration under noise and records
       with noise and hysteresis together are later work.
     - the own hysteresis, trip_after_zero and trip_after_one rows at every corner and sample;
       the model's records are open.
   * - R4.2
     - At slow_cold the latch outputs were still linear in the input within about +-2 mV when
       the clock fell after 0.47 ns, so the SR latch kept its last state.
     - costs the residual margin
     - Open. A delayed copy of the clock (185 ps behind the pin's fall at slow_cold) held a
       second tail on and a series precharge off, chosen over a double-tail latch on a recorded
       comparison (doc/margins.rst). It gave 0.1 to 0.3 mV at slow_cold but -0.2 to -0.5 mV at
       the hot corners and a residual of 1.55 mV at slow_hot_lowres (CI run of 81d9b06, core
       extracted), so it was taken out (doc/failures.rst, eighth attempt).
     - the own hysteresis row at every corner and sample, pending at slow_cold; residual_offset,
       trip_after_zero and trip_after_one.
   * - R4.4
     - ibias stepped on at slow_cold: the DAC's full scale reaches 94% only at 230 ns, and the
       search ends 224 ns after reset, so upper bits are decided on a DAC far from its weight.
     - a code error of up to 1.5 steps
     - The cause is 2.2 pF on nbias against a 53 uS diode (about 40 ns); no circuit change
       tried settled within the logic's 32 ns wait. The datasheet asks for ibias to be on at
       least 400 ns before rst_n is released.
     - the own row startup (bench/startup.sp) at every corner, at most 400 ns; make
       startup-system, a slow_cold system run with ibias stepped on and rst_n released at the
       minimum time, recorded in the datasheet.
   * - R4.6
     - With integration loads (preamplifier outputs at 10 fF, latch-to-SR wires at 3 fF, SR
       inner loads tripled, 6 fF on q and qb) the slow_cold delay rose from 388.5 to 411.1 ps.
     - delay margin for the drawn macro
     - The margin work keeps the delay at most 405 ps at every corner with the core extracted.
     - the delay row at every corner; the drawn SR latch, DAC and top are open.
   * - P1
     - A clock shaper as a two-stage OR on the pin costs 85 ps at slow_cold on the rising edge
       (116 ps with kit cells), a delay of about 471 ps.
     - blocks delay
     - The stretched latch put no gate on the rising edge: the pin drove the first tail and the
       node-side precharge devices directly, and only the stretch passed a NAND and an inverter.
       Its delay was 367.7 ps at worst with the core extracted (CI run of 81d9b06). The stretch
       is not in the design now (R4.2).
     - the delay row at every corner.
   * - P2
     - CI took 154.8 CPU-minutes on one machine and 308 on a slower one; on a 2-core machine of
       the slower kind that is about 154 minutes against CI's 120. The system bench was 71% of it.
     - CI cannot land on 2 cores
     - The system bench's phases are shorter and its time step is set for each phase, so each
       run takes well under half the CPU time of d22be4a's, with the same codes and trip
       points within one staircase step at typ and slow_cold (doc/failures.rst, "System bench
       too slow for CI").
     - the README's record of a CI run on two cores, with its wall and user time beside
       d22be4a's on the same machine.

Fifth round
-----------

This round read the landing of the margin work (main at 3c35dd6), whose circuits are those of
d22be4a. The landing changed the benches and the documents; the stretched evaluation window was
built, run through CI and taken out again. The review ran copies of the system bench on a
mismatch draw outside the project's samples.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - The faster system bench (trapezoidal at reltol 2.5e-4, trtol 10, 2, 10, 3 and 10 by
       phase) put the trip points of a fast_cold draw at 0.65 mV after a 0 and after a 1,
       against 0.35 mV from a tight deck (gear, reltol 1e-4, trtol 1, 20 ps largest step), and
       those of a slow_hot_lowres draw at -0.15 mV against -0.25 and -0.35 mV. The trim codes
       agreed. The speed-up had been held to a tight run at typ and slow_cold only.
     - residual_offset measured up to 0.3 mV off
     - trtol 1 from the last counted comparison through the last staircase decision (218.5 to
       309.3 ns), about 15% more CPU a run. The kickback and trim benches were shortened, each
       against its own tight deck, to pay for it (doc/failures.rst, "System bench's step
       control moved trip points", "Kickback bench longer than its figure needs" and "Trim
       bench too long for a two-core CI").
     - ``make system-reference``, the system bench against bench/system_tight.sp at the five
       corners on samples 1 and 2: equal trim codes and every trip point within one 0.1 mV
       step, recorded on 505a5d1. The same comparison on the draw of ``--seed 1`` fails the old
       deck (0.3 mV at slow_hot_lowres) and passes the new one. tests/test_stimulus.py holds
       the phase times and their trtol to the schedule.
   * - R5.2
     - With the delayed clock, the precharge is two PMOS in series for about 335 ps at 85 C. It
       no longer clears the last decision, so the hot corners went to -0.2 to -0.5 mV of
       hysteresis and slow_hot_lowres sample 6 to a residual of 1.55 mV (CI run of 81d9b06).
     - a row once met, missed
     - None now. The latch stays the drawn StrongARM without the stretch, and the own
       hysteresis row stays pending at slow_cold with eight recorded attempts. A stretch that
       keeps one precharge device a node is left for after the edge slicer and the drawn macro.
     - the own hysteresis row at every corner and sample; residual_offset, trip_after_zero and
       trip_after_one. The model's records with noise and hysteresis together are later work.
   * - R5.3
     - Calibrated at one end of the temperature range and measured at the other with the code
       held, trip points exceed 1.5 mV.
     - residual offset claimed beyond its condition
     - Datasheet and README narrowed; recalibrate after a temperature change.
     - temperature_record, pending
