Preamplifier headroom
=====================

The preamplifier is a stack of three NMOS under each rppd load: the tail source (xmtail), the
input device (xmin_p, xmin_n) and the cascode (xmcas_p, xmcas_n). At 1.08 V there is 0.70 to
0.80 V below the lower output, and the three devices share it. The tail node sits one pair VGS
below the input common mode, so the tail gets whatever vcm leaves it. The cascode gate decides
how the rest is split between the pair and the cascode.

The cascode gate (casc) is made by a replica chain from vdd: the feed resistor xrfeed, the
diode-connected replica xmrep and the shift resistor xrshift down to the tail node. casc then
sits one replica VGS and a resistor drop above the tail node, so the pair keeps its VDS when
vcm moves. The chain is also a divider from vdd, and the longer the shift resistor is against
the feed, the more casc follows the supply. With the first sizes (shift 46 um, feed 14 um) casc
moved 14 mV for 100 mV of vcm at typ. With the present 11 um shift and 0.55 um replica, casc
sits 99 mV (slow_hot) to 210 mV (ss_cold_high) below vdd.

Two PMOS current sources (xmbleed_p, xmbleed_n) feed about 14 to 17 uA each from vdd into the cascode
sources (drain_n, drain_p). They are mirrored from the PMOS diode xmpdiode that also makes
nbias, at 2.95 times its current. The pair still carries the whole tail current, but the
cascodes and the loads carry that much less (16.8 uA at typ and 13.8 uA at slow_cold in a
one-off operating-point run of the schematic; the first estimate was 12 uA). With the smaller
tail this puts the outputs higher (0.920 V at slow_cold against 0.843 V before), and the cascode has room to spare for the pair.
The signal current of the pair still goes into the cascode, whose input resistance is far
below that of the PMOS, so the gain stays gm RL. The PMOS drains sit 0.5 V or more below vdd, so the bleed devices keep
306 mV or more above VDSAT everywhere.

The trim DAC hangs on the same outputs. At codes 0 and 63 it steers all of its current into
one side, so that output sits below the other, and its cascode loses that much VDS. The DAC
unit current was cut to 0.8 of the diode current (xmpout 1.6 um), which the lower gm of the
narrower pair allows without losing trim reach (29.0 mV at fast_cold). The DAC sources
themselves (xmsrc0 to xmsrc5, the half unit xmsrch) and the nbias mirror have 260 mV or more
everywhere.

Devices
-------

New devices are xmbleed_p and xmbleed_n. The third column gives the size in attempt 3.

.. list-table::
   :header-rows: 1
   :widths: 16 26 18 40

   * - Device
     - W / L / ng
     - Attempt 3
     - Reason
   * - xmin_p, xmin_n
     - 10 um / 0.3 um / 4
     - 12 um
     - 2.5 um fingers for the ABBA over BAAB layout, and cin at most 33 fF on the schematic
   * - xmcas_p, xmcas_n
     - 8 um / 0.3 um / 2
     - 10 um
     - output and cascode source capacitance against VDSAT
   * - xrload_p, xrload_n
     - rppd 0.5 um / 7.2 um
     - 1 um / 13.1 um
     - 14.4 squares, half the area of the wider resistor, so less output capacitance
   * - xmtail
     - 165 um / 0.5 um / 66
     - 200 um / 80
     - less pair current, so the pair VGS leaves the tail 50 mV at vcm 0.65 V
   * - xmref
     - 60 um / 0.5 um / 24
     - unchanged
     - reference of the tail, 2.5 um fingers
   * - xrfeed, xmrep, xrshift
     - rppd 0.5 / 14 um, 0.55 / 0.3 um / 1, rppd 0.5 / 11 um
     - replica 0.7 um, shift 5 um
     - cascode gate, raised so that the room the bleed gives goes to the pair
   * - xmsplit, xmpdiode
     - 5 / 0.5 / 2, 2 / 0.5 / 1
     - unchanged
     - DAC and bleed bias, 1/12 of the reference
   * - xmpout
     - 1.6 um / 0.5 um / 1
     - 2.1 um
     - DAC unit current 0.8 of the diode
   * - xmbleed_p, xmbleed_n
     - 5.9 um / 0.5 um / 2 (PMOS)
     - new
     - 2.95 times the diode, about 14 to 17 uA into each cascode source
   * - xmnbias
     - 7 um / 6 um / 14
     - unchanged
     - 14 DAC units

