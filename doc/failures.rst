Design failures
===============

Each failure met while designing, with its cause and fix. The first four were seen in the
first-cut block runs; the logs of those runs were not kept, so no figure is given for them. A
figure that is given names the run that made it.

Latch too slow to regenerate at 1.08 V
--------------------------------------

Cause: with the cross-coupled NMOS pair at the minimum length of 0.13 um, the latch outputs hung
near threshold at the slow corners, where the pair regenerates with little overdrive.

Fix: the cross-coupled NMOS (XM3, XM4 in kunslicer_latch) at L = 0.25 um. The kit's reverse
short-channel effect gives them about twice the current of the 0.13 um device near threshold.

SR latch started the wrong pull-down on the losing side
-------------------------------------------------------

Cause: both StrongARM outputs fall together before one of them turns back up. The losing
output's common-mode dip (down to about 0.55 V at slow_hot) crossed the threshold of the local
inverter in the SR latch, which briefly pulled the wrong output down.

Fix: the local inverters in kunslicer_sr are sized for a threshold near mid-supply, below the
loser's dip.

Latch remembered its last decision
----------------------------------

Cause: with only the output nodes precharged, the internal nodes between the input pair and the
cross-coupled NMOS kept the charge of the last decision, and the next decision leaned towards it.

Fix: two more precharge PMOS (XM9, XM10) on those internal nodes. At the slow corners some memory
is left; the system bench's hysteresis_mv reports it at every corner and seed, and the residual
offset row takes the worse of the two staircase trip points, so a memory that moves either trip
point beyond 1.5 mV fails.

Trim DAC carry skewed by the steering switches
----------------------------------------------

Cause: with minimum steering switches on every bit, the switch drop grew with the bit current, so
the sink nodes of the larger bits sat lower and their sources' output conductance changed the
weights; the step across the 31 to 32 carry differed from the others.

Fix: switch widths in kunslicer_trimdac follow the bit current, so every sink node sits at about
the same voltage.

System bench too slow for CI
----------------------------

Cause: ``tran 5p 499n`` without a maximum step lets ngspice cap the step at 5 ps, which made one
system run take more than 6 minutes of CPU.

Fix: ``tran 20p 499n 0 20p``. One run at typ then took about 3 minutes of CPU
(``signoff sim signoff/kunslicer.toml system --corner typ --samples 2``, PRBS-7 without error on
both samples).

Later, with the preamplifier and latch extracted, a CI run took 207 CPU-minutes, 140 of them in
30 system runs of about 280 CPU-seconds each. The bench now runs at reltol 3e-4 with a 40 ps
largest step, and its staircases span +-2.0 mV instead of +-2.5 mV (480 ns instead of 500 ns).
``signoff sim`` of copies of the bench at typ and slow_cold, samples 1 and 2, gave 260 CPU-seconds
a run with the 40 ps step alone, about 190 at reltol 3e-4 and 130 at 1e-3. At 3e-4 the trim codes
were the same as at 1e-4, and the trip points the same at typ and within one 0.1 mV step at
slow_cold; at 1e-3 a typ sample moved by one step too, so 3e-4 was kept. The trim bench takes
fewer halvings: 9 for code 32, over +-10 mV around the code-31 trip point, and 12 for the others
over +-80 mV, instead of 14 for all. At typ, samples 1 and 2, that saved about a tenth of the
CPU time, and gave the same trip points within 5 uV and the same carry step within 30 uV. A
trip point that ends at the edge of its window gives no figure: a copy of the bench with the
code-32 window narrowed to +-0.1 mV printed its message and no figure at typ
(``signoff sim`` with ``--samples 0`` on a configuration that adds that copy as a bench).
With both changes two CI runs of the same circuits and benches took 150.4 CPU-minutes (commit
7d47124) and 166.5 (commit 584fdd3), the second a little over the
160 that we keep to. The trim bench at reltol 3e-4 saved nothing (typ and slow_cold, samples 1
and 2: about 54 CPU-seconds a run at 3e-4 and at 1e-4), so it stays at 1e-4. The system bench
stayed at reltol 3e-4 with a 40 ps largest step until the change below.

For a CI machine of 2 cores the bench had to come down by another 60%. The 40 ps largest step
was not what held it back: with 1 ns the run took 4% fewer iterations. The cause was XSPICE. With
any A device in the circuit ngspice cuts trtol from 7 to 1 for the whole run, unless the control
variable xtrtol names another whole number, which ngspice reads again at each resume. Gear at
trtol 7 and reltol 5e-4 ran in less than half the time, but it moved the trip points of typ
sample 2 by up to 0.19 mV against gear at reltol 1e-4 and trtol 1. Trapezoidal integration with
the steps given below kept them within 60 uV at typ samples 1 and 2 and slow_cold sample 2. These
figures come from ``ngspice -b`` on copies of the run decks that ``signoff sim
signoff/kunslicer.toml system --corner typ --samples 2`` (and ``--corner slow_cold``) wrote at
d22be4a, core extracted, with the staircases in steps of 10 uV. A looser step in the calibration
(trtol 3 at reltol 2.5e-4) gave fast_cold sample 1 trim code 34, where gear at reltol 1e-4 and
the bench of d22be4a give 35.

Fix: trapezoidal integration at reltol 2.5e-4, with trtol 2 for the comparisons that the logic
counts, 3 for the staircases and 28 for the rest (reset, the logic's wait, the end of the
calibration, the settle edges and the PRBS-7), switched by stop and resume. The phases are
shorter as well: the 1 GS/s clock starts one spare cycle after done (238 ns), with 2 settle edges,
staircases over +-1.7 mV and a stop 2 ns after the last edge (445 ns instead of 479). Run side by
side with d22be4a, ``signoff sim signoff/kunslicer.toml system --corner typ --samples 2 -j 2``
took 163.5 CPU-seconds against 436.3 (62.5% less) and at slow_cold 160.3 against 403.8 (60.3%
less), commit 3be6b7f, core extracted. The trim codes were the same at all five corners, samples
1 and 2, every trip point within one 0.1 mV step and PRBS-7 without error.

The decision did not follow the input at 2 GS/s
-----------------------------------------------

Seen in ``signoff sim signoff/kunslicer.toml delay2g --corner typ``: q stayed low, so the delay
could not be measured. A copy of that run with the latch nodes saved showed the cause: the
250 ps low phase left the latch outputs 20 to 30 mV apart, the loser of the last decision lower,
and the next decision followed that memory against an input of the other sign (the preamplifier
outputs 13 to 14 mV apart, reversing each cycle).

Fix: an equalising PMOS (XM11 in kunslicer_latch) between the latch outputs, on during precharge.
Wider cross-coupled devices or a wider clocked tail had not helped in the same copied run. After
the fix the same command gave 229.6 ps at 2 GS/s and 228.0 ps at 1 GS/s (227.97 ps before), with
kickback 0.62 mV and power 0.412 mW.

Hysteresis of about 1 mV remains
--------------------------------

Not a row failure, but a loss of margin: the system bench reports trip points after a 0 and
after a 1 that differ by -0.8 to -1.1 mV at fast_cold and by 1.0 to 1.4 mV at slow_cold (first
whole ``signoff run``, before the equaliser). The equaliser did not change it in copied runs of
the worst samples (-0.9 and 1.7 mV), so it is not precharge memory. The likely cause is the SR
latch's gate load on the latch outputs, which depends on the state that it holds; that is not
shown yet. The CI run of b430fc3, with the equaliser, gave 1.0 to 1.7 mV at slow_cold
and -1.0 to -0.8 mV at fast_cold. Not fixed; the residual offset rows still pass, with 1.35 mV
as the worst sample, at fast_cold. The cause was shown later, and the state-dependent part
removed, in "Hysteresis came from the SR latch, in two ways" below.

Trim bench lost operating points
--------------------------------

Seen in the first whole ``signoff run``: 3 of the 48 trim runs (typ sample 2, slow_cold sample
2, fast_cold sample 6) stopped with "Transient op failed, timestep too small" after gmin and
source stepping had failed, so trim_range and trim_sigmas had no value. Each of the 70 runs of a
sample starts from a new operating point with the clock low, where the SR latch is bistable.

A nodeset of q = 0 did not cure it: the second whole run lost 3 other samples, all at code 32.
One operating point at code 32, copied from typ sample 1, showed two causes. With the trim bits
made by behavioural sources of floor() of a code voltage, every stepping method failed; with
linear sources the operating point converged, but with the SR latch balanced half-way
(q = qb = 0.47 V), a state that it never holds in use.

Fix: the trim bits are linear sources, vdd times a gain of 0 or 1 that the control loop sets by
alter for each code, and an ``.ic`` holds q = 0 and qb = vdd for the operating point, as after a
0 decision, and releases them for the transient.
``signoff sim signoff/kunslicer.toml trim --corner typ --samples 2`` then ran with no failed
stepping at all.