Corners and crossings
---------------------

The five locked corners are in signoff/kunslicer.limits.toml. The crossings are in
bench/crossings.toml, which includes the project's configuration and adds these corners:

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 16 10

   * - Crossing
     - Process
     - vdd (V)
     - Temp (C)
     - Passives
     - vcm (V)
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - typical
     - 0.70
   * - fs_hot_low
     - fs
     - 1.08
     - 85
     - typical
     - 0.70
   * - sf_hot_low
     - sf
     - 1.08
     - 85
     - typical
     - 0.70
   * - ss_cold_high
     - ss
     - 1.32
     - -20
     - typical
     - 0.65
   * - ff_highres
     - ff
     - 1.32
     - -20
     - wcs
     - 0.75
   * - ss_lowres_cold
     - ss
     - 1.08
     - -20
     - bcs
     - 0.65
   * - tt_vcm_low
     - tt
     - 1.20
     - 27
     - typical
     - 0.65
   * - tt_vcm_high
     - tt
     - 1.20
     - 27
     - typical
     - 0.75

Every MOS of the preamplifier (the bleed devices included) and every current source of the DAC
must have VDS at least 50 mV above VDSAT at codes 0, 31 and 63, with both inputs at vcm and the
clock low. The DAC switches and inverters run in triode by design. They are printed and marked,
but not held.

Running it
----------

::

    make headroom JOBS=2

This runs ``signoff sim bench/crossings.toml headroom --samples 0`` at every corner and
crossing, then bench/headroom.py, which prints VDS, VDSAT (the PSP quantity vdss) and their
difference (vsat) for each device and code, and fails when a held margin is below 50 mV. The
bench (bench/headroom.sp) takes one operating point per code with q held low by a nodeset, and
an AC run at code 31 for the gain and the -3 dB bandwidth, with the 1 kohm sources, the latch
and the DAC as load. One corner is run with
``signoff sim bench/crossings.toml headroom --corner CORNER --samples 0 -j 2`` followed by the
same bench/headroom.py command.

Results
-------

Smallest held margin in mV, with the device that sets it, from ``make headroom JOBS=2`` on the
netlists of attempt 3 (commit 6c862f4) and on the present ones (attempt 5, the bleed into the
cascode sources). The present netlists meet the mark at every corner and crossing, and the
make target exits with 0.

.. list-table::
   :header-rows: 1
   :widths: 22 24 30 24

   * - Corner
     - Attempt 3
     - Attempt 5
     - DAC sources, attempt 5
   * - typ
     - 119.5 (xmin_n)
     - 135.4 (xmtail, code 0)
     - 422.8
   * - slow_cold
     - 52.4 (xmtail)
     - 51.8 (xmtail, code 0)
     - 281.1
   * - slow_hot
     - 5.6 (xmin_n)
     - 53.1 (xmin_n, code 63)
     - 262.3
   * - fast_cold
     - 164.4 (xmin_n)
     - 172.7 (xmref, code 0)
     - 575.1
   * - slow_hot_lowres
     - 52.6 (xmtail)
     - 52.5 (xmtail, code 63)
     - 267.0
   * - ff_hot_low
     - -1.3 (xmcas_n)
     - 59.0 (xmcas_n, code 63)
     - 356.5
   * - fs_hot_low
     - 20.4 (xmin_n)
     - 71.6 (xmin_n, code 63)
     - 341.2
   * - sf_hot_low
     - 36.3 (xmin_n)
     - 88.0 (xmin_n, code 63)
     - 284.5
   * - ss_cold_high
     - 66.3 (xmtail)
     - 65.8 (xmtail, code 63)
     - 482.0
   * - ff_highres
     - 145.7 (xmin_n)
     - 172.7 (xmref, code 0)
     - 571.3
   * - ss_lowres_cold
     - 54.3 (xmtail)
     - 53.4 (xmtail, code 0)
     - 282.8
   * - tt_vcm_low
     - 96.9 (xmtail)
     - 97.2 (xmtail, code 63)
     - 423.8
   * - tt_vcm_high
     - 89.1 (xmin_n)
     - 147.3 (xmin_n, code 63)
     - 421.9