Input coupling of the drawn preamplifier
----------------------------------------

The first preamplifier layout had the gate tracks of inp and inn next to each other under both
rows of the input pair, and their spines side by side. ``signoff sim
signoff/kunslicer_preamp.toml cin --corner typ`` gave 40.7 fF against 40 fF, where the schematic
gives 28.5 fF. The extracted netlist (``signoff extract signoff/kunslicer_preamp.toml
kunslicer_preamp``) showed 4.1 fF from inp to inn. The drive is differential, so that coupling
counts twice.

Fix: a vss gate track runs between the inp and inn tracks, and the vss spine between their
spines. inp to inn fell to 0.15 fF and the same command gave 35.4 fF.

Drawn latch with a built-in offset
----------------------------------

The first latch layout had its pairs in ABBA and every spine at one side of the block.
``signoff sim signoff/kunslicer_latch.toml delay --corner typ`` failed with "q moves 0 times
after the clock edge": the latch took the same decision every cycle, at +-13 to 20 mV on its
inputs. The extracted netlist gave dp 7.4 fF and dn 5.6 fF of wiring, because the outer units
of ABBA (A) have the longer tracks, and the clock coupled 0.76 fF into outn_n but 0.17 fF into
outp_n, because the clock gate track of the PMOS row lay next to the outn_n gate track. In a
copy of that run with the latch's wiring capacitors deleted, the delay was 202.8 ps; with only
those on outp_n and outn_n deleted, 223.7 ps.

Fix: the pairs are interdigitated ABAB, with drain and source swapped on B so that each side is
the mirror image of the other; the spines mirror about the centre line (clk on it, vss at the
edge); the clock gate track lies between the two output gate tracks. The wiring is then dp
8.25 fF, dn 8.52 fF, outp_n 8.2 fF and outn_n 8.8 fF, and the same command gave 314 ps.

Drawn latch too slow at the slow corners
----------------------------------------

With the latch drawn as above, ``signoff run signoff/kunslicer_latch.toml -j 2`` gave a delay
of 314.2 ps at typ, 551.4 ps at slow_cold, 561.5 ps at slow_hot, 191.9 ps at fast_cold and
573.9 ps at slow_hot_lowres, against 450 ps. The schematic figures assumed 1 fF of wire on each
latch output, and the layout has about 8 fF: 2.4 fF to the internal node of the same side,
2.7 fF to vss, 2.0 fF to vdd, 0.8 fF to clk and 0.6 fF to the other output. At about 21 ps per
fF (design review, R3.1) that accounts for the excess.

Three layouts were tried, each checked with ``signoff sim signoff/kunslicer_latch.toml delay
--corner slow_hot``:

.. list-table::
   :header-rows: 1

   * - Layout
     - outp_n, outn_n wiring (fF)
     - Delay at slow_hot (ps)
   * - mirrored ABAB, spines about the centre line
     - 8.2, 8.8
     - 561.5
   * - output spines away from the dp and dn spines, no outer shield tracks
     - 8.4, 8.7
     - 557.7
   * - as the second, without the tie strip between the NMOS and PMOS rows
     - 8.3, 8.6
     - 552.2

None of these moves the outputs much, because most of their metal is the track and spine
style itself: four Metal2 tracks of 2.6 to 3.9 um, a Metal3 spine across two rows and Metal1
runs from the 0.4 um PMOS up to tracks above them. Not fixed. The outputs need a tighter
layout, with the cross-coupled NMOS and PMOS of one side in one column and the output on Metal1,
or the latch must be sized for the drawn load. The compact redraw of the re-sized latch did
the first ("Compact latch: wiring above its targets" below, and the latch section of
doc/layout.rst), and the delay row is met with it.

Hysteresis came from the SR latch, in two ways
----------------------------------------------

The system bench takes 2.5 CPU-minutes a run, so we wrote a short bench for the trip point
alone (bench/hysteresis.sp). Three cycles at the test level plus or minus 5 mV set the last
decision, the fourth samples the level, and twelve bisection steps find the trip point after a
0 and after a 1. With the first-cut latch and SR latch,
``signoff sim signoff/kunslicer.toml hysteresis --corner slow_cold --samples 0`` gave
1.86 mV (+1.01 mV after a 0, -0.84 mV after a 1), and the same at fast_cold gave -0.96 mV. Both
agree with the system bench.

To find the cause we copied those runs twice and read the decision from the latch outputs
just before the clock falls (3.95 ns) instead of from q:

============================================  ==========  ==========
Copy of the hysteresis run                    slow_cold   fast_cold
============================================  ==========  ==========
SR latch in place, decision read at q         1.86 mV     -0.96 mV
SR latch in place, latch outputs read         -0.33 mV    not run
SR latch replaced by 2.5 fF on each output    0.03 mV     0.01 mV
============================================  ==========  ==========

The latch itself keeps no memory, so both parts come from the SR latch. Its q pull-up PMOS
was gated by the latch output directly and turned on during the common-mode fall, with its
drain at q or qb. That load depends on the state held and favours a change of decision, which
is the whole effect at fast_cold. At slow_cold a larger part has the other sign. Near the trip
point the latch had not decided when the clock fell, so the SR latch kept its last state. A
probe at +0.3 mV after a 0 showed both latch outputs still at 0.48 V, 9 mV apart, when the clock
fell.

Fix: the SR latch's inputs are one inverter each, reset low in every precharge, and the q
pull-up is gated through a second inverter (kunslicer_sr). The faster latch of the next
section shortens the late decisions. The figures after the fix are in doc/margins.rst.

Latch too slow for its layout
-----------------------------

``signoff sim signoff/kunslicer.toml delay --corner slow_hot,slow_hot_lowres -j 2`` was the
command for every step below. Each step is an edit of the two netlists.

=================================================================  ==========  ===============
Step                                                               slow_hot    slow_hot_lowres
=================================================================  ==========  ===============
first cut                                                          405.5 ps    418.9 ps
SR latch inputs through inverters, first-cut latch                 450.2 ps    not run
same, SR keepers at 0.3/0.8 um (drawable width)                    482.7 ps    493.2 ps
keepers at 0.3/0.4 um                                              463.9 ps    474.5 ps
cross-coupled NMOS 3 um, PMOS 1.2 um, tail 8 um                    449.5 ps    433.3 ps
same, PMOS 2.4 um                                                  465.1 ps    441.1 ps
SR drivers 1.6/1.0 um, inverters 0.8/0.4 um, keepers 0.3/0.13 um   435.6 ps    411.6 ps
input pair 6 um, tail 12 um                                        392.4 ps    381.3 ps
input pair 8 um, tail 16 um, NMOS 2 um at l=0.13 um, PMOS 1.2 um   365.8 ps    367.7 ps
input pair 6 um, SR drivers 2.4/1.2 um, inverters 1.6/0.5 um       365.4 ps    365.9 ps
cross-coupled NMOS 3 um at l=0.18 um, PMOS 0.8 um                  349.1 ps    343.5 ps
precharge widened (next section), final                            353.5 ps    344.4 ps
=================================================================  ==========  ===============

The first SR step cost a stage on the rising edge, and the keepers' gates at 0.3 um loaded q
and qb, so the latch had to gain about 100 ps. Wider cross-coupled devices alone did little,
and a wider PMOS pair slowed the common-mode fall. The input pair set the pace. A 6 um pair
with a 12 um tail pulls the outputs down sooner, and regeneration starts earlier. The 8 um pair
was faster still but gave 3.4 mV of kickback at fast_cold
(``signoff sim signoff/kunslicer.toml kickback --corner fast_cold``), against 2.1 mV for 6 um.
The cross-coupled NMOS at l=0.18 um beat both l=0.13 um and l=0.25 um. The SR latch's input
inverters have a high threshold (PMOS 1.6 um, NMOS 0.5 um), so they switch early in the loser's
fall.

Latch not reset in the 2 GHz low phase after widening
-----------------------------------------------------

Seen in a copy of ``signoff sim signoff/kunslicer.toml delay2g --corner typ`` with the latch
outputs saved. With the widened latch and the first-cut precharge (0.6 um outputs, 0.4 um
internal nodes, 0.6 um equaliser) the outputs were still 24 mV apart, the last loser lower,
60 ps before the next rising edge. The delay2g figure (190.8 ps) hid this because the input
changes sign every cycle.

Fix: precharge PMOS at 1 um on the outputs and 0.6 um on the internal nodes, and the equaliser
at 1.2 um. The same copy then left 0.61 mV. Wider precharge (1.2, 0.8 and 2 um) left 0.06 mV
but cost 4 ps more at slow_hot.

Hysteresis at slow_cold still near 1 mV
---------------------------------------