Gain, output common mode at code 31 (V) and bandwidth (GHz) from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Gain, attempt 3
     - Gain, attempt 5
     - Out CM, attempt 3
     - Out CM, attempt 5
     - BW, attempt 3
     - BW, attempt 5
   * - typ
     - 2.96
     - 2.70
     - 0.924
     - 1.011
     - 1.64
     - 1.61
   * - slow_cold
     - 3.10
     - 2.82
     - 0.843
     - 0.920
     - 1.54
     - 1.50
   * - slow_hot
     - 2.84
     - 2.66
     - 0.759
     - 0.850
     - 1.47
     - 1.46
   * - fast_cold
     - 3.12
     - 2.85
     - 1.053
     - 1.139
     - 1.80
     - 1.77
   * - slow_hot_lowres
     - 2.24
     - 2.04
     - 0.848
     - 0.919
     - 1.70
     - 1.64
   * - ff_hot_low
     - 2.88
     - 2.71
     - 0.742
     - 0.837
     - 1.51
     - 1.56
   * - fs_hot_low
     - 2.81
     - 2.62
     - 0.759
     - 0.849
     - 1.55
     - 1.57
   * - sf_hot_low
     - 2.65
     - 2.44
     - 0.787
     - 0.874
     - 1.59
     - 1.57
   * - ss_cold_high
     - 2.59
     - 2.37
     - 1.117
     - 1.195
     - 1.70
     - 1.58
   * - ff_highres
     - 3.85
     - 3.51
     - 0.988
     - 1.094
     - 1.52
     - 1.51
   * - ss_lowres_cold
     - 2.51
     - 2.29
     - 0.889
     - 0.951
     - 1.82
     - 1.75
   * - tt_vcm_low
     - 2.82
     - 2.57
     - 0.941
     - 1.026
     - 1.64
     - 1.59
   * - tt_vcm_high
     - 3.09
     - 2.82
     - 0.907
     - 0.995
     - 1.63
     - 1.62

The gain fell by about 9% at most corners (2.70 at typ, 2.04 at slow_hot_lowres), because the
pair is narrower and carries less current. It could not be raised with longer loads, since the
bandwidth at slow_cold is at its 1.5 GHz floor (1.504 GHz). The delay and noise rows below
still pass with it, and they are the rows that the gain serves.

Attempt 4, the bleed at the outputs
-----------------------------------

The first bleed placed the PMOS sources (4.72 um / 0.5 um / 2, 31.5 DAC units) at the outputs,
with the sizes of attempt 3 otherwise. The outputs rose by 43 mV at slow_hot, but the PMOS
drains sat only 160 to 340 mV below vdd, and at codes 0 and 63 the higher output leaves the
PMOS on that side less than its VDSAT plus 50 mV. The extra drain capacitance on the outputs
also took the slow_cold bandwidth below 1.5 GHz. From
``signoff sim bench/crossings.toml headroom --corner CORNER --samples 0 -j 2``:

.. list-table::
   :header-rows: 1
   :widths: 20 26 22 12 12 12

   * - Corner
     - Smallest margin (mV)
     - Bleed device (mV)
     - Gain
     - Out CM (V)
     - BW (GHz)
   * - slow_cold
     - -1.9 (xmbleed_p, code 63)
     - -1.9
     - 3.03
     - 0.880
     - 1.42
   * - slow_hot
     - 8.5 (xmin_n, code 63)
     - 23.4
     - 2.82
     - 0.802
     - 1.37
   * - fast_cold
     - -4.4 (xmbleed_p, code 63)
     - -4.4
     - 3.05
     - 1.097
     - 1.67
   * - ff_hot_low
     - 16.1 (xmin_n, code 63)
     - 26.8
     - 2.86
     - 0.788
     - 1.44

The PMOS VDSAT is 160 to 214 mV, and a wider PMOS with a lower VDSAT would add still more output
capacitance. The bleed was therefore moved to the cascode sources, where its drain has 0.5 V
or more (attempt 5).

Other rows
----------