Not met. After the SR latch and latch changes above,
``signoff sim signoff/kunslicer.toml hysteresis --corner slow_cold --samples 0`` gives 0.99 mV,
against +-0.5 mV. The other four corners are within 0.25 mV (doc/margins.rst).

Cause: at -20 C and 1.08 V the latch regenerates slowly near its balance point. Both outputs
settle at 0.45 to 0.5 V, where the cross-coupled PMOS have little overdrive and the NMOS are
below threshold, and their difference grows by e in 130 to 150 ps. At 0.6 mV, a copy of the
bench run with the latch outputs saved showed them 100 mV apart when the clock fell, and the SR
latch kept its last state. The trip point therefore moves towards the last decision by about
0.5 mV on each side.

Attempts, each an edit of the latch or SR netlist, with the hysteresis bench at slow_cold and
the delay bench at slow_hot:

===========================================================  ==========  ==========
Change                                                       Hysteresis  Delay
===========================================================  ==========  ==========
none (before the precharge was widened)                      1.04 mV     349.1 ps
tail 4 um, cross-coupled PMOS 1.6 um                         1.19 mV     377.7 ps
cross-coupled PMOS at l=0.25 um                              1.19 mV     361.0 ps
SR input inverters 1.0/0.5 um, lower threshold               1.28 mV     368.8 ps
none (final)                                                 0.99 mV     353.5 ps
final, cross-coupled PMOS 2.4 um (ng=4)                      0.82 mV     365.0 ps
final, cross-coupled NMOS at l=0.25 um                       0.65 mV     362.3 ps
final, cross-coupled NMOS at l=0.22 um                       0.74 mV     356.9 ps
===========================================================  ==========  ==========

A longer cross-coupled NMOS helps, because the reverse short-channel effect gives it more
current below threshold, but every change that moved the hysteresis towards 0.5 mV also pushed
the slow_hot delay past its 360 ps pass mark. The l=0.22 um pair (347.9 ps at
slow_hot_lowres) is the best trade found and is not taken yet, since it was not run through
the other benches. Reaching +-0.5 mV needs more gain at the latch's balance point at slow_cold,
for example a latch whose regeneration does not rely on PMOS below threshold.

Cascode gate followed the supply
--------------------------------

Seen in ``make headroom JOBS=2`` on the first netlists: the cascode gate sat 64 to 108 mV below
vdd at every corner and moved 14 mV between vcm 0.65 V and 0.75 V at typ, so the cascodes ran
out of VDS at the hot, low-supply crossings (ff_hot_low -64.4 mV, fs_hot_low -27.4 mV, the
cascode at code 63) while the pair kept 190 mV or more at the cold corners.

Cause: the replica chain (xrfeed, xmrep, xrshift) is a divider from vdd to the tail node. With
the shift resistor at 46 um against a 14 um feed, about three quarters of the chain lies below
the gate, so the gate followed vdd.

Fix: xrshift at 5 um. The gate then sits one replica VGS and a small drop above the tail node,
and moves 40 mV for 77 mV of tail node at typ. In the same run set, ff_hot_low went to -4 mV and
slow_hot fell from 20 to -9 mV, because the pair at slow_hot now got less VDS.

Tail at its VDSAT floor at the slow corners
-------------------------------------------

Seen in ``make headroom JOBS=2``: the tail had 22.2 mV at slow_cold and 17.5 mV at
slow_hot_lowres (both at vcm 0.65 V). Doubling the tail and its reference (xmtail 200 um, xmref
60 um) gained only 9 mV (31.3 mV at slow_cold), because its VDSAT was already near the weak
inversion floor (110 mV to 101 mV at -20 C).

Fix: the tail node was raised instead. The input pair went from 9 um to 12 um, which lowers its
VGS, and the tail then has 52.4 mV at slow_cold and 52.6 mV at slow_hot_lowres. The wider pair
raised the gain and cin (37.5 fF at fast_cold,
``signoff sim signoff/kunslicer.toml cin``), so the loads went to 13.1 um (3.4 kohm) and the
DAC mirror (xmpout) to 2.1 um to keep the gain near 3 and the trim reach.

Headroom at 85 C and 1.08 V not met
-----------------------------------

The 50 mV mark is still missed at slow_hot (5.6 mV, the pair at code 63) and at the crossings
ff_hot_low (-1.3 mV, the cascode at code 63), fs_hot_low (20.4 mV) and sf_hot_low (36.3 mV), in
``make headroom JOBS=2`` on the present netlists. Three attempts were recorded:

1. Tail twice as wide (above): slow_cold 22.2 to 31.3 mV, no help at 85 C.
2. Shift resistor from 46 um to 5 um (above): ff_hot_low -64.4 to -4 mV, slow_hot 30.6 to
   -9 mV.
3. Pair 12 um, cascodes 8 um to 10 um, loads 13.1 um: worst -1.3 mV (ff_hot_low) and 5.6 mV
   (slow_hot), every other corner and crossing at 20 mV or more.

A sweep of the bias chain around attempt 3 (feed 10 um to 20 um, shift 4 um to 10 um, replica
0.6 um to 1.5 um wide) only traded slow_hot against ff_hot_low. The best worst case was 7 mV,
with the gain down to 2.81 at typ. At ff_hot_low, code 63, the pair and the cascode together get
380 mV against 374 mV of VDSAT, so 100 mV more room below the outputs is needed there. That
needs a smaller tail node (a larger pair VGS, which fails the slow_cold tail), a higher output
common mode (less gain) or lower VDSAT (wider cascodes, which take the slow_cold bandwidth below
1.5 GHz: 1.48 GHz with 12 um cascodes). Two more attempts followed, a current bleed at the
outputs and then into the cascode sources. The second met the mark (below, and doc/headroom.rst).

Delay bench with mismatch at a crossing
---------------------------------------

Seen in ``make crossings CROSSING_CORNERS=ff_hot_low JOBS=2``, first version: the delay bench
with ``--samples 2`` lost sample 1 ("q moves 0 times after the clock edge"). The delay bench
runs at trim code 31 without calibration, so a sample whose untrimmed offset is larger than the
5 mV drive never toggles q. The trim bench at the same crossing gave sample 1 an untrimmed
offset of -5.57 mV. The delay row has no samples.

Fix: make crossings runs the delay bench without mismatch, and trim and system with 2 samples.

Current bleed at the outputs had no room
----------------------------------------

Seen in ``signoff sim bench/crossings.toml headroom --corner CORNER --samples 0 -j 2`` with two
PMOS sources (4.72 um / 0.5 um / 2, mirrored from xmpdiode) from vdd into outp and outn, on the
sizes of attempt 3: xmbleed_p had -4.4 mV at fast_cold and -1.9 mV at slow_cold (code 63), and
the slow_cold bandwidth fell from 1.54 GHz to 1.42 GHz. The pair at slow_hot only went from
5.6 mV to 8.5 mV.

Cause: the bleed lifts the outputs to 220 to 280 mV below vdd at code 31, and at codes 0 and 63
the higher output leaves its PMOS 158 to 175 mV of VDS against 160 to 177 mV of VDSAT. The
drain capacitance lands on the outputs, which set the bandwidth. The room that the bleed gave
went to the cascode, since casc follows the tail node and not the outputs.

Fix: the bleed feeds the cascode sources (drain_n, drain_p) instead, where its drain has 0.5 V
or more, and casc was raised (xrshift 11 um, xmrep 0.55 um) to pass the room on to the pair.

Shorter input pair raised its VGS
---------------------------------

Seen in ``signoff sim signoff/kunslicer.toml cin --corner fast_cold --samples 0 -j 2`` and the
headroom bench at slow_cold: a 12 um / 0.25 um pair, tried to keep the width with less gate
area, gave 34.0 fF and left the tail 42.9 mV at slow_cold (53.1 mV with 0.3 um in the same
netlist). The kit's reverse short-channel effect raises the threshold at 0.25 um. The pair went
to 10 um / 0.3 um instead (32.5 fF).

Narrower pair took the tail below the mark
------------------------------------------

Seen in the headroom bench at slow_cold with the pair at 10 um (for cin) and the tail at
200 um: the tail had 41.9 mV, since the pair VGS rose. Fix: the tail at 165 um, so the pair
carries less current. This costs about 9% of gain (2.82 at slow_cold).

Bleed into the cascode sources cost bandwidth
---------------------------------------------

Seen in the headroom bench at slow_cold: with 9.44 um bleed devices (about 20 uA a side) the
bandwidth fell to 1.41 GHz. With 5.9 um it was 1.507 GHz, and 1.563 GHz with the same devices
turned off (gates at vdd), so the lower cascode current costs more than the drain
capacitance. Fix: 5.9 um bleed devices, loads 0.5 um wide (7.2 um long) and cascodes at 8 um,
which give 1.504 GHz in ``make headroom JOBS=2``.

Headroom at 85 C and 1.08 V met with the bleed
----------------------------------------------

The shortfall of the previous section was closed in a fourth and fifth attempt, both recorded
in doc/headroom.rst. Attempt 4 (bleed at the outputs) failed as described above. Attempt 5
(bleed into the cascode sources, pair 10 um, tail 165 um, cascodes 8 um, loads 0.5 um / 7.2 um,
casc raised, DAC unit 0.8 of the diode) meets the 50 mV mark at every corner and crossing in
``make headroom JOBS=2``. The smallest margins are 51.8 mV (slow_cold, xmtail), 52.5 mV
(slow_hot_lowres, xmtail), 53.1 mV (slow_hot, xmin_n) and 59.0 mV (ff_hot_low, xmcas_n). The
schematic cin is 32.5 fF at fast_cold. The price is about 9% of gain and a 436.0 ps delay at
slow_hot_lowres (417.9 ps before).

Compact latch: wiring above its targets
---------------------------------------

The compact latch (doc/layout.rst) was aimed at about 2 fF of wiring on each output and under
1 fF on dp and dn. Neither was reached. The capacitances below are the sums per net of
build/extracted/kunslicer_latch.spice after ``make layout`` and ``signoff extract
signoff/kunslicer_latch.toml kunslicer_latch``. The delay is the worse decision at slow_cold,
from ``signoff run signoff/kunslicer_latch.toml -j 2``, or from ``signoff sim
signoff/kunslicer_latch.toml delay --corner slow_cold`` where both decisions are given.

==================================================  ==========  ==========  ========
Layout                                              Outputs     dp, dn      Delay
==================================================  ==========  ==========  ========
first cut, crossings 0.25 um apart                  3.80, 3.48  2.25, 2.20  406.5 ps
same, PMOS row 0.4 um higher                        3.66, 3.58  2.28, 2.24  not run
output precharge stacked in the column              3.56, 3.45  2.31, 2.26  not run
crossings 0.7 um apart                              3.26, 3.05  2.31, 2.27  not run
gap 2.3 um, poly gate links, output track higher    2.86, 2.73  2.33, 2.28  389.1 ps
==================================================  ==========  ==========  ========

In the first cut the output precharge sat at the end of the PMOS row and one poly bar in the
gap joined the gates of a column. Outputs are outp_n and outn_n, in fF, and so are dp and dn.

Most of what is left lies in the devices and right beside them. Magic counts the Metal1 strips
of the PCells as wiring, and each drain strip of the pair runs 1.5 um between two tail strips
0.35 um away (0.65 fF from dp to tail alone). Metal2 lines at minimum space couple strongly.
Spacing the two output crossings from 0.25 to 0.7 um took 0.3 fF off each output, and the
well edge near the upper crossing added 0.3 fF to that output only. Swapping the two crossings
between the outputs moved that 0.47 fF with them. Not fixed. The delay row is met with 21 ps to
spare under 405 ps, so the latch was not re-sized.

Latch decisions of unequal speed
--------------------------------

The delay row takes the slower of the two decisions, and the compact latch decides one way
20 to 60 ps slower than the other at slow_cold, from wiring differences of 0.1 fF or less.
``signoff sim signoff/kunslicer_latch.toml delay --corner slow_cold`` for each step:

=====================================================  ========  ========
Change                                                 Rise      Fall
=====================================================  ========  ========
tail track moved off the inn line                      405.0 ps  347.5 ps
inputs contacted level, lines 0.85 and 1.3 um down     384.3 ps  362.0 ps
same, output crossings swapped                         358.0 ps  394.4 ps
second row, input stubs of equal length                394.2 ps  354.6 ps
second row, crossings 0.3 um lower (final)             384.1 ps  362.3 ps
=====================================================  ========  ========

The split follows the output crossings, since it changes sign when they are swapped. Lowering
the crossings balanced the outputs' totals to 0.03 fF but left the split as it was, so the
cause is more likely the coupling from dp and dn into the outputs. The lower crossing runs just
over the NMOS drains of both sides, and its output takes 0.06 fF more from its own node and
0.05 fF more from the other node than the other output does. The input wiring changes the split
by up to 35 ps in either direction. In the final layout inn carries 0.3 fF more coupling to the
tail than inp, which happens to work against the crossings.

We then tried crossings in which both outputs change height at the centre line, so that each
output runs high on its own side and low on the other. outn made the change on Metal2 and outp
over Metal4, across the clock's Metal3 line. The same command gave:

=====================================================  ========  ========
Crossing that changes height                           Rise      Fall
=====================================================  ========  ========
at 0.5 um from the centre, inputs as in the final      384.1 ps  366.9 ps
same, input stubs of equal length                      393.8 ps  359.2 ps
same, at 0.8 um                                        387.5 ps  362.0 ps
same, at 1.0 um                                        385.8 ps  362.2 ps
at 1.0 um, Metal3 pads grown for DRC, inp line lower   389.4 ps  359.7 ps
=====================================================  ========  ========

The couplings between the nodes and the outputs then agreed within 0.02 fF, but outp took up
to 0.07 fF more from clk than outn did, at its Metal4 hop and via stacks, and 0.1 fF more from
vss. The outputs rose to 3.03 and 2.91 fF in the last row. None of these beat the final layout,
so it was not taken. Not fixed. The split is 22 ps at slow_cold in the latch's own bench and
1 ps in the whole slicer (doc/layout.rst). A next attempt would move clk off the centre line
where the outputs cross.

Small layout faults on the way
------------------------------

- ``signoff extract signoff/kunslicer_latch.toml kunslicer_latch`` found four extra PMOS of
  w=50n between clk and vss. The clock contacts' poly reached 50 nm into the guard ring's top
  piece, which had been placed without its own 0.8 um width. The ring now starts 0.6 um clear
  of the well.
- ``signoff run signoff/kunslicer_latch.toml -j 2`` failed Gat.b (poly notch of 0.09 um) where
  the poly link between the NMOS and PMOS gate bars ran beside the inner finger. The link is
  now drawn as that finger's continuation.
- Without the Metal2 track under the inputs, the same extraction split the tail into three
  nets, because the PCell's drain strips are not joined in Metal1. The tail's drains are now
  joined by a Metal2 track over the device.

Re-biased preamplifier drawn in the old floorplan
-------------------------------------------------

The first layout at the new sizes kept the old floorplan, with the bleed pair added to the PMOS
row at the top of the block. ``signoff run signoff/kunslicer_preamp.toml -j 2`` passed, but
with 37.99 fF at fast_cold, against our target of 38 fF. The extracted netlist (``signoff
extract signoff/kunslicer_preamp.toml kunslicer_preamp``) showed where the wiring went:

=======================  =========  =========================================================
Net                      Wiring     Largest parts
=======================  =========  =========================================================
inp                      7.8 fF     vss 5.1 fF, tail 2.2 fF (its gate track next to the tail
                                    track)
inn                      6.9 fF     vss 6.1 fF
drain_n                  37.5 fF    drain_p 18.4 fF, tail 7.1 fF, nbias 5.3 fF
drain_p                  34.6 fF    drain_n 18.4 fF, vss 6.1 fF
outp, outn               12.9 fF,   each other 5.4 fF
                         11.2 fF
=======================  =========  =========================================================

The drain_n and drain_p spines ran side by side from the input pair to the top of the block, and
the output tracks and spines were neighbours too. Both pairs swing in antiphase, so that
coupling counts twice.

Fix: the gates of the input pair go straight up to Metal4 lines (inp at the gate bars, inn
0.97 um below), with no Metal2 track or spine. Every drain and output track lies between vss
shield tracks, and each of their spines lies between quiet spines (vss, casc, vdd, nbias,
ibias). The PMOS row moved down beside the cascode row, which shortens the drain spines. The
same run then gave 35.64 fF at fast_cold, with inp 4.0 fF, inn 4.0 fF, drain_n 23.6 fF,
drain_p 22.4 fF, outp 10.1 fF and outn 10.3 fF of wiring.

Output tracks too close to the resistor pads
--------------------------------------------