Each figure is the worst over the corners that the command ran, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Row
     - Attempt 3
     - Attempt 5
     - Command
   * - cin
     - 37.5 fF, fast_cold
     - 32.48 fF fast_cold, 31.17 fF slow_hot, 31.14 fF typ, 31.02 fF slow_cold, 30.03 fF
       slow_hot_lowres
     - ``signoff sim signoff/kunslicer.toml cin -j 1``
   * - kickback
     - 0.93 mV, fast_cold
     - 0.81 mV, fast_cold
     - ``signoff sim signoff/kunslicer.toml kickback -j 1``
   * - noise (stretch)
     - 0.647 mV rms, slow_hot_lowres
     - 0.737 mV rms slow_hot_lowres, 0.629 mV rms slow_hot
     - ``signoff sim signoff/kunslicer.toml noise -j 1``
   * - trim_range, 2 samples
     - 24.60 mV slow_cold, 30.50 mV fast_cold
     - 23.14 mV slow_cold, 29.01 mV fast_cold
     - ``signoff sim signoff/kunslicer.toml trim --corner CORNER --samples 2 -j 1``
   * - trim_sigmas, 2 samples
     - 0.158 slow_cold, 0.144 fast_cold
     - 0.032 slow_cold, 0.030 fast_cold
     - the same
   * - offset sigma, 2 samples
     - 3.89 mV slow_cold, 4.43 mV fast_cold
     - 0.72 mV slow_cold, 0.85 mV fast_cold
     - the same
   * - trim, 12 samples
     - not run
     - trim_range 22.25 mV, trim_sigmas 0.191, offset sigma 4.71 mV, all at slow_cold
     - ``signoff sim signoff/kunslicer.toml trim --corner slow_cold --samples 12 -j 2``
   * - delay
     - 417.9 ps slow_hot_lowres, 398.7 ps slow_hot
     - 436.0 ps slow_hot_lowres, 403.6 ps slow_hot
     - ``signoff sim signoff/kunslicer.toml delay --corner CORNER --samples 0 -j 1``
   * - delay at the crossings
     - not run
     - 429.6 ps ss_lowres_cold, 304.9 ps fs_hot_low, 299.8 ps sf_hot_low, 243 ps or less at
       the other five
     - ``signoff sim bench/crossings.toml delay --corner CORNER --samples 0 -j 2``

Note that two samples cannot show a 10% change in the offset sigma. The new devices also change
the draws that each seed gives, so sample 1 went from -5.12 mV to 0.74 mV at slow_cold, which
is a different draw and not an improvement. The README gives 0.157 for trim_sigmas at
slow_cold with 12 samples (CI run of 53bbf45, first netlists), against 0.191 here, which is
within the scatter of 12 samples (about 20%) but points the same way as the estimate below.

The kit's mismatch model gives the share of each change. The bleed devices have 2.2 mV / sqrt(WL)
of threshold spread, 1.3 mV each, so their currents differ by about 0.16 uA (1 sigma), which is
0.2 mV at the input at slow_cold. Against the pair's 3.2 mV this adds well under 1%. The
narrower pair (3.0 um2 against 3.6 um2) and the narrower loads (3.6 um2 against 13.1 um2, about
0.9 mV at the input against 0.5 mV) add more, and together the offset sigma of the
preamplifier grows by about 11% by this estimate. The loads were kept narrow because the wider
ones cost the bandwidth at slow_cold its last 2%.

The noise rose by 14% at slow_hot_lowres, mostly because the gain fell there (2.24 to 2.04),
and it stays under the 0.8 mV stretch mark.

Output of the last run
----------------------

``make headroom JOBS=2`` on the present netlists, without the per-device lines (bench/headroom.py
prints them for each corner).