With the loads at 7.2 um, the output tracks first sat 0.2 um above the top of the loads, as
before. ``signoff run signoff/kunslicer_preamp.toml -j 2`` failed M1.b (0.165 um notch between
the resistor's top pad and the via pad of the track), and the same at the feed resistor. Fix:
the tracks of outn and casc now sit over the top pads, so that both pads merge.

Drawn preamplifier wiring cuts the bandwidth
--------------------------------------------

``signoff sim signoff/kunslicer.toml headroom --corner slow_cold --samples 0 --schematic``
gives a bandwidth of 1.38 GHz at code 31. With the blocks extracted the same bench stops,
because it probes the preamplifier's devices by name (xmin_p and so on), and the extracted
netlist has other names. We ran a copy of its run folder
(``signoff sim signoff/kunslicer.toml headroom --corner slow_cold,slow_hot_lowres --samples 0
-j 2 --out build/runs/headroom_extracted``) with the preamplifier probes taken out:

================================================  ==========
Copy of the slow_cold run, preamplifier wiring    Bandwidth
================================================  ==========
as extracted                                      0.884 GHz
capacitors on outp and outn deleted               1.099 GHz
capacitors on drain_n and drain_p deleted         1.049 GHz
every preamplifier capacitor deleted              1.374 GHz
================================================  ==========

The same copy at slow_hot_lowres gave 0.949 GHz. Junction areas made no difference in the
copy with the capacitors deleted. The drain_n and drain_p wiring (about 23 fF each) sits at
the cascode sources, where the bleed has lowered the cascode current and with it their gm. Their tracks and spines from the pair to the cascodes and on to the bleed pair
are the long part. Not fixed. A layout with each pair unit under its own cascode unit (the
drain joined by a short Metal1 run, no track or spine) and the bleed devices beside them would
remove most of it. The headroom bench also needs a way to run on the extracted block.

Right bleed well flush with its tap (NBL.a)
-------------------------------------------

In the stacked redraw of the preamplifier, ``signoff run signoff/kunslicer_preamp.toml -j 2``
failed NBL.a (nBuLay width 1 um) at the right bleed well, twice, while the left well passed.
The kit's deck grows a buried layer under every well wider than 3 um (the well shrunk by
1 um) and checks its union with the taps' own buried layer. The right well ended exactly at
the edge of the tap's buried layer, and the union had a notch. Fix: both wells are drawn alike,
with the well edge 0.7 um past the tap.

Load pad against the output via (M1.b)
--------------------------------------

The same run failed M1.b (0.065 um notch) where the bottom pad of the outp load sat 0.6 um
above the outp track, just over the via pad. Fix: the loads stand 0.8 um above the track.

Drawn preamplifier wiring cuts the bandwidth, second pass (open)
-----------------------------------------------------------------

The bandwidth bench runs on the extracted preamplifier (``signoff sim signoff/kunslicer.toml
bandwidth --corner slow_cold -j 2``, latch extracted too). The schematic gives 1.383 GHz at
slow_cold (``--schematic``). The 1.50 GHz of the headroom record predates the latch speed-up, and
the same run folder with the earlier latch netlist put back gives 1.504 GHz.

.. list-table::
   :header-rows: 1

   * - Preamplifier layout
     - drain_n, drain_p (fF)
     - outp, outn (fF)
     - Bandwidth
   * - first layout at these sizes
     - 23.6, 22.4
     - 10.1, 10.3
     - 0.884 GHz
   * - pair units under their cascodes, bleeds at the row ends, outputs straight up to the loads
     - 7.7, 8.2
     - 2.2, 2.1
     - 1.199 GHz
   * - drain tracks apart with tail between, dummies tied through their gate bars, no vdd or vss
       track over the pair
     - 6.0, 5.9
     - 2.1, 2.0
     - 1.234 GHz

Wiring from ``signoff extract signoff/kunslicer_preamp.toml kunslicer_preamp``. The first
row was measured in a copy of the headroom run, the others with the bandwidth bench. Copies of
the last slow_cold run folder with some extracted capacitors deleted show where the rest goes:

.. list-table::
   :header-rows: 1

   * - Copy of the slow_cold bandwidth run
     - Bandwidth
   * - as extracted
     - 1.234 GHz
   * - preamplifier capacitors on drain_n and drain_p deleted
     - 1.311 GHz
   * - preamplifier capacitors on outp and outn deleted
     - 1.304 GHz
   * - latch capacitors on its inputs deleted
     - 1.292 GHz
   * - every preamplifier capacitor deleted
     - 1.394 GHz

The target of 1.3 GHz is not met. The 2 fF on each output cost as much as the 6 fF on each
drain net, and 0.5 to 0.6 fF of each output's figure is its coupling to the drain net between
the Metal1 strips of the cascode units.
The latch's own input wiring costs another 0.06 GHz. The top netlist still adds its estimated
5 fF on each preamplifier output, in the schematic and the extracted runs alike. With the
compact latch merged, ``signoff sim signoff/kunslicer.toml bandwidth`` gives 1.13 GHz at
slow_cold (commit 0d9fc83). The delay row is still met there with 388.5 ps, and the budget stays
on the pending list.

The model's lost-decision rule misread the latch
------------------------------------------------

Seen in ``signoff sim`` of the model bench at slow_cold on the first cut: the model dropped a
decision whenever its delay passed the clock's high time, but at 2 mV the transistors move q
532 ps after the edge while the clock falls at 500 ps. The SR latch finishes a decision that the
latch made before the clock fell. A second cut took the decision time from the latch outputs
lying half a supply apart, and failed at slow_cold too: the outputs never get that far apart
before precharge, and the SR latch's input inverters, whose threshold is high, switch first.

Fix: the model bench reads the time at which the SR latch's input inverters take the decision
(s or r through half the supply) and fits sr_ps, the SR latch's share of the delay (47 ps at
typ, 83 ps at slow_cold). The model loses a decision only when delay less sr_ps passes the
clock's high time.

A reset that the logic never saw
--------------------------------

Seen in the first ``make model-records``: one seed a corner ended with an unknown code and a
residual of 13.7 mV. The record held rst_n low from time zero and only released it, so
kunslicer_cal, whose reset acts on the falling edge, never left its unknown power-up state in
simulation. Fix: the record pulses rst_n low before each seed. The logic itself resets from an
unknown state once rst_n falls or a clock edge comes while it is low (cal_reset covers both).

Trim bench too long for the CI budget with the model and the flow
-------------------------------------------------------------------

Adding the model bench (5 corners and a fault, about 50 CPU-seconds each) and the flow (about
50 CPU-seconds) would have taken CI past 160 CPU-minutes again. The trim bench now measures code
31 first over +-40 mV in 11 halvings, code 32 around it, and codes 0 and 63 in windows of 12 to
45 mV below and above it in 10 halvings. Its repeat check decides code 31 again only at the two
ends of its final bracket. That is 42 transients a sample in place of 57, 37 CPU-seconds a run
in place of 54 (``signoff sim signoff/kunslicer.toml trim --corner typ --samples 2``, range
29.77 and 29.21 mV for samples 1 and 2, against 29.76 and 29.21 mV in the CI run of 584fdd3).
A first try of the repeat check wrote ``let above = high_side > low_side``, which ngspice's
control language reads as a redirection into a file named low_side; it now uses ``gt``.

Preamplifier bandwidth below the design's budget
------------------------------------------------

The design budgets at least 1.5 GHz of -3 dB bandwidth at slow_cold for the preamplifier with the
latch and the DAC as its load. The bandwidth bench gives 1.38 GHz on the schematic and 1.13 GHz
with the preamplifier and latch extracted (commit 0d9fc83), since the latch's input pair was
widened to make the delay row at the slow corners. The output pole is the load resistor against
the cascode drain, the DAC switches, the latch pair's gates and the wiring, so three attempts cut
the resistor or the capacitance, each in a copy of the netlists, on the schematic at slow_cold
(``signoff sim signoff/kunslicer.toml bandwidth delay --schematic --corner slow_cold`` in
copies of commit 5091eda):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Bandwidth (GHz)
     - Gain
     - Delay, 5 mV (ps)
   * - as drawn (cascodes 8 um, loads 7.2 um long)
     - 1.38
     - 2.82
     - 358.0
   * - 1: cascodes 5 um wide, less drain capacitance
     - 1.49
     - 2.77
     - 362.3
   * - 2: loads 6 um long, 17% less resistance
     - 1.56
     - 2.37
     - 375.4
   * - 3: both
     - 1.67
     - 2.33
     - 379.7