::

    signoff sim bench/crossings.toml headroom --samples 0 -j 2
    headroom typ: bandwidth=1.6087e+09, margin_mv=135.36, gain=2.6955, bandwidth_ghz=1.6087, out_cm=1.0107
    headroom slow_cold: bandwidth=1.5042e+09, margin_mv=51.763, gain=2.8176, bandwidth_ghz=1.5042, out_cm=0.91992
    headroom slow_hot: bandwidth=1.4649e+09, margin_mv=53.109, gain=2.6617, bandwidth_ghz=1.4649, out_cm=0.85031
    headroom fast_cold: bandwidth=1.7735e+09, margin_mv=172.7, gain=2.8487, bandwidth_ghz=1.7735, out_cm=1.1386
    headroom slow_hot_lowres: bandwidth=1.6384e+09, margin_mv=52.542, gain=2.0379, bandwidth_ghz=1.6384, out_cm=0.919
    headroom ff_hot_low: bandwidth=1.5574e+09, margin_mv=59.032, gain=2.7075, bandwidth_ghz=1.5574, out_cm=0.83698
    headroom fs_hot_low: bandwidth=1.5674e+09, margin_mv=71.585, gain=2.6195, bandwidth_ghz=1.5674, out_cm=0.84889
    headroom sf_hot_low: bandwidth=1.5747e+09, margin_mv=88.021, gain=2.4419, bandwidth_ghz=1.5747, out_cm=0.87421
    headroom ss_cold_high: bandwidth=1.5827e+09, margin_mv=65.805, gain=2.3685, bandwidth_ghz=1.5827, out_cm=1.1948
    headroom ff_highres: bandwidth=1.5113e+09, margin_mv=172.7, gain=3.5104, bandwidth_ghz=1.5113, out_cm=1.0936
    headroom ss_lowres_cold: bandwidth=1.7513e+09, margin_mv=53.445, gain=2.293, bandwidth_ghz=1.7513, out_cm=0.9512
    headroom tt_vcm_low: bandwidth=1.5949e+09, margin_mv=97.248, gain=2.5652, bandwidth_ghz=1.595, out_cm=1.0261
    headroom tt_vcm_high: bandwidth=1.6188e+09, margin_mv=147.34, gain=2.8175, bandwidth_ghz=1.6188, out_cm=0.99534
    python3 bench/headroom.py bench/crossings.toml build/signoff/kunslicer-crossings.sim.headroom/spec/headroom
    smallest held margin per corner, and that of the DAC sources
      typ               135.4 mV  xmtail, code 0    DAC  422.8 mV
      slow_cold          51.8 mV  xmtail, code 0    DAC  281.1 mV
      slow_hot           53.1 mV  xmin_n, code 63   DAC  262.3 mV
      fast_cold         172.7 mV  xmref, code 0    DAC  575.1 mV
      slow_hot_lowres    52.5 mV  xmtail, code 63   DAC  267.0 mV
      ff_hot_low         59.0 mV  xmcas_n, code 63   DAC  356.5 mV
      fs_hot_low         71.6 mV  xmin_n, code 63   DAC  341.2 mV
      sf_hot_low         88.0 mV  xmin_n, code 63   DAC  284.5 mV
      ss_cold_high       65.8 mV  xmtail, code 63   DAC  482.0 mV
      ff_highres        172.7 mV  xmref, code 0    DAC  571.3 mV
      ss_lowres_cold     53.4 mV  xmtail, code 0    DAC  282.8 mV
      tt_vcm_low         97.2 mV  xmtail, code 63   DAC  423.8 mV
      tt_vcm_high       147.3 mV  xmin_n, code 63   DAC  421.9 mV
    smallest held margin = 51.8 mV

Crossings
---------