Each attempt widened the bandwidth and slowed the decision, because the latch samples an input
that has settled for half a cycle, and the gain, not the bandwidth, sets the voltage that it
starts regenerating from. Extraction took 18% off the bandwidth of the drawn preamplifier, so
even the third attempt would come to about 1.37 GHz extracted, at 22 ps more delay and 17% less
gain (which also raises the latch's share of the input offset). The budget served the delay row,
which is met at every corner, so none of the attempts was taken. It stays on the pending list
as missed, with 1.13 GHz extracted as its figure.

Evaluation window: first series precharge did not reset at 2 GS/s
-----------------------------------------------------------------

The delayed clock (doc/margins.rst, "Evaluation window") turns every precharge device into two
PMOS in series. The first cut had 1 um clk devices over 2 um clk_late devices, and the equaliser
(1.2 um) between the inner nodes. In a copy of the delay2g bench at typ with rate2g high, q
never moved: the losing output reached only 1.17 V in the 250 ps low phase, so the same side
lost every cycle. The equaliser did nothing there, because both inner nodes sit at vdd.

Fix: the clk device at the output with ng=2 (its one drain strip on the output), the clk_late
device twice as wide at vdd, and an equaliser of three PMOS in series (clk, clk_late, clk)
directly between the outputs. A single clk-gated equaliser would short the outputs during the
stretch. The copies were schematic runs of
``signoff sim signoff/kunslicer.toml delay2g hysteresis --schematic`` on netlists derived from
e97050f.

Evaluation window: weak precharge made the hysteresis worse
-----------------------------------------------------------

With the stretch and a 2 um over 4 um precharge, the slow_cold hysteresis (hysteresis bench,
schematic, no mismatch) rose to 2.47 mV: the precharge now gets only about 330 ps, and the
outputs were still 18 mV apart at the next rising edge. With the ng=2 devices and the direct
equaliser it fell to 0.04 to 0.10 mV. Then the hot corners went negative (-0.31 mV at slow_hot,
-0.25 mV at slow_hot_lowres), because the 1 um precharge of dp and dn left them 7 mV apart;
1.6 um over 3.2 um mended that. The delayed clock's fall at first came 149 ps after the pin's
and left 0.26 to 0.34 mV at slow_cold. A weaker first inverter for a longer delay gave a slow
edge that starved the precharge (1.15 mV, and 9.25 mV when weaker still), so the chain is now a
NAND with rate1g and a strong inverter with a sharp fall, 185 ps after the pin at slow_cold
(118 ps at typ). All schematic, in copies of the latch netlist before ad5bcca.

Evaluation window: the double-tail latch was too slow at 1.08 V and -20 C
--------------------------------------------------------------------------

The alternative to the stretch was a double-tail latch. With a 12 um clocked tail, a 6 um input
pair, a 12 um PMOS tail driven by an inverter of clk and a 3 um/2 um latch stage, it gave 554.4 ps
at slow_cold and 0.605 mV of hysteresis (schematic, delay and hysteresis benches on a copy). At
1.08 V and -20 C the second stage sits with both devices near threshold behind the PMOS tail's
drop, and the first-stage nodes collapse within about 50 ps, so its regeneration is no faster
than the StrongARM's. Its first cut also had the decision's polarity inverted, which showed as
trip points at the +-20 mV ends of the hysteresis bench's bracket. Not taken; the comparison
table is in doc/margins.rst.

Evaluation window: q no longer follows at 2 GS/s and slow_hot
-------------------------------------------------------------

Not mended before the stretch was taken out (next section). With rate2g high the latch was a
plain StrongARM again, but its outputs carried the wider series precharge and equaliser. In ``signoff sim signoff/kunslicer.toml delay2g
--schematic --corner slow_hot`` on ad5bcca the outputs are still 190 mV apart when the clock
falls, and q does not follow the input (the first cut, e97050f, gave 345.1 ps there). The
stretch row delay_2g is held at typ, where it gives 196.0 ps on the schematic, so no row fails.
The datasheet states 2 GS/s at the typical corner only.

Evaluation window stretched by a delayed clock (eighth hysteresis attempt, not kept)
-------------------------------------------------------------------------------------

The latch with the delayed clock (doc/margins.rst, "Evaluation window (tried, not kept)") was
drawn, passed its own configuration (SIGNOFF PASS on cc9347e) and went into the whole slicer. In
the CI run of 81d9b06 on a clean clone (core extracted; stopped once its specification
report was written) the system bench gave:

===============  ===================  ======================
Corner           Hysteresis (mV)      Residual offset (mV)
===============  ===================  ======================
typ              -0.1                 -0.15 to 0.75
slow_cold        0.1 to 0.3           -0.25 to 0.95
slow_hot         -0.4 to -0.2         -0.55 to 1.05
fast_cold        -0.1 to 0.1          -0.15 to 0.85
slow_hot_lowres  -0.5 to -0.2         -0.65 to 1.55
===============  ===================  ======================

slow_cold was mended (0.9 to 1.6 mV before), but the hot corners moved the other way, and
slow_hot_lowres sample 6 tripped at 1.25 mV after a 0 and 1.55 mV after a 1, past the
specification's 1.5 mV. The schematic's hysteresis bench had shown only -0.1 mV there; with the
latch extracted the precharge, now two PMOS in series for about 335 ps at 85 C, no longer clears
the last decision, and its mismatch moves the 1 GS/s trip point away from the one found at
250 MHz. Two of the 30 runs (typ sample 5 and slow_hot sample 4) also stopped with "Timestep too
small" at trtol 28, which is why the system bench now uses 10 outside its counted comparisons
and staircases. The delay row was met with 367.7 ps at worst.

The latch, its layout, its planted fault and the top went back to their state before the
stretch (commit 8000d80), since a row once met, residual_offset, may not fail. A stretch that
keeps the precharge as one device at the hot corners, or a delayed clock that tracks
temperature, was not tried. The hysteresis row stays open at slow_cold.

Drawn latch with the delayed clock: joins and small rule faults
---------------------------------------------------------------

Found with ``signoff run signoff/kunslicer_latch.toml --only drc,lvs`` on drafts of the redraw
before 6f7a1e9. LVS first found 25 PMOS and 25 nets against 17 and 21: precharge_p and
precharge_dp were each split in two, since the kit's PCell does not join a device's strips of one
net and the stacks were joined strip by strip only. Metal2 joins over XM7_late's inner strips
and over XM9's outer strips mended it. DRC then found the PCells' own pSD of XM5 and XM9 0.15 um
apart (pSD.b, one pSD now covers the PMOS rows), a poly pad above XM11_late starting at the
active's edge (Cnt.f, Gat.d), Metal1 under its minimum area at the supply vias of the 0.3 um
devices (M1.d, pads added), and a precharge_dp join 0.055 um from the clk riser (M2.b, moved
over XM9).

DAC bias settled after the search had ended
-------------------------------------------

No bench started without its bias, so none showed this. The start-up bench (bench/startup.sp)
steps ibias on from an operating point with it off. The DAC's full-scale current came within 1%
only 200 to 329 ns later (``signoff sim signoff/kunslicer.toml startup --corner
typ,slow_cold,slow_hot,fast_cold,slow_hot_lowres --samples 0 -j 2`` on b9bfa49, preamplifier
extracted), while the search ends 224 ns after the release of rst_n. nbias carries about
2.17 pF at slow_cold (1.33 pF of DAC source gates, 0.55 pF of cap_cmim, 0.29 pF of the diode
itself) against the diode's 53 uS, a time constant of about 40 ns, and each unit's current needs
nbias within 0.73 mV to be within 1%. In copies of the bench, an ideal current in place of the
PMOS mirror and the cascode-gate capacitor removed changed nothing; the nbias capacitor removed
gave 186 ns, and a diode four times wider with no capacitor 67 ns. No circuit change we tried
settles within the logic's 8-cycle wait, and a longer wait in the logic would lengthen every
system run.

Fix: the datasheet asks for ibias to be on at least 400 ns before rst_n is released, and the
own row startup holds the settling time within that at every corner. The same copies showed
that the nbias capacitor does nothing for the kickback (1.35162 against 1.35174 mV at
fast_cold, schematic); dropping it at the next redraw of the preamplifier would take a third off
the settling time.

System bench's step control moved trip points
---------------------------------------------

The system bench took trtol 10 from the last counted comparison (218.5 ns) to 239.3 ns and 3 in
the staircases (to 309.3 ns), both trapezoidal at reltol 2.5e-4 ("System bench too slow for CI"
above). A check on a mismatch draw outside the project's samples found trip points up to 0.3 mV
away from a tight deck's, with equal trim codes. The runs of that check were not kept, so its
figures are not given here. The draw of ``--seed 1`` below shows the same error.

Cause: the looser steps from the last counted comparison to the end of the staircases. With
trtol 1 there and nothing else changed, the trip points follow the tight deck's (below).

The tight deck, bench/system_tight.sp, is the system bench at gear, reltol 1e-4, trtol 1 and a
20 ps largest step for the whole run. No row names it, so CI never runs it.
``make system-reference`` runs both decks at the five corners, samples 1 and 2, and
bench/system_reference.py fails when a trim code differs, when a trip point lies more than one
0.1 mV staircase step from the tight deck's, or when a run has no figures.

Fix: trtol 1 from the last counted comparison through the last staircase decision (218.5 to
309.3 ns), still trapezoidal at reltol 2.5e-4. The bench now takes 10 to 37.5 ns, 2 to 218.5 ns,
1 to 309.3 ns and 10 in the PRBS-7. bench/system_startup.sp follows, 400 ns later. This was the
first step control tried here, and it met the mark at every corner and sample, so no other
was run.

``make system-reference JOBS=4`` on 505a5d1 gave the new and tight columns, core extracted (the
preamplifier and latch extracted from their layouts, the SR latch and DAC schematic, which is
what ``signoff sim`` runs without --schematic). The old column is ``signoff sim
signoff/kunslicer.toml system`` at the same corners and samples on 3c35dd6, which has the
circuits of 505a5d1, compared with the same tight runs. The trim code was the same in all three
decks. CPU is given for the old and new decks run side by side (below).

===============  ======  ====  =====================  =====================  ============
Corner           Sample  Code  After a 0 (mV)         After a 1 (mV)         CPU (s)
                               old, new, tight        old, new, tight        old, new
===============  ======  ====  =====================  =====================  ============
typ              1       34    -0.15, -0.25, -0.25    -0.15, -0.15, -0.15    92.3, 107.9
typ              2       29    0.35, 0.25, 0.25       0.35, 0.35, 0.35       94.6, 106.4
slow_cold        1       35    0.65, 0.65, 0.65       -0.35, -0.25, -0.25    78.9, 88.6
slow_cold        2       29    0.95, 1.05, 0.95       -0.15, -0.15, -0.15    77.5, 91.2
slow_hot         1       34    0.15, 0.15, 0.15       0.05, 0.15, 0.15       73.3, 85.3
slow_hot         2       29    0.45, 0.45, 0.45       0.35, 0.35, 0.35       73.2, 86.9
fast_cold        1       35    0.55, 0.55, 0.55       0.55, 0.55, 0.55       94.1, 108.6
fast_cold        2       29    0.55, 0.45, 0.45       0.55, 0.45, 0.45       94.6, 112.4
slow_hot_lowres  1       34    -0.05, -0.05, -0.05    -0.25, -0.15, -0.15    79.2, 88.9
slow_hot_lowres  2       29    -0.15, -0.15, -0.15    -0.25, -0.25, -0.25    78.2, 89.4
===============  ======  ====  =====================  =====================  ============

Samples 1 and 2 do not show the error. Every trip point of the old deck lies within one step of
the tight deck's, but 7 of its 20 are one step off, in 6 of the 10 runs, against 1 of 20 for
the new deck (slow_cold sample 2, after a 0). Both decks pass ``make system-reference`` on these samples, so they alone
could not have told the two apart.

The draw of ``--seed 1`` (seeds 10001 and 10002) does show it. ``signoff sim
signoff/kunslicer.toml system --corner fast_cold,slow_hot_lowres --samples 2 --seed 1`` on
505a5d1, the same for system_tight, and the old deck as a temporary bench, compared by
``python3 bench/system_reference.py ... --seed 1``:

===============  =====  ====  =====================  =====================
Corner           Seed   Code  After a 0 (mV)         After a 1 (mV)
                              old, new, tight        old, new, tight
===============  =====  ====  =====================  =====================
fast_cold        10001  23    -0.35, -0.55, -0.45    -0.35, -0.55, -0.45
fast_cold        10002  35    0.65, 0.55, 0.55       0.65, 0.55, 0.55
slow_hot_lowres  10001  22    -0.05, -0.35, -0.35    -0.25, -0.35, -0.35
slow_hot_lowres  10002  35    0.85, 0.85, 0.85       0.75, 0.75, 0.75
===============  =====  ====  =====================  =====================

The old deck puts the trip point after a 0 of slow_hot_lowres seed 10001 three steps from the
tight deck's, and the script fails it. The new deck stays within one step in all four runs.

The cost is about 15% a run. For the CPU columns the old deck (a copy of 3c35dd6's
bench/system.sp, as a temporary bench) and the new one ran side by side on 505a5d1, each
``signoff sim`` with ``--samples 2 -j 2`` at the five corners, four runs at a time in all, so that
both met the same load from other work on the machine. ``/usr/bin/time -v`` around each command
gave 839.8 s of user time for the old deck and 969.3 s for the new (15.4% more). The CPU of each
run was read from /proc/PID/stat of its ngspice process every 0.2 s (user and system time, the
last reading before it ended), since this ngspice's rusage prints elapsed time only and run.log
holds no time. Per corner, the mean of the two samples:

===============  ===========  ===========  ==========
Corner           Old (s)      New (s)      Change
===============  ===========  ===========  ==========
typ              93.5         107.2        +14.6%
slow_cold        78.2         89.9         +14.9%
slow_hot         73.2         86.1         +17.7%
fast_cold        94.4         110.5        +17.1%
slow_hot_lowres  78.7         89.1         +13.3%
===============  ===========  ===========  ==========

Run one after the other instead (the old deck on 3c35dd6, then ``make system-reference`` on
505a5d1, both at ``-j 4``), the same decks took 877.1 s and 1039.0 s of user time, 18.5% more.
The tight deck took 254 to 316 CPU-seconds a run, 2822.9 s for all ten. A CI run holds 30
system runs, so the new deck adds about 390 CPU-seconds on this machine to a CI run that
already missed its budget. The shorter trim and kickback benches below pay for it: the CI run
of 0a90cd2 on two cores took 55.4% of the user time of d22be4a's beside it (README, run time).

Kickback bench longer than its figure needs
-------------------------------------------

The kickback bench held each input level (+5 mV, 0 and -5 mV) for 10 ns, 30 ns in all, and
took about 58 CPU-seconds a run. The pins settle within the first nanosecond after a level
change, and every later cycle kicks back alike, so the peak of ten cycles is the peak of three.

Fix: 4 ns a level, 12 ns in all, with the windows 1 to 4, 5 to 8 and 9 to 12 ns. The tight
deck, bench/kickback_tight.sp, is the old 30 ns bench at gear, reltol 1e-4, trtol 1 and a 2 ps
largest step; no row names it, so CI never runs it. The three decks ran side by side with
``signoff sim signoff/kunslicer.toml kickback --corner
typ,slow_cold,slow_hot,fast_cold,slow_hot_lowres --samples 2 -j 2`` (the same for
kickback_tight, and for the old deck as a temporary bench), core extracted, with the decks of
64278f9 on the circuits of 822c13a:

===============  ======  ==========  ==========  ==========
Corner           Sample  Old (mV)    New (mV)    Tight (mV)
===============  ======  ==========  ==========  ==========
typ              1       1.10245     1.10246     1.10242
typ              2       1.09332     1.09331     1.09367
slow_cold        1       0.65237     0.65237     0.65239
slow_cold        2       0.65141     0.65139     0.65117
slow_hot         1       0.71940     0.71943     0.71923
slow_hot         2       0.71473     0.71472     0.71501
fast_cold        1       1.58486     1.58486     1.58499
fast_cold        2       1.56775     1.56775     1.56913
slow_hot_lowres  1       0.71285     0.71285     0.71314
slow_hot_lowres  2       0.70476     0.70475     0.70489
===============  ======  ==========  ==========  ==========

Every new figure lies within 1.4 uV of the tight deck's. ``/usr/bin/time -v`` gave 576.4 s of
user time for the ten runs of the old deck, 574.0 s for the tight deck and 360.7 s for fifteen
runs of the new one (it ran the five corners without mismatch too), so a run came down from
57.6 to 24.0 CPU-seconds. CI runs the row at the five corners without mismatch, so this saves
about 170 CPU-seconds of a CI run on this machine.

Trim bench too long for a two-core CI
-------------------------------------

The trim bench took about half of the CPU time of a CI run on two cores: 60 runs (5 corners, 12
samples) of about 40 CPU-seconds. A run searched codes 31, 32, 0 and 63 in 11, 9, 10 and 10
transients of ``tran 5p 0.8n`` and decided code 31 twice more for the repeat check.

Cause: much of each transient was spent where it measured nothing. Copies of the bench's ten run
decks (the bench of 1e821ab on its netlists, core extracted), run with ``ngspice -b`` and
``rusage``, took 278 Newton iterations for the operating point and 505 for the transient itself,
on average. Nearly every operating point (all but 0 to 3 of the 42 of a run) first failed 100
iterations of plain Newton and was then found by gmin stepping. The first 0.2 ns of each
transient, before the clock edge, simulated a circuit that does not move.

A larger step was tried first. The trip points below were found to under 1 uV by regula falsi on
the difference of the latch outputs at the read, in copies of the tight deck's runs of slow_hot
and fast_cold, sample 1 (netlists of 1e821ab, core extracted). They are given in uV against the
tight deck's step control.

=====================  ========  ========  ==========  ==========  ===========
Step control           slow_hot  slow_hot  fast_cold   fast_cold   Iterations
                       code 31   code 63   code 31     code 63     at slow_hot
=====================  ========  ========  ==========  ==========  ===========
trtol 1, 5 ps (tight)  0         0         0           0           533
trtol 7, 5 ps          -1.8      -3.1      +38.8       not closed  497
trtol 7, 10 ps         -4.5      +12.9     not run     not run     297
trtol 7, 20 ps         -14.6     +27.2     not run     not run     253
trtol 3, 20 ps         -4.3      +15.8     +10.2       +13.6       338
trtol 2, 20 ps         -2.8      +11.2     +2.0        +3.0        386
=====================  ========  ========  ==========  ==========  ===========

The fast_cold figures for trtol 7 at 5 ps come from a copy with the clock edge at 50 ps, which
changes nothing (below). There, code 63 did not close within 0.8 mV in the 9 transients that the
search was given. The iterations are those of one transient at slow_hot, without its operating
point.

The larger steps move code 63 outwards, and with it the range. The bisection ends in cells of 32
to 39 uV, so a shift of 10 uV moves a trip point into the next cell in about a quarter of the
runs, and a range or a carry step that takes two trip points can move by two cells, which the
bound of 0.05 mV does not hold. Copies of the bench with noopiter and the windows of codes 32
and 63 of the fix below, run with ``signoff sim`` at the five corners on two samples, showed it.
At 20 ps the range differed from the tight deck by 0.077 mV at slow_hot (both samples) and 0.065
mV at slow_hot_lowres sample 2. At 10 ps the carry step of slow_hot sample 1 differed by 0.078
mV. Further copies with the clock edge at 50 ps, run with ``ngspice -b``, held trtol 3 at 10 ps
to the same test: it moved the carry step of slow_hot sample 1 by 0.078 mV too. trtol 2 at 10 ps
and at 20 ps stayed within the bounds, but took 253 and 257 CPU-seconds over the ten runs
against 250 for trtol 7 at 5 ps, since at fast_cold the truncation error and not the largest
step sets the step. Trapezoidal integration at trtol 7 and 20 ps was not pursued: at slow_hot
the search of code 31 did not close within 63 uV.

Fix: the step control stays as it was (gear, reltol 1e-4, trtol 7, largest step 5 ps), and the
bench wastes less.

- Every window is a run of cells of the tight deck's bisection, so that both decks end in the
  same cell wherever their decisions agree. Code 31 keeps its 2048 cells over +-40 mV but is
  probed at 0 and then 5 mV to the side found: 9 transients within 5 mV of zero, 11 or 12
  beyond. Code 32 takes 64 cells, from 0.625 mV below to 1.875 mV above code 31, in 6 (carry
  steps of 0.53 to 0.88 mV were seen). Code 0 keeps its 1024 cells, from 45 to 12 mV below code
  31, in 10. Code 63 takes 64 cells centred on code 31 + code 32 - code 0 in 6: codes 0 and 63
  lie almost symmetric about the untrimmed offset, and in the ten runs of the tight deck code 63
  ended 0.01 to 0.14 mV below that prediction.
- The clock rises at 20 ps, and the latch outputs are read 0.55 ns later as before. With the
  tight deck's step control the trip points of codes 31 and 63 at slow_hot and fast_cold, sample
  1, were the same to 0.01 uV with the edge at 0.2 ns, 50 ps, 20 ps and 10 ps. With the edge at
  0 they moved by up to 5.6 uV.
- ``noopiter`` starts every operating point with gmin stepping. In a copy at typ the operating
  point was the same node for node.

In copies run as above, a run now takes 33 transients (in all ten runs) of 183 and 411
iterations on average, 19,600 iterations against 32,900. The rule that a trip point at the edge
of its window prints no figure still holds: copies of the bench of 1ab1e71 with code 32's window
moved to cells 300 to 304, and with code 63's prediction 1.5 mV low, printed the message and no
figure at typ on both samples. repeat_changes was 0 in every run below.

Both benches against the tight deck, from ``make trim-reference
TRIM_REFERENCE=build/trim-reference-COMMIT`` on 1e821ab (the bench before the fix) and on
1ab1e71 (after). The target runs ``signoff sim signoff/kunslicer.toml trim`` and ``trim_tight``
with ``--corner CORNER --samples 2 -j 2`` for each corner, with the preamplifier and latch
extracted from their layouts and the rest schematic. The tight deck gave the same figures in
both runs. Figures are in mV except the offset share.

==================  ========  =======  ==========  ========
Tight deck          Offset    Range    Carry step  Share
==================  ========  =======  ==========  ========
typ 1               -3.13477  29.7660  0.72266     -0.10531
typ 2               1.96288   29.2308  0.76170     0.06715
slow_cold 1         -3.07616  23.8696  0.52736     -0.12887
slow_cold 2         1.66990   23.2700  0.56639     0.07176
slow_hot 1          -2.52928  28.3423  0.60549     -0.08924
slow_hot 2          2.15820   27.7876  0.68359     0.07767
fast_cold 1         -3.31055  29.8109  0.76172     -0.11105
fast_cold 2         2.17774   29.3013  0.87891     0.07432
slow_hot_lowres 1   -3.13476  30.5464  0.64455     -0.10262
slow_hot_lowres 2   1.55273   29.9917  0.72264     0.05177
==================  ========  =======  ==========  ========

Differences from the tight deck, after (1ab1e71) and before (1e821ab) the fix. The bounds are
0.05 mV for the offset, range and carry step, and 0.005 for the share.

==================  =================  =================  =================  =================
Bench minus tight   Offset             Range              Carry step         Share
                    after    before    after    before    after    before    after    before
==================  =================  =================  =================  =================
typ 1               0.0000   0.0000    +0.0002  0.0000    0.0000   0.0000    0.0000   0.0000
typ 2               +0.0195  +0.0195   -0.0194  -0.0195   +0.0391  +0.0391   +0.0007  +0.0007
slow_cold 1         0.0000   0.0000    +0.0001  0.0000    0.0000   0.0000    0.0000   0.0000
slow_cold 2         0.0000   0.0000    0.0000   0.0000    0.0000   0.0000    0.0000   0.0000
slow_hot 1          -0.0195  -0.0195   +0.0449  +0.0448   +0.0390  +0.0390   -0.0006  -0.0006
slow_hot 2          0.0000   0.0000    0.0000   0.0000    0.0000   0.0000    0.0000   0.0000
fast_cold 1         +0.0391  +0.0391   +0.0002  0.0000    0.0000   0.0000    +0.0013  +0.0013
fast_cold 2         +0.0391  +0.0390   0.0000   0.0000    0.0000   0.0000    +0.0013  +0.0013
slow_hot_lowres 1   0.0000   0.0000    0.0000   0.0000    0.0000   0.0000    0.0000   0.0000
slow_hot_lowres 2   0.0000   0.0000    0.0000   0.0000    0.0000   0.0000    0.0000   0.0000
==================  =================  =================  =================  =================

Before and after end in the same cell in every run. The differences of up to 0.2 uV between them
come from the control language, which keeps its numbers to six digits where a deck stores them
as text, and the two benches store different ones. The moves of one cell against the tight deck
(typ 2, slow_hot 1, fast_cold 1 and 2) are those of trtol 7 against trtol 1, and slow_hot 1
comes within 5 uV of the bound on the range, before as after.

CPU time, in user and system seconds of each ``signoff sim`` command from ``/usr/bin/time -v``,
for two samples at each corner with ``-j 2`` on an 8-core machine shared with other work. The
first two columns come from the benches of 1e821ab and 1ab1e71 run one after the other at each
corner, the old one through a configuration that includes signoff/kunslicer.toml and adds it as
a bench. The last four come from the two ``make trim-reference`` runs above.

=================  ======  ======  ======  ======  ======  ======  ======
Corner             Before  After   Saved   Before  Tight   After   Tight
=================  ======  ======  ======  ======  ======  ======  ======
typ                88.8    55.1    38.0%   81.1    98.0    50.1    91.7
slow_cold          92.3    54.1    41.4%   96.5    100.1   54.3    87.7
slow_hot           84.8    55.2    34.9%   82.2    80.2    48.0    83.1
fast_cold          85.5    53.0    38.0%   81.2    120.8   49.6    106.4
slow_hot_lowres    70.9    40.6    42.7%   69.4    70.6    43.8    74.6
all corners        422.3   258.0   38.9%   410.3   469.6   245.8   443.5
=================  ======  ======  ======  ======  ======  ======  ======

The tight deck took 5.6% less CPU in the second run than in the first, so the machine's load
moves these figures by a few percent. Side by side the bench takes 38.9% less CPU over the five
corners, and 40.1% less between the two target runs. In the CI run of 0a90cd2 on two cores all
60 trim runs gave their figures, with the same worst range (21.80 mV at slow_cold) and offset
share sigma (0.139 at slow_hot_lowres) as the CI run of 3c80db3, and the whole run took 55.4%
of the user time of d22be4a's beside it (README, run time).