After the latch and preamplifier were drawn, ``make crossings JOBS=6`` ran the delay bench
without mismatch, and the trim and system benches with 2 mismatch samples, at the eight
crossings of bench/crossings.toml, on the netlists of commit 1028b7a with the preamplifier and
latch extracted (SR latch and DAC schematic). Its logs are in build/crossings/. Every binding
row that these benches carry was met at every crossing. The own hysteresis row was missed at
ss_lowres_cold, which is the cold case of the open item in doc/failures.rst, and make exits
non-zero for that miss. These runs took the system and trim benches as they were at 1028b7a;
both were shortened after it (doc/failures.rst, "System bench too slow for CI" and "Trim bench
too long for the CI budget with the model and the flow"). ``make crossings`` ran again with the
shorter benches on commit ac05749, whose netlists and layout script are those of 1028b7a: every
figure of the table came out the same to the digits shown, but for the residual offset at
tt_vcm_high, whose upper end moved from 0.45 to 0.55 mV, one 0.1 mV step of the staircase. The
trim bench's windows held the trip points at every crossing, and repeat_changes was 0 in all 16
trim runs. The hysteresis row was missed at ss_lowres_cold as before (1.1 to 1.4 mV).

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 14 14 14 14

   * - Crossing
     - Delay (ps)
     - Trim range (mV)
     - Residual (mV)
     - Hysteresis (mV)
     - PRBS-7 errors
     - Trim code
   * - ff_hot_low
     - 188.3
     - 30.5 to 31.0
     - -0.35 to 0.25
     - 0
     - 0
     - 28 to 34
   * - fs_hot_low
     - 253.2
     - 28.8 to 29.3
     - 0.15 to 0.45
     - 0
     - 0
     - 29 to 34
   * - sf_hot_low
     - 256.1
     - 30.5 to 31.1
     - 0.15 to 0.35
     - -0.1 to 0
     - 0
     - 29 to 34
   * - ss_cold_high
     - 208.6
     - 32.4 to 32.9
     - -0.35 to 0.65
     - 0
     - 0
     - 29 to 35
   * - ff_highres
     - 118.5
     - 29.0 to 29.6
     - -0.35 to -0.25
     - -0.1 to 0
     - 0
     - 28 to 34
   * - ss_lowres_cold
     - 417.2
     - 23.4 to 24.0
     - 0.55 to 0.85
     - 1.1 to 1.4
     - 0
     - 29 to 35
   * - tt_vcm_low
     - 198.7
     - 30.8 to 31.3
     - -0.15 to 0.15
     - -0.1 to 0
     - 0
     - 29 to 34
   * - tt_vcm_high
     - 196.1
     - 27.9 to 28.4
     - -0.25 to 0.45
     - -0.1 to 0
     - 0
     - 29 to 34

The limits are 450 ps for the delay, at least 15 mV of trim range, 1.5 mV of residual offset and
no PRBS-7 error. The offset share (untrimmed offset over reach) stayed within -0.14 to 0.09, and
the slowest crossing, ss with resistors bcs at -20 C, keeps 33 ps (7%) under the delay limit.
It is slower than any locked corner (388.5 ps at slow_cold in the same state of the design)
and is not one of them, so it is held here and not in CI.

With the latch's evaluation stretched by a delayed clock (an attempt that was later taken out,
doc/failures.rst) and the shorter system bench, ``make crossings JOBS=3`` ran again on commit
81d9b06 (preamplifier and latch extracted, SR latch and DAC schematic; delay without mismatch,
trim and system with 2 samples). Every binding row was met at every crossing, and the own
hysteresis row too, with 0.3 mV at ss_lowres_cold against 1.1 to 1.4 mV before. The crossings
do not include the locked corners slow_hot and slow_hot_lowres, where that latch failed.
repeat_changes was 0 in all 16 trim runs, and done rose at 230.03 ns in every system run.
Mismatch samples are drawn afresh for a netlist with more devices, so the trim codes of a sample
are not comparable with the table above.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 14 14 14 14

   * - Crossing
     - Delay (ps)
     - Trim range (mV)
     - Residual (mV)
     - Hysteresis (mV)
     - PRBS-7 errors
     - Trim code
   * - ff_hot_low
     - 199.1
     - 30.5 to 31.0
     - 0.25 to 0.35
     - -0.2 to -0.1
     - 0
     - 25 to 30
   * - fs_hot_low
     - 261.8
     - 28.8 to 29.3
     - 0.35 to 0.45
     - -0.2
     - 0
     - 24 to 30
   * - sf_hot_low
     - 267.0
     - 30.6 to 31.1
     - -0.15 to 0.45
     - -0.2 to -0.1
     - 0
     - 24 to 30
   * - ss_cold_high
     - 208.7
     - 32.5 to 32.8
     - -0.15 to 0.25
     - -0.1
     - 0
     - 25 to 30
   * - ff_highres
     - 124.6
     - 29.0 to 29.5
     - -0.25 to 0.35
     - 0
     - 0
     - 26 to 31
   * - ss_lowres_cold
     - 384.6
     - 23.5 to 24.1
     - 0.55 to 0.85
     - 0.3
     - 0
     - 22 to 30
   * - tt_vcm_low
     - 204.8
     - 30.8 to 31.3
     - -0.05 to 0.25
     - -0.1
     - 0
     - 25 to 30
   * - tt_vcm_high
     - 202.7
     - 27.9 to 28.4
     - -0.25 to -0.15
     - -0.1
     - 0
     - 24 to 30

With that latch the slowest crossing, ss with resistors bcs at -20 C, kept 65 ps (14%) under the
delay limit.

With the latch back to its drawn state and the shorter system bench (trtol 10 outside the
counted comparisons and the staircases), ``make crossings JOBS=3`` ran once more on commit
fa5a48e. The delay and trim figures are those of the first table to the digits shown (417.2 ps
at ss_lowres_cold, reach 23.4 to 32.9 mV, repeat_changes 0 in all 16 trim runs), and the trim
codes of every crossing are the same ranges as there. The residual offset lay within -0.65 to
0.85 mV (-0.65 to 0.85 mV at ss_lowres_cold, -0.25 to 0.75 mV at ss_cold_high, the others within
-0.35 to 0.55 mV), PRBS-7 had no error, and the hysteresis was -0.1 to 0 mV at every crossing but
ss_lowres_cold, where it was 1.2 to 1.4 mV, the open item, so make exits non-zero there as
before.
