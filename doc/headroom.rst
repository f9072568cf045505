Preamplifier headroom
=====================

The preamplifier is a stack of three NMOS under each rppd load: the tail source (xmtail), the
input device (xmin_p, xmin_n) and the cascode (xmcas_p, xmcas_n). At 1.08 V there is 0.70 to
0.80 V below the lower output, and the three devices share it. The tail node sits one pair VGS
below the input common mode, so the tail gets whatever vcm leaves it. The cascode gate decides
how the rest is split between the pair and the cascode.

The cascode gate (casc) is made by a replica chain from vdd: the feed resistor xrfeed, the
diode-connected replica xmrep and the shift resistor xrshift down to the tail node. casc then
sits one replica VGS and a small resistor drop above the tail node, so the pair keeps its VDS
when vcm moves. The chain is a resistor divider from vdd as well, and the longer the shift
resistor is against the feed, the more casc follows the supply. With the first sizes (shift
46 um, feed 14 um) casc moved 14 mV for 100 mV of vcm at typ. With a 5 um shift it moves
40 mV for the same 100 mV of vcm (the tail node moves 77 mV), and casc sits 130 to 280 mV below
vdd instead of 64 to 108 mV.

The trim DAC hangs on the same outputs. At codes 0 and 63 it steers all of its current into
one side, so that output sits about 90 mV below the other (45 mV below the common mode), and
its cascode loses that much VDS. The DAC sources themselves (xmsrc0 to xmsrc5, the half unit xmsrch) and the nbias mirror
have 220 mV or more everywhere.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 16 26 58

   * - Device
     - W / L / ng
     - Reason
   * - xmin_p, xmin_n
     - 12 um / 0.3 um / 4
     - 3 um fingers for the ABBA over BAAB layout; the width sets VGS low enough that the tail
       keeps 50 mV at vcm 0.65 V and the slow corners
   * - xmcas_p, xmcas_n
     - 10 um / 0.3 um / 2
     - VDSAT against the output load; wider costs bandwidth at slow_cold
   * - xrload_p, xrload_n
     - rppd 1 um / 13.1 um
     - 3.4 kohm, gain about 3 with the wider pair
   * - xmtail
     - 200 um / 0.5 um / 80
     - low VDSAT; the replica current flows through it too
   * - xmref
     - 60 um / 0.5 um / 24
     - reference of the tail, 2.5 um fingers
   * - xrfeed, xmrep, xrshift
     - rppd 0.5 / 14 um, 0.7 / 0.3 um / 1, rppd 0.5 / 5 um
     - cascode gate, one replica VGS and a small shift above the tail node
   * - xmsplit, xmpdiode, xmpout
     - 5 / 0.5 / 2, 2 / 0.5 / 1, 2.1 / 0.5 / 1
     - DAC bias, 1/12 of the reference, mirrored up by 1.05 to keep the trim reach against
       the larger gm
   * - xmnbias
     - 7 um / 6 um / 14
     - 14 DAC units, unchanged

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

Every MOS of the preamplifier and every current source of the DAC must have VDS at least
50 mV above VDSAT at codes 0, 31 and 63, with both inputs at vcm and the clock low. The DAC
switches and inverters run in triode by design. They are printed and marked, but not held.

Running it
----------

::

    make headroom JOBS=2

This runs ``signoff sim bench/crossings.toml headroom --samples 0`` at every corner and
crossing, then bench/headroom.py, which prints VDS, VDSAT (the PSP quantity vdss) and their
difference (vsat) for each device and code, and fails when a held margin is below 50 mV. The
bench (bench/headroom.sp) takes one operating point per code with q held low by a nodeset, and
an AC run at code 31 for the gain and the -3 dB bandwidth, with the 1 kohm sources, the latch
and the DAC as load.

Results
-------

Smallest held margin in mV, with the device that sets it, from ``make headroom JOBS=2`` on the
first netlists (commit 104d992, run in a copy of the tree) and on the present ones:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Before
     - After
     - DAC sources, after
   * - typ
     - 89.3 (xmcas_n)
     - 119.5 (xmin_n)
     - 389.1
   * - slow_cold
     - 22.2 (xmtail)
     - 52.4 (xmtail)
     - 253.8
   * - slow_hot
     - 30.6 (xmcas_n)
     - 5.6 (xmin_n)
     - 226.4
   * - fast_cold
     - 104.7 (xmcas_n)
     - 164.4 (xmin_n)
     - 542.1
   * - slow_hot_lowres
     - 17.5 (xmtail)
     - 52.6 (xmtail)
     - 233.0
   * - ff_hot_low
     - -64.4 (xmcas_n)
     - -1.3 (xmcas_n)
     - 314.9
   * - fs_hot_low
     - -27.4 (xmcas_n)
     - 20.4 (xmin_n)
     - 301.8
   * - sf_hot_low
     - 38.6 (xmcas_n)
     - 36.3 (xmin_n)
     - 248.3
   * - ss_cold_high
     - 32.9 (xmtail)
     - 66.3 (xmtail)
     - 452.4
   * - ff_highres
     - 32.1 (xmcas_n)
     - 145.7 (xmin_n)
     - 536.1
   * - ss_lowres_cold
     - 23.2 (xmtail)
     - 54.3 (xmtail)
     - 256.4
   * - tt_vcm_low
     - 65.2 (xmtail)
     - 96.9 (xmtail)
     - 390.3
   * - tt_vcm_high
     - 71.7 (xmcas_n)
     - 89.1 (xmin_n)
     - 387.9

Gain, output common mode at code 31 (V) and bandwidth (GHz) from the same runs. The latch is
tuned against the first two.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Gain before
     - Gain after
     - Out CM before
     - Out CM after
     - BW before
     - BW after
   * - typ
     - 2.95
     - 2.96
     - 0.900
     - 0.924
     - 1.76
     - 1.64
   * - slow_cold
     - 3.15
     - 3.10
     - 0.813
     - 0.843
     - 1.65
     - 1.54
   * - slow_hot
     - 2.79
     - 2.84
     - 0.746
     - 0.759
     - 1.56
     - 1.47
   * - fast_cold
     - 3.14
     - 3.12
     - 1.026
     - 1.053
     - 1.95
     - 1.80
   * - slow_hot_lowres
     - 2.21
     - 2.24
     - 0.831
     - 0.848
     - 1.84
     - 1.70
   * - ff_hot_low
     - 2.79
     - 2.88
     - 0.733
     - 0.742
     - 1.52
     - 1.51
   * - fs_hot_low
     - 2.73
     - 2.81
     - 0.749
     - 0.759
     - 1.62
     - 1.55
   * - sf_hot_low
     - 2.59
     - 2.65
     - 0.774
     - 0.787
     - 1.70
     - 1.59
   * - ss_cold_high
     - 2.82
     - 2.59
     - 1.076
     - 1.117
     - 1.83
     - 1.70
   * - ff_highres
     - 3.84
     - 3.85
     - 0.958
     - 0.988
     - 1.60
     - 1.52
   * - ss_lowres_cold
     - 2.57
     - 2.51
     - 0.863
     - 0.889
     - 1.99
     - 1.82
   * - tt_vcm_low
     - 2.86
     - 2.82
     - 0.913
     - 0.941
     - 1.76
     - 1.64
   * - tt_vcm_high
     - 3.04
     - 3.09
     - 0.887
     - 0.907
     - 1.75
     - 1.63

The mark is met at the five corners except slow_hot, and at five of the eight crossings. It is
missed at slow_hot (5.6 mV, the input pair at code 63), ff_hot_low (-1.3 mV, the cascode at
code 63), fs_hot_low (20.4 mV) and sf_hot_low (36.3 mV). At 85 C and 1.08 V the pair and
the cascode each need about 180 mV of VDSAT, while the tail node sits 250 to 310 mV up because
the pair's VGS is small when hot. At ff_hot_low, code 63, the pair and the cascode together get
380 mV against 374 mV of VDSAT, so 50 mV on each needs about 100 mV more room below the
outputs. Moving casc shifts the shortfall between the pair and the cascode, and it does not
remove it (see doc/failures.rst). A larger pair VGS would give that room back, but the tail at
slow_cold (vcm 0.65 V) then falls below the mark, since VGS spreads by about 100 mV between ss
at -20 C and ff at 85 C.

Note that the replica current is taken from the tail, and it grows with vdd - casc. At
ss_cold_high (1.32 V) the gain drops to 2.59 for that reason.

Other rows after the re-bias
----------------------------

Each figure is the worst over the corners that the command ran, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 24 22 18 36

   * - Row
     - Before (CI run of 53bbf45)
     - After
     - Command
   * - cin
     - 29.5 fF, fast_cold
     - 37.5 fF, fast_cold
     - ``signoff sim signoff/kunslicer.toml cin``
   * - kickback
     - 0.97 mV, fast_cold
     - 0.93 mV, fast_cold
     - ``signoff sim signoff/kunslicer.toml kickback``
   * - noise (stretch)
     - 0.585 mV rms, slow_hot
     - 0.647 mV rms, slow_hot_lowres (0.677 before, same command on 104d992)
     - ``signoff sim signoff/kunslicer.toml noise``
   * - trim_range, 2 samples
     - 23.54 mV, slow_cold (12 samples)
     - 24.60 mV slow_cold, 30.50 mV fast_cold, 30.38 mV slow_hot, 30.69 mV typ, 31.86 mV
       slow_hot_lowres
     - ``signoff sim signoff/kunslicer.toml trim --corner CORNER --samples 2``
   * - trim_sigmas, 2 samples
     - 0.157, slow_cold (12 samples)
     - 0.158, slow_cold
     - the same
   * - delay
     - 405.5 ps, slow_hot
     - 417.9 ps slow_hot_lowres, 398.7 ps slow_hot
     - ``signoff sim signoff/kunslicer.toml delay``

The wider pair uses 8 fF of the input capacitance room, so 2.5 fF is left at fast_cold for
the layout's wiring.

Output of the last run
----------------------

``make headroom JOBS=2`` on the present netlists. It exits non-zero, since the mark is missed
at the corners named above.

::

    signoff sim bench/crossings.toml headroom --samples 0 -j 2
    headroom typ: bandwidth=1.6403e+09, margin_mv=119.55, gain=2.962, bandwidth_ghz=1.6403, out_cm=0.92392
    headroom slow_cold: bandwidth=1.5427e+09, margin_mv=52.362, gain=3.0997, bandwidth_ghz=1.5427, out_cm=0.84269
    headroom slow_hot: bandwidth=1.472e+09, margin_mv=5.623, gain=2.8436, bandwidth_ghz=1.472, out_cm=0.75897
    headroom fast_cold: bandwidth=1.7999e+09, margin_mv=164.4, gain=3.1174, bandwidth_ghz=1.7999, out_cm=1.0534
    headroom slow_hot_lowres: bandwidth=1.7002e+09, margin_mv=52.622, gain=2.2364, bandwidth_ghz=1.7002, out_cm=0.84783
    headroom ff_hot_low: bandwidth=1.514e+09, margin_mv=-1.2724, gain=2.8844, bandwidth_ghz=1.514, out_cm=0.74186
    headroom fs_hot_low: bandwidth=1.5539e+09, margin_mv=20.358, gain=2.8126, bandwidth_ghz=1.5539, out_cm=0.75947
    headroom sf_hot_low: bandwidth=1.5944e+09, margin_mv=36.322, gain=2.6525, bandwidth_ghz=1.5944, out_cm=0.78726
    headroom ss_cold_high: bandwidth=1.6954e+09, margin_mv=66.32, gain=2.5906, bandwidth_ghz=1.6954, out_cm=1.117
    headroom ff_highres: bandwidth=1.5167e+09, margin_mv=145.73, gain=3.8527, bandwidth_ghz=1.5167, out_cm=0.98788
    headroom ss_lowres_cold: bandwidth=1.8204e+09, margin_mv=54.336, gain=2.5149, bandwidth_ghz=1.8204, out_cm=0.88877
    headroom tt_vcm_low: bandwidth=1.6442e+09, margin_mv=96.886, gain=2.8205, bandwidth_ghz=1.6442, out_cm=0.94117
    headroom tt_vcm_high: bandwidth=1.6349e+09, margin_mv=89.066, gain=3.0894, bandwidth_ghz=1.6349, out_cm=0.90673
    Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_dfrbpq_1, kunslicer_preamp, kunslicer_trimdac, kunslicer_latch and 1 more; runs in build/signoff/kunslicer-crossings.sim.headroom/spec
    python3 bench/headroom.py bench/crossings.toml build/signoff/kunslicer-crossings.sim.headroom/spec/headroom
    corner typ: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      269  150  119.6 |   272  150  122.1 |   274  150  124.6
      preamp   xmin_n      274  150  124.6 |   272  150  122.2 |   269  150  119.5
      preamp   xmcas_p     350  153  197.3 |   396  152  244.7 |   444  151  293.8
      preamp   xmcas_n     443  151  292.9 |   397  152  245.4 |   349  153  196.4
      preamp   xmtail      255  120  135.0 |   255  120  135.0 |   255  120  135.0
      preamp   xmref       293  120  172.5 |   293  120  172.5 |   293  120  172.5
      preamp   xmrep       664  263  401.6 |   664  263  401.6 |   664  263  401.6
      preamp   xmsplit     660  120  540.1 |   660  120  540.1 |   660  120  540.1
      preamp   xmnbias     382  190  192.0 |   382  190  192.0 |   382  190  192.0
      preamp   xmpdiode    540  191  348.9 |   540  191  348.9 |   540  191  348.9
      preamp   xmpout      818  191  627.5 |   818  191  627.5 |   818  191  627.5
      trimdac  xmsrc0      655  190  465.1 |   657  190  467.7 |   655  190  465.0
      trimdac  xmsrc1      624  190  434.3 |   627  190  437.0 |   624  190  434.2
      trimdac  xmsrc2      579  190  389.2 |   582  190  392.5 |   579  190  389.1
      trimdac  xmsrc3      579  190  389.6 |   583  190  393.3 |   579  190  389.5
      trimdac  xmsrc4      589  190  399.9 |   593  190  403.8 |   589  190  399.8
      trimdac  xmsrc5      589  190  399.9 |   593  190  403.7 |   589  190  399.8
      trimdac  xmsrch      682  197  485.2 |   680  197  482.9 |   677  197  480.3
      trimdac  xmon0       318  118  199.9 |   267  132  135.0 |   219  133   86.6  (switch, not held)
      trimdac  xmoff0      220  133   87.5 |   266  118  147.8 |   319  118  200.8  (switch, not held)
      trimdac  xmin0      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon1       349  118  230.7 |   298  142  155.6 |   250  143  107.1  (switch, not held)
      trimdac  xmoff1      251  143  108.0 |   297  118  178.5 |   350  118  231.6  (switch, not held)
      trimdac  xmin1      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon2       394  123  271.3 |   342  162  180.3 |   295  163  131.8  (switch, not held)
      trimdac  xmoff2      296  163  132.7 |   341  123  218.5 |   395  123  272.2  (switch, not held)
      trimdac  xmin2      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon3       394  125  269.2 |   341  162  179.7 |   295  163  131.5  (switch, not held)
      trimdac  xmoff3      296  163  132.3 |   341  125  216.1 |   395  125  270.1  (switch, not held)
      trimdac  xmin3      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon4       384  125  258.7 |   331  158  172.7 |   285  160  124.7  (switch, not held)
      trimdac  xmoff4      285  160  125.6 |   330  125  205.4 |   384  125  259.7  (switch, not held)
      trimdac  xmin4      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon5       384  125  258.7 |   331  125  206.1 |   285  160  124.7  (switch, not held)
      trimdac  xmoff5      285  160  125.6 |   330  158  172.1 |   384  125  259.7  (switch, not held)
      trimdac  xmin5      1200  124 1076.4 |  1200  124 1076.4 |     0  489 -488.8  (switch, not held)
      trimdac  xmonh       193  118   74.3 |   244  118  125.3 |   297  118  178.2  (switch, not held)
      trimdac  xmoffh      291  126  164.6 |   244  127  117.7 |   197  127   69.5  (switch, not held)
      trimdac  xminh      1200  124 1076.4 |  1200  124 1076.4 |  1200  124 1076.4  (switch, not held)
      trimdac  xmip0         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip1         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip2         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip3         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip4         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip5         0  601 -601.3 |     0  601 -601.3 |  1200  129 1071.0  (switch, not held)
      trimdac  xmiph         0  601 -601.3 |     0  601 -601.3 |     0  601 -601.3  (switch, not held)
      code  0: output common mode 0.924 V, tail 0.255 V, cascode gate 0.995 V
      code 31: output common mode 0.924 V, tail 0.255 V, cascode gate 0.995 V
      code 63: output common mode 0.924 V, tail 0.255 V, cascode gate 0.995 V
      smallest held margin 119.5 mV (xmin_n, code 63), DAC sources 389.1 mV

    corner slow_cold: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      239  125  113.3 |   241  125  115.1 |   242  125  116.9
      preamp   xmin_n      242  125  116.9 |   241  125  115.1 |   239  125  113.3
      preamp   xmcas_p     409  126  283.0 |   448  125  323.3 |   489  124  365.0
      preamp   xmcas_n     488  124  364.2 |   449  125  323.9 |   408  126  282.2
      preamp   xmtail      154  101   52.4 |   154  101   52.4 |   154  101   52.4
      preamp   xmref       373  101  271.1 |   373  101  271.1 |   373  101  271.1
      preamp   xmrep       685  217  468.4 |   685  217  468.4 |   685  217  468.4
      preamp   xmsplit     500  101  398.9 |   500  101  398.9 |   500  101  398.9
      preamp   xmnbias     422  156  266.1 |   422  156  266.1 |   422  156  266.1
      preamp   xmpdiode    580  161  419.1 |   580  161  419.1 |   580  161  419.1
      preamp   xmpout      658  161  497.5 |   658  161  497.5 |   658  161  497.5
      trimdac  xmsrc0      465  156  309.0 |   466  156  310.5 |   465  156  308.9
      trimdac  xmsrc1      439  156  283.3 |   441  156  285.0 |   439  156  283.3
      trimdac  xmsrc2      410  156  253.8 |   412  156  255.9 |   410  156  253.8
      trimdac  xmsrc3      417  156  261.0 |   419  156  263.2 |   417  156  260.9
      trimdac  xmsrc4      430  156  273.8 |   432  156  276.2 |   429  156  273.7
      trimdac  xmsrc5      430  156  273.8 |   432  156  276.2 |   429  156  273.7
      trimdac  xmsrch      484  165  318.6 |   482  165  317.1 |   481  165  315.6
      trimdac  xmon0       420   95  324.7 |   377  106  270.2 |   336  107  228.7  (switch, not held)
      trimdac  xmoff0      336  107  229.5 |   376   95  281.3 |   420   95  325.6  (switch, not held)
      trimdac  xmin0      1080   98  982.3 |     0  366 -366.1 |     0  366 -366.1  (switch, not held)
      trimdac  xmon1       445   95  350.4 |   402  115  287.0 |   361  116  245.4  (switch, not held)
      trimdac  xmoff1      362  116  246.2 |   402   95  306.8 |   446   95  351.2  (switch, not held)
      trimdac  xmin1      1080   98  982.3 |     0  366 -366.1 |     0  366 -366.1  (switch, not held)
      trimdac  xmon2       475   97  377.4 |   431  132  298.9 |   391  133  257.4  (switch, not held)
      trimdac  xmoff2      392  133  258.2 |   431   97  333.5 |   476   97  378.3  (switch, not held)
      trimdac  xmin2      1080   98  982.3 |     0  366 -366.1 |     0  366 -366.1  (switch, not held)
      trimdac  xmon3       468   98  369.4 |   424  133  291.4 |   384  134  250.0  (switch, not held)
      trimdac  xmoff3      384  134  250.8 |   423   98  325.2 |   468   98  370.2  (switch, not held)
      trimdac  xmin3      1080   98  982.3 |     0  366 -366.1 |     0  366 -366.1  (switch, not held)
      trimdac  xmon4       455   98  356.4 |   411  130  281.4 |   371  131  240.2  (switch, not held)
      trimdac  xmoff4      372  131  241.0 |   410   98  312.1 |   456   98  357.3  (switch, not held)
      trimdac  xmin4      1080   98  982.3 |     0  366 -366.1 |     0  366 -366.1  (switch, not held)
      trimdac  xmon5       455   98  356.4 |   411   98  312.7 |   371  131  240.2  (switch, not held)
      trimdac  xmoff5      372  131  241.0 |   410  130  280.9 |   456   98  357.3  (switch, not held)
      trimdac  xmin5      1080   98  982.3 |  1080   98  982.3 |     0  366 -366.1  (switch, not held)
      trimdac  xmonh       317   95  222.5 |   360   95  265.2 |   404   95  309.4  (switch, not held)
      trimdac  xmoffh      400  102  298.3 |   361  102  258.1 |   319  103  216.7  (switch, not held)
      trimdac  xminh      1080   98  982.3 |  1080   98  982.3 |  1080   98  982.3  (switch, not held)
      trimdac  xmip0         0  438 -438.2 |  1080  105  975.4 |  1080  105  975.4  (switch, not held)
      trimdac  xmip1         0  438 -438.2 |  1080  105  975.4 |  1080  105  975.4  (switch, not held)
      trimdac  xmip2         0  438 -438.2 |  1080  105  975.4 |  1080  105  975.4  (switch, not held)
      trimdac  xmip3         0  438 -438.2 |  1080  105  975.4 |  1080  105  975.4  (switch, not held)
      trimdac  xmip4         0  438 -438.2 |  1080  105  975.4 |  1080  105  975.4  (switch, not held)
      trimdac  xmip5         0  438 -438.2 |     0  438 -438.2 |  1080  105  975.4  (switch, not held)
      trimdac  xmiph         0  438 -438.2 |     0  438 -438.2 |     0  438 -438.2  (switch, not held)
      code  0: output common mode 0.843 V, tail 0.154 V, cascode gate 0.904 V
      code 31: output common mode 0.843 V, tail 0.154 V, cascode gate 0.904 V
      code 63: output common mode 0.843 V, tail 0.154 V, cascode gate 0.904 V
      smallest held margin 52.4 mV (xmtail, code 63), DAC sources 253.8 mV

    corner slow_hot: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      182  177    5.7 |   185  177    8.5 |   188  177   11.1
      preamp   xmin_n      188  177   11.1 |   185  177    8.5 |   182  177    5.6
      preamp   xmcas_p     267  180   87.1 |   310  179  131.2 |   354  177  177.0
      preamp   xmcas_n     353  177  176.2 |   310  179  131.9 |   266  180   86.2
      preamp   xmtail      264  139  124.6 |   264  139  124.7 |   264  139  124.6
      preamp   xmref       301  139  162.1 |   301  139  162.1 |   301  139  162.1
      preamp   xmrep       637  245  392.1 |   637  245  392.1 |   637  245  392.1
      preamp   xmsplit     525  139  386.3 |   525  139  386.3 |   525  139  386.3
      preamp   xmnbias     401  216  185.4 |   401  216  185.4 |   401  216  185.4
      preamp   xmpdiode    555  208  346.4 |   555  208  346.4 |   555  208  346.4
      preamp   xmpout      679  208  470.5 |   679  208  470.5 |   679  208  470.5
      trimdac  xmsrc0      509  216  292.9 |   511  216  295.5 |   509  216  292.8
      trimdac  xmsrc1      477  216  261.3 |   480  216  264.0 |   477  216  261.3
      trimdac  xmsrc2      442  216  226.5 |   445  216  229.7 |   442  216  226.4
      trimdac  xmsrc3      450  216  233.9 |   453  216  237.6 |   450  216  233.8
      trimdac  xmsrc4      463  216  247.1 |   467  216  251.0 |   463  216  247.0
      trimdac  xmsrc5      463  216  247.1 |   467  216  251.0 |   463  216  247.0
      trimdac  xmsrch      536  225  310.7 |   534  225  308.4 |   531  225  305.8
      trimdac  xmon0       296  130  166.0 |   248  142  106.2 |   204  143   61.2  (switch, not held)
      trimdac  xmoff0      205  143   62.0 |   247  130  117.2 |   297  130  166.9  (switch, not held)
      trimdac  xmin0      1080  133  946.9 |     0  399 -399.3 |     0  399 -399.3  (switch, not held)
      trimdac  xmon1       328  130  197.6 |   280  151  128.8 |   235  152   83.6  (switch, not held)
      trimdac  xmoff1      236  152   84.4 |   279  130  148.7 |   329  130  198.5  (switch, not held)
      trimdac  xmin1      1080  133  946.9 |     0  399 -399.3 |     0  399 -399.3  (switch, not held)
      trimdac  xmon2       363  133  230.0 |   314  167  146.7 |   270  168  101.6  (switch, not held)
      trimdac  xmoff2      271  168  102.4 |   313  133  180.5 |   364  133  230.9  (switch, not held)
      trimdac  xmin2      1080  133  946.9 |     0  399 -399.3 |     0  399 -399.3  (switch, not held)
      trimdac  xmon3       355  134  221.6 |   306  166  139.6 |   263  168   94.8  (switch, not held)
      trimdac  xmoff3      263  168   95.6 |   305  134  171.7 |   356  134  222.5  (switch, not held)
      trimdac  xmin3      1080  133  946.9 |     0  399 -399.3 |     0  399 -399.3  (switch, not held)
      trimdac  xmon4       342  134  208.3 |   293  163  129.4 |   250  165   84.8  (switch, not held)
      trimdac  xmoff4      250  165   85.6 |   292  134  158.2 |   343  134  209.3  (switch, not held)
      trimdac  xmin4      1080  133  946.9 |     0  399 -399.3 |     0  399 -399.3  (switch, not held)
      trimdac  xmon5       342  134  208.3 |   293  134  158.9 |   250  165   84.8  (switch, not held)
      trimdac  xmoff5      250  165   85.6 |   292  163  128.7 |   343  134  209.3  (switch, not held)
      trimdac  xmin5      1080  133  946.9 |  1080  133  946.9 |     0  399 -399.3  (switch, not held)
      trimdac  xmonh       177  130   46.9 |   225  130   94.7 |   275  130  144.4  (switch, not held)
      trimdac  xmoffh      269  137  131.8 |   226  137   88.2 |   181  138   43.3  (switch, not held)
      trimdac  xminh      1080  133  946.9 |  1080  133  946.9 |  1080  133  946.9  (switch, not held)
      trimdac  xmip0         0  498 -498.4 |  1080  140  940.0 |  1080  140  940.0  (switch, not held)
      trimdac  xmip1         0  498 -498.4 |  1080  140  940.0 |  1080  140  940.0  (switch, not held)
      trimdac  xmip2         0  498 -498.4 |  1080  140  940.0 |  1080  140  940.0  (switch, not held)
      trimdac  xmip3         0  498 -498.4 |  1080  140  940.0 |  1080  140  940.0  (switch, not held)
      trimdac  xmip4         0  498 -498.4 |  1080  140  940.0 |  1080  140  940.0  (switch, not held)
      trimdac  xmip5         0  498 -498.4 |     0  498 -498.4 |  1080  140  940.0  (switch, not held)
      trimdac  xmiph         0  498 -498.4 |     0  498 -498.4 |     0  498 -498.4  (switch, not held)
      code  0: output common mode 0.759 V, tail 0.264 V, cascode gate 0.949 V
      code 31: output common mode 0.759 V, tail 0.264 V, cascode gate 0.949 V
      code 63: output common mode 0.759 V, tail 0.264 V, cascode gate 0.949 V
      smallest held margin 5.6 mV (xmin_n, code 63), DAC sources 226.4 mV

    corner fast_cold: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      298  134  164.4 |   301  134  166.9 |   303  134  169.2
      preamp   xmin_n      303  134  169.2 |   301  134  166.9 |   298  134  164.4
      preamp   xmcas_p     378  137  240.5 |   427  136  290.9 |   478  135  342.9
      preamp   xmcas_n     477  135  342.0 |   427  136  291.6 |   377  137  239.6
      preamp   xmtail      325  105  220.8 |   325  105  220.8 |   325  105  220.8
      preamp   xmref       277  105  172.7 |   277  105  172.7 |   277  105  172.7
      preamp   xmrep       660  267  392.9 |   660  267  392.9 |   660  267  392.9
      preamp   xmsplit     808  105  703.6 |   808  105  703.6 |   808  105  703.6
      preamp   xmnbias     357  170  186.6 |   357  170  186.6 |   357  170  186.6
      preamp   xmpdiode    512  177  334.9 |   512  177  334.9 |   512  177  334.9
      preamp   xmpout      963  177  786.0 |   963  177  786.0 |   963  177  786.0
      trimdac  xmsrc0      805  170  634.8 |   808  170  637.6 |   805  170  634.8
      trimdac  xmsrc1      775  170  604.4 |   778  170  607.5 |   775  170  604.4
      trimdac  xmsrc2      719  170  549.0 |   723  170  552.5 |   719  170  549.0
      trimdac  xmsrc3      713  170  542.1 |   716  170  545.8 |   712  170  542.1
      trimdac  xmsrc4      720  170  549.1 |   723  170  552.9 |   719  170  549.0
      trimdac  xmsrc5      720  170  549.1 |   723  170  552.9 |   719  170  549.0
      trimdac  xmsrch      833  176  657.4 |   831  176  655.0 |   828  176  652.3
      trimdac  xmon0       300  105  195.0 |   246  122  123.7 |   195  123   72.4  (switch, not held)
      trimdac  xmoff0      196  123   73.3 |   245  105  140.0 |   301  105  196.0  (switch, not held)
      trimdac  xmin0      1320  111 1209.0 |     0  602 -602.5 |     0  602 -602.5  (switch, not held)
      trimdac  xmon1       330  105  225.4 |   276  134  142.0 |   226  135   90.5  (switch, not held)
      trimdac  xmoff1      227  135   91.4 |   275  105  170.1 |   331  105  226.4  (switch, not held)
      trimdac  xmin1      1320  111 1209.0 |     0  602 -602.5 |     0  602 -602.5  (switch, not held)
      trimdac  xmon2       386  110  275.7 |   331  157  173.3 |   281  159  121.8  (switch, not held)
      trimdac  xmoff2      282  159  122.7 |   330  110  220.0 |   387  110  276.7  (switch, not held)
      trimdac  xmin2      1320  111 1209.0 |     0  602 -602.5 |     0  602 -602.5  (switch, not held)
      trimdac  xmon3       393  112  280.7 |   338  158  179.5 |   288  160  128.2  (switch, not held)
      trimdac  xmoff3      289  160  129.1 |   337  112  224.8 |   394  112  281.7  (switch, not held)
      trimdac  xmin3      1320  111 1209.0 |     0  602 -602.5 |     0  602 -602.5  (switch, not held)
      trimdac  xmon4       386  112  273.5 |   330  154  176.3 |   281  156  125.1  (switch, not held)
      trimdac  xmoff4      282  156  126.0 |   330  112  217.4 |   387  112  274.5  (switch, not held)
      trimdac  xmin4      1320  111 1209.0 |     0  602 -602.5 |     0  602 -602.5  (switch, not held)
      trimdac  xmon5       386  112  273.5 |   330  112  218.2 |   281  156  125.1  (switch, not held)
      trimdac  xmoff5      282  156  126.0 |   330  154  175.6 |   387  112  274.5  (switch, not held)
      trimdac  xmin5      1320  111 1209.0 |  1320  111 1209.0 |     0  602 -602.5  (switch, not held)
      trimdac  xmonh       168  105   63.3 |   222  105  117.3 |   278  105  173.1  (switch, not held)
      trimdac  xmoffh      272  115  157.4 |   223  115  107.7 |   173  116   56.6  (switch, not held)
      trimdac  xminh      1320  111 1209.0 |  1320  111 1209.0 |  1320  111 1209.0  (switch, not held)
      trimdac  xmip0         0  711 -711.4 |  1320  121 1199.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmip1         0  711 -711.4 |  1320  121 1199.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmip2         0  711 -711.4 |  1320  121 1199.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmip3         0  711 -711.4 |  1320  121 1199.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmip4         0  711 -711.4 |  1320  121 1199.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmip5         0  711 -711.4 |     0  711 -711.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmiph         0  711 -711.4 |     0  711 -711.4 |     0  711 -711.4  (switch, not held)
      code  0: output common mode 1.053 V, tail 0.325 V, cascode gate 1.076 V
      code 31: output common mode 1.053 V, tail 0.325 V, cascode gate 1.076 V
      code 63: output common mode 1.053 V, tail 0.325 V, cascode gate 1.076 V
      smallest held margin 164.4 mV (xmin_n, code 63), DAC sources 542.1 mV

    corner slow_hot_lowres: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      254  168   85.7 |   256  168   87.8 |   258  168   89.9
      preamp   xmin_n      258  168   89.9 |   256  168   87.9 |   254  168   85.7
      preamp   xmcas_p     364  171  193.2 |   400  170  230.0 |   437  169  268.0
      preamp   xmcas_n     436  169  267.4 |   400  170  230.5 |   363  171  192.6
      preamp   xmtail      192  139   52.6 |   192  139   52.6 |   192  139   52.6
      preamp   xmref       301  139  162.1 |   301  139  162.1 |   301  139  162.1
      preamp   xmrep       680  274  405.5 |   680  274  405.5 |   680  274  405.5
      preamp   xmsplit     525  139  386.3 |   525  139  386.3 |   525  139  386.3
      preamp   xmnbias     401  216  185.4 |   401  216  185.4 |   401  216  185.4
      preamp   xmpdiode    555  208  346.4 |   555  208  346.4 |   555  208  346.4
      preamp   xmpout      679  208  470.5 |   679  208  470.5 |   679  208  470.5
      trimdac  xmsrc0      514  216  298.1 |   516  216  299.9 |   514  216  298.0
      trimdac  xmsrc1      482  216  266.7 |   484  216  268.7 |   482  216  266.7
      trimdac  xmsrc2      449  216  233.1 |   451  216  235.5 |   449  216  233.0
      trimdac  xmsrc3      457  216  241.3 |   460  216  244.1 |   457  216  241.3
      trimdac  xmsrc4      471  216  255.1 |   474  216  258.1 |   471  216  255.1
      trimdac  xmsrc5      471  216  255.1 |   474  216  258.1 |   471  216  255.1
      trimdac  xmsrch      540  225  314.5 |   538  225  312.7 |   536  225  310.9
      trimdac  xmon0       372  130  242.0 |   332  141  191.5 |   295  141  153.9  (switch, not held)
      trimdac  xmoff0      296  141  154.6 |   332  130  201.7 |   373  130  242.7  (switch, not held)
      trimdac  xmin0      1080  133  946.9 |     0  399 -399.3 |     0  399 -399.3  (switch, not held)
      trimdac  xmon1       404  130  273.3 |   364  149  214.4 |   327  150  176.7  (switch, not held)
      trimdac  xmoff1      327  150  177.4 |   363  130  232.9 |   404  130  274.0  (switch, not held)
      trimdac  xmin1      1080  133  946.9 |     0  399 -399.3 |     0  399 -399.3  (switch, not held)
      trimdac  xmon2       437  133  304.5 |   397  165  232.2 |   360  166  194.5  (switch, not held)
      trimdac  xmoff2      361  166  195.2 |   396  133  263.7 |   438  133  305.3  (switch, not held)
      trimdac  xmin2      1080  133  946.9 |     0  399 -399.3 |     0  399 -399.3  (switch, not held)
      trimdac  xmon3       429  134  295.3 |   388  164  224.5 |   352  165  187.1  (switch, not held)
      trimdac  xmoff3      353  165  187.8 |   388  134  254.1 |   430  134  296.1  (switch, not held)
      trimdac  xmin3      1080  133  946.9 |     0  399 -399.3 |     0  399 -399.3  (switch, not held)
      trimdac  xmon4       415  134  281.4 |   374  161  213.7 |   338  162  176.5  (switch, not held)
      trimdac  xmoff4      339  162  177.2 |   374  134  240.0 |   416  134  282.2  (switch, not held)
      trimdac  xmin4      1080  133  946.9 |     0  399 -399.3 |     0  399 -399.3  (switch, not held)
      trimdac  xmon5       415  134  281.4 |   374  134  240.6 |   338  162  176.5  (switch, not held)
      trimdac  xmoff5      339  162  177.2 |   374  161  213.2 |   416  134  282.2  (switch, not held)
      trimdac  xmin5      1080  133  946.9 |  1080  133  946.9 |     0  399 -399.3  (switch, not held)
      trimdac  xmonh       270  130  139.7 |   309  130  179.3 |   350  130  220.3  (switch, not held)
      trimdac  xmoffh      346  136  209.7 |   310  137  173.3 |   273  137  135.7  (switch, not held)
      trimdac  xminh      1080  133  946.9 |  1080  133  946.9 |  1080  133  946.9  (switch, not held)
      trimdac  xmip0         0  498 -498.4 |  1080  140  940.0 |  1080  140  940.0  (switch, not held)
      trimdac  xmip1         0  498 -498.4 |  1080  140  940.0 |  1080  140  940.0  (switch, not held)
      trimdac  xmip2         0  498 -498.4 |  1080  140  940.0 |  1080  140  940.0  (switch, not held)
      trimdac  xmip3         0  498 -498.4 |  1080  140  940.0 |  1080  140  940.0  (switch, not held)
      trimdac  xmip4         0  498 -498.4 |  1080  140  940.0 |  1080  140  940.0  (switch, not held)
      trimdac  xmip5         0  498 -498.4 |     0  498 -498.4 |  1080  140  940.0  (switch, not held)
      trimdac  xmiph         0  498 -498.4 |     0  498 -498.4 |     0  498 -498.4  (switch, not held)
      code  0: output common mode 0.848 V, tail 0.192 V, cascode gate 0.928 V
      code 31: output common mode 0.848 V, tail 0.192 V, cascode gate 0.928 V
      code 63: output common mode 0.848 V, tail 0.192 V, cascode gate 0.928 V
      smallest held margin 52.6 mV (xmtail, code 63), DAC sources 233.0 mV

    corner ff_hot_low: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      195  183   12.0 |   199  183   16.2 |   203  183   19.6
      preamp   xmin_n      202  183   19.5 |   199  183   16.2 |   195  183   11.9
      preamp   xmcas_p     191  191   -0.4 |   236  189   47.6 |   285  187   97.8
      preamp   xmcas_n     284  187   96.9 |   237  189   48.3 |   190  191   -1.3
      preamp   xmtail      306  142  163.7 |   306  142  163.8 |   306  142  163.7
      preamp   xmref       206  142   63.4 |   206  142   63.4 |   206  142   63.4
      preamp   xmrep       561  270  291.0 |   561  270  291.0 |   561  270  291.0
      preamp   xmsplit     610  142  468.3 |   610  142  468.3 |   610  142  468.3
      preamp   xmnbias     325  223  101.6 |   325  223  101.6 |   325  223  101.6
      preamp   xmpdiode    470  215  255.0 |   470  215  255.0 |   470  215  255.0
      preamp   xmpout      755  215  540.8 |   755  215  540.8 |   755  215  540.8
      trimdac  xmsrc0      629  223  406.1 |   640  223  416.6 |   629  223  405.8
      trimdac  xmsrc1      599  223  375.6 |   606  223  383.3 |   598  223  375.4
      trimdac  xmsrc2      545  223  321.5 |   551  223  327.6 |   544  223  321.4
      trimdac  xmsrc3      538  223  315.1 |   544  223  321.3 |   538  223  314.9
      trimdac  xmsrc4      544  223  321.2 |   551  223  327.9 |   544  223  321.1
      trimdac  xmsrc5      544  223  321.2 |   551  223  327.8 |   544  223  321.1
      trimdac  xmsrch      672  228  443.4 |   665  228  437.0 |   650  228  421.7
      trimdac  xmon0       163  140   22.9 |   103  156  -53.3 |    62  159  -97.2  (switch, not held)
      trimdac  xmoff0       62  159  -96.5 |   102  140  -38.5 |   164  140   24.0  (switch, not held)
      trimdac  xmin0      1080  146  933.6 |     0  516 -515.9 |     0  516 -515.9  (switch, not held)
      trimdac  xmon1       194  140   53.4 |   136  166  -30.5 |    92  169  -77.1  (switch, not held)
      trimdac  xmoff1       93  169  -76.4 |   135  140   -5.2 |   195  140   54.4  (switch, not held)
      trimdac  xmin1      1080  146  933.6 |     0  516 -515.9 |     0  516 -515.9  (switch, not held)
      trimdac  xmon2       248  146  102.3 |   192  187    4.7 |   146  190  -43.5  (switch, not held)
      trimdac  xmoff2      147  190  -42.7 |   191  146   45.4 |   249  146  103.3  (switch, not held)
      trimdac  xmin2      1080  146  933.6 |     0  516 -515.9 |     0  516 -515.9  (switch, not held)
      trimdac  xmon3       254  147  106.9 |   198  187   11.3 |   153  189  -36.7  (switch, not held)
      trimdac  xmoff3      153  189  -35.9 |   197  147   49.7 |   255  147  107.9  (switch, not held)
      trimdac  xmin3      1080  146  933.6 |     0  516 -515.9 |     0  516 -515.9  (switch, not held)
      trimdac  xmon4       248  148  100.5 |   191  183    8.3 |   147  186  -39.4  (switch, not held)
      trimdac  xmoff4      147  186  -38.6 |   191  148   43.0 |   249  148  101.5  (switch, not held)
      trimdac  xmin4      1080  146  933.6 |     0  516 -515.9 |     0  516 -515.9  (switch, not held)
      trimdac  xmon5       248  148  100.5 |   191  148   43.8 |   147  186  -39.4  (switch, not held)
      trimdac  xmoff5      147  186  -38.6 |   191  183    7.6 |   249  148  101.5  (switch, not held)
      trimdac  xmin5      1080  146  933.6 |  1080  146  933.6 |     0  516 -515.9  (switch, not held)
      trimdac  xmonh        20  140 -120.5 |    76  140  -64.2 |   143  140    2.9  (switch, not held)
      trimdac  xmoffh      121  149  -28.1 |    77  150  -73.1 |    41  153 -112.6  (switch, not held)
      trimdac  xminh      1080  146  933.6 |  1080  146  933.6 |  1080  146  933.6  (switch, not held)
      trimdac  xmip0         0  599 -599.3 |  1080  156  923.9 |  1080  156  923.9  (switch, not held)
      trimdac  xmip1         0  599 -599.3 |  1080  156  923.9 |  1080  156  923.9  (switch, not held)
      trimdac  xmip2         0  599 -599.3 |  1080  156  923.9 |  1080  156  923.9  (switch, not held)
      trimdac  xmip3         0  599 -599.3 |  1080  156  923.9 |  1080  156  923.9  (switch, not held)
      trimdac  xmip4         0  599 -599.3 |  1080  156  923.9 |  1080  156  923.9  (switch, not held)
      trimdac  xmip5         0  599 -599.3 |     0  599 -599.3 |  1080  156  923.9  (switch, not held)
      trimdac  xmiph         0  599 -599.3 |     0  599 -599.3 |     0  599 -599.3  (switch, not held)
      code  0: output common mode 0.742 V, tail 0.306 V, cascode gate 0.924 V
      code 31: output common mode 0.742 V, tail 0.306 V, cascode gate 0.924 V
      code 63: output common mode 0.742 V, tail 0.306 V, cascode gate 0.924 V
      smallest held margin -1.3 mV (xmcas_n, code 63), DAC sources 314.9 mV

    corner fs_hot_low: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      201  181   20.4 |   205  181   23.7 |   208  181   26.6
      preamp   xmin_n      207  181   26.6 |   205  181   23.7 |   201  181   20.4
      preamp   xmcas_p     225  187   37.8 |   268  186   82.5 |   313  184  128.9
      preamp   xmcas_n     312  184  128.1 |   269  186   83.1 |   224  187   37.0
      preamp   xmtail      287  142  144.8 |   287  142  144.8 |   287  142  144.8
      preamp   xmref       229  142   87.0 |   229  142   87.0 |   229  142   87.0
      preamp   xmrep       585  267  317.2 |   585  267  317.2 |   585  267  317.2
      preamp   xmsplit     541  142  399.6 |   541  142  399.6 |   541  142  399.6
      preamp   xmnbias     339  219  120.4 |   339  219  120.4 |   339  219  120.4
      preamp   xmpdiode    539  213  326.2 |   539  213  326.2 |   539  213  326.2
      preamp   xmpout      741  213  528.2 |   741  213  528.2 |   741  213  528.2
      trimdac  xmsrc0      608  219  388.8 |   612  219  393.4 |   608  219  388.7
      trimdac  xmsrc1      575  219  356.1 |   579  219  360.2 |   575  219  356.0
      trimdac  xmsrc2      524  219  305.2 |   528  219  309.5 |   524  219  305.1
      trimdac  xmsrc3      521  219  301.9 |   525  219  306.6 |   521  219  301.8
      trimdac  xmsrc4      529  219  309.8 |   534  219  314.9 |   529  219  309.7
      trimdac  xmsrc5      529  219  309.8 |   534  219  314.8 |   529  219  309.7
      trimdac  xmsrch      641  225  416.4 |   638  225  413.0 |   632  225  407.3
      trimdac  xmon0       198  139   59.3 |   148  153   -5.1 |   104  154  -49.4  (switch, not held)
      trimdac  xmoff0      105  154  -48.6 |   147  139    7.7 |   199  139   60.2  (switch, not held)
      trimdac  xmin0      1080  145  935.2 |     0  485 -484.9 |     0  485 -484.9  (switch, not held)
      trimdac  xmon1       231  139   92.0 |   181  162   18.4 |   137  164  -26.6  (switch, not held)
      trimdac  xmoff1      138  164  -25.9 |   180  139   40.9 |   232  139   92.9  (switch, not held)
      trimdac  xmin1      1080  145  935.2 |     0  485 -484.9 |     0  485 -484.9  (switch, not held)
      trimdac  xmon2       282  144  138.2 |   231  182   49.8 |   188  184    4.6  (switch, not held)
      trimdac  xmoff2      189  183    5.4 |   231  144   86.8 |   283  144  139.1  (switch, not held)
      trimdac  xmin2      1080  145  935.2 |     0  485 -484.9 |     0  485 -484.9  (switch, not held)
      trimdac  xmon3       285  146  139.6 |   234  181   53.0 |   191  183    8.1  (switch, not held)
      trimdac  xmoff3      192  183    8.8 |   234  146   87.9 |   286  146  140.5  (switch, not held)
      trimdac  xmin3      1080  145  935.2 |     0  485 -484.9 |     0  485 -484.9  (switch, not held)
      trimdac  xmon4       277  146  131.5 |   226  178   48.1 |   183  180    3.5  (switch, not held)
      trimdac  xmoff4      184  180    4.2 |   225  146   79.4 |   278  146  132.4  (switch, not held)
      trimdac  xmin4      1080  145  935.2 |     0  485 -484.9 |     0  485 -484.9  (switch, not held)
      trimdac  xmon5       277  146  131.5 |   226  146   80.1 |   183  180    3.5  (switch, not held)
      trimdac  xmoff5      184  180    4.2 |   225  178   47.5 |   278  146  132.4  (switch, not held)
      trimdac  xmin5      1080  145  935.2 |  1080  145  935.2 |     0  485 -484.9  (switch, not held)
      trimdac  xmonh        71  139  -67.8 |   121  139  -18.1 |   175  139   35.4  (switch, not held)
      trimdac  xmoffh      165  147   18.0 |   122  147  -25.5 |    80  148  -68.6  (switch, not held)
      trimdac  xminh      1080  145  935.2 |  1080  145  935.2 |  1080  145  935.2  (switch, not held)
      trimdac  xmip0         0  524 -524.3 |  1080  144  935.7 |  1080  144  935.7  (switch, not held)
      trimdac  xmip1         0  524 -524.3 |  1080  144  935.7 |  1080  144  935.7  (switch, not held)
      trimdac  xmip2         0  524 -524.3 |  1080  144  935.7 |  1080  144  935.7  (switch, not held)
      trimdac  xmip3         0  524 -524.3 |  1080  144  935.7 |  1080  144  935.7  (switch, not held)
      trimdac  xmip4         0  524 -524.3 |  1080  144  935.7 |  1080  144  935.7  (switch, not held)
      trimdac  xmip5         0  524 -524.3 |     0  524 -524.3 |  1080  144  935.7  (switch, not held)
      trimdac  xmiph         0  524 -524.3 |     0  524 -524.3 |     0  524 -524.3  (switch, not held)
      code  0: output common mode 0.760 V, tail 0.287 V, cascode gate 0.927 V
      code 31: output common mode 0.759 V, tail 0.287 V, cascode gate 0.927 V
      code 63: output common mode 0.760 V, tail 0.287 V, cascode gate 0.927 V
      smallest held margin 20.4 mV (xmin_n, code 63), DAC sources 301.8 mV

    corner sf_hot_low: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      212  176   36.4 |   215  176   39.1 |   217  176   41.8
      preamp   xmin_n      217  176   41.8 |   215  176   39.2 |   212  176   36.3
      preamp   xmcas_p     282  180  102.2 |   325  178  146.4 |   369  177  192.2
      preamp   xmcas_n     368  177  191.4 |   325  178  147.0 |   281  180  101.4
      preamp   xmtail      247  140  107.2 |   247  140  107.2 |   247  140  107.2
      preamp   xmref       276  140  136.3 |   276  140  136.3 |   276  140  136.3
      preamp   xmrep       633  262  371.0 |   633  262  371.0 |   633  262  371.0
      preamp   xmsplit     593  140  452.5 |   593  140  452.5 |   593  140  452.5
      preamp   xmnbias     386  220  166.1 |   386  220  166.1 |   386  220  166.1
      preamp   xmpdiode    487  211  276.5 |   487  211  276.5 |   487  211  276.5
      preamp   xmpout      694  211  482.7 |   694  211  482.7 |   694  211  482.7
      trimdac  xmsrc0      542  220  322.0 |   545  220  324.7 |   542  220  322.0
      trimdac  xmsrc1      510  220  289.4 |   512  220  292.2 |   510  220  289.4
      trimdac  xmsrc2      469  220  248.4 |   472  220  251.7 |   469  220  248.3
      trimdac  xmsrc3      473  220  252.3 |   476  220  256.1 |   473  220  252.2
      trimdac  xmsrc4      484  220  264.0 |   488  220  268.1 |   484  220  263.9
      trimdac  xmsrc5      484  220  264.0 |   488  220  268.0 |   484  220  263.9
      trimdac  xmsrch      571  229  342.7 |   569  229  340.3 |   566  229  337.6
      trimdac  xmon0       291  134  156.8 |   243  146   96.2 |   198  147   51.2  (switch, not held)
      trimdac  xmoff0      199  147   52.0 |   242  134  107.8 |   292  134  157.7  (switch, not held)
      trimdac  xmin0      1080  138  941.9 |     0  426 -426.5 |     0  426 -426.5  (switch, not held)
      trimdac  xmon1       324  134  189.4 |   275  156  119.4 |   231  157   74.2  (switch, not held)
      trimdac  xmoff1      232  157   75.0 |   274  134  140.3 |   324  134  190.3  (switch, not held)
      trimdac  xmin1      1080  138  941.9 |     0  426 -426.5 |     0  426 -426.5  (switch, not held)
      trimdac  xmon2       365  138  227.0 |   316  173  142.2 |   272  175   97.1  (switch, not held)
      trimdac  xmoff2      273  175   97.9 |   315  138  177.4 |   365  138  227.9  (switch, not held)
      trimdac  xmin2      1080  138  941.9 |     0  426 -426.5 |     0  426 -426.5  (switch, not held)
      trimdac  xmon3       361  139  221.8 |   311  173  138.5 |   268  174   93.7  (switch, not held)
      trimdac  xmoff3      269  174   94.5 |   311  139  171.7 |   362  139  222.7  (switch, not held)
      trimdac  xmin3      1080  138  941.9 |     0  426 -426.5 |     0  426 -426.5  (switch, not held)
      trimdac  xmon4       349  139  209.9 |   299  169  129.9 |   256  171   85.3  (switch, not held)
      trimdac  xmoff4      257  171   86.1 |   299  139  159.6 |   350  139  210.8  (switch, not held)
      trimdac  xmin4      1080  138  941.9 |     0  426 -426.5 |     0  426 -426.5  (switch, not held)
      trimdac  xmon5       349  139  209.9 |   299  139  160.3 |   256  171   85.3  (switch, not held)
      trimdac  xmoff5      257  171   86.1 |   299  169  129.2 |   350  139  210.8  (switch, not held)
      trimdac  xmin5      1080  138  941.9 |  1080  138  941.9 |     0  426 -426.5  (switch, not held)
      trimdac  xmonh       170  134   35.8 |   218  134   83.8 |   268  134  133.6  (switch, not held)
      trimdac  xmoffh      262  141  120.5 |   219  142   76.9 |   174  142   32.1  (switch, not held)
      trimdac  xminh      1080  138  941.9 |  1080  138  941.9 |  1080  138  941.9  (switch, not held)
      trimdac  xmip0         0  575 -574.8 |  1080  152  927.7 |  1080  152  927.7  (switch, not held)
      trimdac  xmip1         0  575 -574.8 |  1080  152  927.7 |  1080  152  927.7  (switch, not held)
      trimdac  xmip2         0  575 -574.8 |  1080  152  927.7 |  1080  152  927.7  (switch, not held)
      trimdac  xmip3         0  575 -574.8 |  1080  152  927.7 |  1080  152  927.7  (switch, not held)
      trimdac  xmip4         0  575 -574.8 |  1080  152  927.7 |  1080  152  927.7  (switch, not held)
      trimdac  xmip5         0  575 -574.8 |     0  575 -574.8 |  1080  152  927.7  (switch, not held)
      trimdac  xmiph         0  575 -574.8 |     0  575 -574.8 |     0  575 -574.8  (switch, not held)
      code  0: output common mode 0.787 V, tail 0.247 V, cascode gate 0.934 V
      code 31: output common mode 0.787 V, tail 0.247 V, cascode gate 0.934 V
      code 63: output common mode 0.787 V, tail 0.247 V, cascode gate 0.934 V
      smallest held margin 36.3 mV (xmin_n, code 63), DAC sources 248.3 mV

    corner ss_cold_high: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      365  119  245.7 |   367  119  247.7 |   368  119  249.6
      preamp   xmin_n      368  119  249.6 |   367  119  247.7 |   365  119  245.7
      preamp   xmcas_p     537  119  417.8 |   582  118  464.3 |   630  117  512.5
      preamp   xmcas_n     629  117  511.6 |   583  118  465.0 |   536  119  416.9
      preamp   xmtail      168  101   66.3 |   168  101   66.3 |   168  101   66.3
      preamp   xmref       373  101  271.1 |   373  101  271.1 |   373  101  271.1
      preamp   xmrep       772  266  505.8 |   772  266  505.8 |   772  266  505.8
      preamp   xmsplit     724  101  623.0 |   724  101  623.0 |   724  101  623.0
      preamp   xmnbias     438  165  272.9 |   438  165  272.9 |   438  165  272.9
      preamp   xmpdiode    596  170  425.7 |   596  170  425.7 |   596  170  425.7
      preamp   xmpout      882  170  711.9 |   882  170  711.9 |   882  170  711.9
      trimdac  xmsrc0      677  165  511.6 |   679  165  513.4 |   677  165  511.6
      trimdac  xmsrc1      650  165  484.3 |   651  165  486.3 |   649  165  484.3
      trimdac  xmsrc2      618  165  452.4 |   620  165  454.8 |   618  165  452.4
      trimdac  xmsrc3      625  165  460.0 |   628  165  462.6 |   625  165  459.9
      trimdac  xmsrc4      639  165  473.8 |   642  165  476.6 |   639  165  473.7
      trimdac  xmsrc5      639  165  473.8 |   642  165  476.5 |   639  165  473.7
      trimdac  xmsrch      698  175  522.8 |   696  175  521.3 |   695  175  519.5
      trimdac  xmon0       488   95  393.4 |   439  108  330.4 |   391  109  282.4  (switch, not held)
      trimdac  xmoff0      392  109  283.3 |   438   95  343.3 |   489   95  394.3  (switch, not held)
      trimdac  xmin0      1320   98 1222.3 |     0  463 -462.6 |     0  463 -462.6  (switch, not held)
      trimdac  xmon1       516   95  420.7 |   466  118  347.5 |   419  119  299.4  (switch, not held)
      trimdac  xmoff1      420  119  300.3 |   465   95  370.4 |   516   95  421.7  (switch, not held)
      trimdac  xmin1      1320   98 1222.3 |     0  463 -462.6 |     0  463 -462.6  (switch, not held)
      trimdac  xmon2       547   97  450.2 |   497  138  359.5 |   451  139  311.4  (switch, not held)
      trimdac  xmoff2      451  139  312.3 |   497   97  399.4 |   548   97  451.1  (switch, not held)
      trimdac  xmin2      1320   98 1222.3 |     0  463 -462.6 |     0  463 -462.6  (switch, not held)
      trimdac  xmon3       540   98  441.7 |   490  138  351.5 |   443  139  303.6  (switch, not held)
      trimdac  xmoff3      444  139  304.5 |   489   98  390.7 |   541   98  442.6  (switch, not held)
      trimdac  xmin3      1320   98 1222.3 |     0  463 -462.6 |     0  463 -462.6  (switch, not held)
      trimdac  xmon4       526   98  427.8 |   476  135  341.0 |   429  136  293.3  (switch, not held)
      trimdac  xmoff4      430  136  294.2 |   475   98  376.7 |   527   98  428.7  (switch, not held)
      trimdac  xmin4      1320   98 1222.3 |     0  463 -462.6 |     0  463 -462.6  (switch, not held)
      trimdac  xmon5       526   98  427.8 |   476   98  377.3 |   429  136  293.3  (switch, not held)
      trimdac  xmoff5      430  136  294.2 |   475  135  340.4 |   527   98  428.7  (switch, not held)
      trimdac  xmin5      1320   98 1222.3 |  1320   98 1222.3 |     0  463 -462.6  (switch, not held)
      trimdac  xmonh       371   95  276.4 |   420   95  325.6 |   471   95  376.6  (switch, not held)
      trimdac  xmoffh      467  103  364.1 |   421  103  317.6 |   374  104  269.7  (switch, not held)
      trimdac  xminh      1320   98 1222.3 |  1320   98 1222.3 |  1320   98 1222.3  (switch, not held)
      trimdac  xmip0         0  614 -613.9 |  1320  105 1215.4 |  1320  105 1215.4  (switch, not held)
      trimdac  xmip1         0  614 -613.9 |  1320  105 1215.4 |  1320  105 1215.4  (switch, not held)
      trimdac  xmip2         0  614 -613.9 |  1320  105 1215.4 |  1320  105 1215.4  (switch, not held)
      trimdac  xmip3         0  614 -613.9 |  1320  105 1215.4 |  1320  105 1215.4  (switch, not held)
      trimdac  xmip4         0  614 -613.9 |  1320  105 1215.4 |  1320  105 1215.4  (switch, not held)
      trimdac  xmip5         0  614 -613.9 |     0  614 -613.9 |  1320  105 1215.4  (switch, not held)
      trimdac  xmiph         0  614 -613.9 |     0  614 -613.9 |     0  614 -613.9  (switch, not held)
      code  0: output common mode 1.117 V, tail 0.168 V, cascode gate 1.042 V
      code 31: output common mode 1.117 V, tail 0.168 V, cascode gate 1.042 V
      code 63: output common mode 1.117 V, tail 0.168 V, cascode gate 1.042 V
      smallest held margin 66.3 mV (xmtail, code 63), DAC sources 452.4 mV

    corner ff_highres: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      281  135  145.8 |   284  135  148.8 |   287  135  151.8
      preamp   xmin_n      287  135  151.8 |   284  135  148.9 |   281  135  145.7
      preamp   xmcas_p     321  140  181.4 |   380  138  242.4 |   442  137  305.5
      preamp   xmcas_n     441  137  304.4 |   381  138  243.2 |   320  140  180.3
      preamp   xmtail      323  105  218.2 |   323  105  218.2 |   323  105  218.2
      preamp   xmref       277  105  172.7 |   277  105  172.7 |   277  105  172.7
      preamp   xmrep       641  254  386.5 |   641  254  386.5 |   641  254  386.5
      preamp   xmsplit     808  105  703.6 |   808  105  703.6 |   808  105  703.6
      preamp   xmnbias     357  170  186.6 |   357  170  186.6 |   357  170  186.6
      preamp   xmpdiode    512  177  334.9 |   512  177  334.9 |   512  177  334.9
      preamp   xmpout      963  177  786.0 |   963  177  786.0 |   963  177  786.0
      trimdac  xmsrc0      800  170  629.9 |   804  170  634.1 |   800  170  629.8
      trimdac  xmsrc1      770  170  599.2 |   774  170  603.6 |   770  170  599.2
      trimdac  xmsrc2      714  170  543.3 |   719  170  548.1 |   714  170  543.3
      trimdac  xmsrc3      707  170  536.2 |   712  170  541.2 |   707  170  536.1
      trimdac  xmsrc4      713  170  543.0 |   719  170  548.1 |   713  170  542.9
      trimdac  xmsrc5      713  170  543.0 |   718  170  548.0 |   713  170  542.9
      trimdac  xmsrch      831  176  654.8 |   827  176  651.6 |   823  176  647.4
      trimdac  xmon0       251  105  145.5 |   184  123   60.6 |   124  125   -1.1  (switch, not held)
      trimdac  xmoff0      125  125   -0.1 |   183  105   77.9 |   252  105  146.7  (switch, not held)
      trimdac  xmin0      1320  111 1209.0 |     0  602 -602.5 |     0  602 -602.5  (switch, not held)
      trimdac  xmon1       281  105  176.1 |   214  136   78.7 |   154  138   16.7  (switch, not held)
      trimdac  xmoff1      155  138   17.7 |   213  105  108.4 |   282  105  177.3  (switch, not held)
      trimdac  xmin1      1320  111 1209.0 |     0  602 -602.5 |     0  602 -602.5  (switch, not held)
      trimdac  xmon2       337  110  226.9 |   270  160  109.9 |   210  162   47.7  (switch, not held)
      trimdac  xmoff2      211  162   48.8 |   269  110  158.8 |   338  110  228.1  (switch, not held)
      trimdac  xmin2      1320  111 1209.0 |     0  602 -602.5 |     0  602 -602.5  (switch, not held)
      trimdac  xmon3       344  112  232.1 |   277  160  116.3 |   217  163   54.3  (switch, not held)
      trimdac  xmoff3      218  163   55.4 |   276  112  163.8 |   345  112  233.3  (switch, not held)
      trimdac  xmin3      1320  111 1209.0 |     0  602 -602.5 |     0  602 -602.5  (switch, not held)
      trimdac  xmon4       337  112  225.2 |   270  156  113.3 |   211  159   51.5  (switch, not held)
      trimdac  xmoff4      212  159   52.6 |   269  112  156.7 |   339  112  226.4  (switch, not held)
      trimdac  xmin4      1320  111 1209.0 |     0  602 -602.5 |     0  602 -602.5  (switch, not held)
      trimdac  xmon5       337  112  225.2 |   270  112  157.6 |   211  159   51.5  (switch, not held)
      trimdac  xmoff5      212  159   52.6 |   269  156  112.5 |   339  112  226.4  (switch, not held)
      trimdac  xmin5      1320  111 1209.0 |  1320  111 1209.0 |     0  602 -602.5  (switch, not held)
      trimdac  xmonh        94  105  -10.6 |   160  105   55.0 |   229  105  123.8  (switch, not held)
      trimdac  xmoffh      220  115  104.9 |   161  116   44.8 |   101  117  -16.5  (switch, not held)
      trimdac  xminh      1320  111 1209.0 |  1320  111 1209.0 |  1320  111 1209.0  (switch, not held)
      trimdac  xmip0         0  711 -711.4 |  1320  121 1199.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmip1         0  711 -711.4 |  1320  121 1199.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmip2         0  711 -711.4 |  1320  121 1199.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmip3         0  711 -711.4 |  1320  121 1199.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmip4         0  711 -711.4 |  1320  121 1199.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmip5         0  711 -711.4 |     0  711 -711.4 |  1320  121 1199.4  (switch, not held)
      trimdac  xmiph         0  711 -711.4 |     0  711 -711.4 |     0  711 -711.4  (switch, not held)
      code  0: output common mode 0.988 V, tail 0.323 V, cascode gate 1.060 V
      code 31: output common mode 0.988 V, tail 0.323 V, cascode gate 1.060 V
      code 63: output common mode 0.988 V, tail 0.323 V, cascode gate 1.060 V
      smallest held margin 145.7 mV (xmin_n, code 63), DAC sources 536.1 mV

    corner ss_lowres_cold: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      252  124  127.3 |   253  124  128.8 |   255  124  130.2
      preamp   xmin_n      255  124  130.2 |   253  124  128.8 |   252  124  127.3
      preamp   xmcas_p     447  124  322.9 |   479  123  356.2 |   513  123  390.6
      preamp   xmcas_n     513  123  389.9 |   480  123  356.6 |   446  124  322.3
      preamp   xmtail      156  101   54.3 |   156  101   54.3 |   156  101   54.3
      preamp   xmref       373  101  271.1 |   373  101  271.1 |   373  101  271.1
      preamp   xmrep       701  227  474.3 |   701  227  474.3 |   701  227  474.3
      preamp   xmsplit     500  101  398.9 |   500  101  398.9 |   500  101  398.9
      preamp   xmnbias     422  156  266.1 |   422  156  266.1 |   422  156  266.1
      preamp   xmpdiode    580  161  419.1 |   580  161  419.1 |   580  161  419.1
      preamp   xmpout      658  161  497.5 |   658  161  497.5 |   658  161  497.5
      trimdac  xmsrc0      467  156  311.0 |   468  156  312.2 |   467  156  310.9
      trimdac  xmsrc1      441  156  285.5 |   443  156  286.8 |   441  156  285.5
      trimdac  xmsrc2      412  156  256.5 |   414  156  258.1 |   412  156  256.4
      trimdac  xmsrc3      420  156  263.9 |   421  156  265.7 |   420  156  263.8
      trimdac  xmsrc4      433  156  276.9 |   435  156  278.8 |   433  156  276.8
      trimdac  xmsrc5      433  156  276.9 |   435  156  278.8 |   433  156  276.8
      trimdac  xmsrch      485  165  319.8 |   484  165  318.7 |   483  165  317.5
      trimdac  xmon0       456   95  361.5 |   421  106  315.1 |   387  106  280.8  (switch, not held)
      trimdac  xmoff0      388  106  281.5 |   421   95  325.8 |   457   95  362.2  (switch, not held)
      trimdac  xmin0      1080   98  982.3 |     0  366 -366.1 |     0  366 -366.1  (switch, not held)
      trimdac  xmon1       482   95  387.0 |   446  115  331.9 |   413  115  297.6  (switch, not held)
      trimdac  xmoff1      413  115  298.3 |   446   95  351.2 |   482   95  387.7  (switch, not held)
      trimdac  xmin1      1080   98  982.3 |     0  366 -366.1 |     0  366 -366.1  (switch, not held)
      trimdac  xmon2       511   97  413.5 |   475  131  343.8 |   442  132  309.5  (switch, not held)
      trimdac  xmoff2      442  132  310.2 |   475   97  377.4 |   512   97  414.2  (switch, not held)
      trimdac  xmin2      1080   98  982.3 |     0  366 -366.1 |     0  366 -366.1  (switch, not held)
      trimdac  xmon3       503   98  405.2 |   468  131  336.1 |   434  132  302.0  (switch, not held)
      trimdac  xmoff3      435  132  302.6 |   467   98  368.9 |   504   98  405.9  (switch, not held)
      trimdac  xmin3      1080   98  982.3 |     0  366 -366.1 |     0  366 -366.1  (switch, not held)
      trimdac  xmon4       490   98  392.1 |   454  128  326.0 |   421  129  292.0  (switch, not held)
      trimdac  xmoff4      422  129  292.7 |   454   98  355.7 |   491   98  392.8  (switch, not held)
      trimdac  xmin4      1080   98  982.3 |     0  366 -366.1 |     0  366 -366.1  (switch, not held)
      trimdac  xmon5       490   98  392.1 |   454   98  356.2 |   421  129  292.0  (switch, not held)
      trimdac  xmoff5      422  129  292.7 |   454  128  325.6 |   491   98  392.8  (switch, not held)
      trimdac  xmin5      1080   98  982.3 |  1080   98  982.3 |     0  366 -366.1  (switch, not held)
      trimdac  xmonh       369   95  274.6 |   405   95  309.7 |   441   95  346.0  (switch, not held)
      trimdac  xmoffh      438  102  336.1 |   405  102  302.9 |   371  102  268.7  (switch, not held)
      trimdac  xminh      1080   98  982.3 |  1080   98  982.3 |  1080   98  982.3  (switch, not held)
      trimdac  xmip0         0  438 -438.2 |  1080  105  975.4 |  1080  105  975.4  (switch, not held)
      trimdac  xmip1         0  438 -438.2 |  1080  105  975.4 |  1080  105  975.4  (switch, not held)
      trimdac  xmip2         0  438 -438.2 |  1080  105  975.4 |  1080  105  975.4  (switch, not held)
      trimdac  xmip3         0  438 -438.2 |  1080  105  975.4 |  1080  105  975.4  (switch, not held)
      trimdac  xmip4         0  438 -438.2 |  1080  105  975.4 |  1080  105  975.4  (switch, not held)
      trimdac  xmip5         0  438 -438.2 |     0  438 -438.2 |  1080  105  975.4  (switch, not held)
      trimdac  xmiph         0  438 -438.2 |     0  438 -438.2 |     0  438 -438.2  (switch, not held)
      code  0: output common mode 0.889 V, tail 0.156 V, cascode gate 0.917 V
      code 31: output common mode 0.889 V, tail 0.156 V, cascode gate 0.917 V
      code 63: output common mode 0.889 V, tail 0.156 V, cascode gate 0.917 V
      smallest held margin 54.3 mV (xmtail, code 63), DAC sources 256.4 mV

    corner tt_vcm_low: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      296  147  149.8 |   299  147  152.3 |   301  147  154.7
      preamp   xmin_n      301  147  154.7 |   299  147  152.3 |   296  147  149.8
      preamp   xmcas_p     379  150  229.0 |   425  148  276.5 |   473  147  325.6
      preamp   xmcas_n     472  147  324.7 |   425  148  277.1 |   378  150  228.1
      preamp   xmtail      217  120   96.9 |   217  120   96.9 |   217  120   96.9
      preamp   xmref       293  120  172.5 |   293  120  172.5 |   293  120  172.5
      preamp   xmrep       675  272  403.6 |   675  272  403.6 |   675  272  403.6
      preamp   xmsplit     660  120  540.1 |   660  120  540.1 |   660  120  540.1
      preamp   xmnbias     382  190  192.0 |   382  190  192.0 |   382  190  192.0
      preamp   xmpdiode    540  191  348.9 |   540  191  348.9 |   540  191  348.9
      preamp   xmpout      818  191  627.5 |   818  191  627.5 |   818  191  627.5
      trimdac  xmsrc0      656  190  466.0 |   658  190  468.5 |   656  190  465.9
      trimdac  xmsrc1      625  190  435.3 |   628  190  438.0 |   625  190  435.2
      trimdac  xmsrc2      580  190  390.4 |   583  190  393.6 |   580  190  390.3
      trimdac  xmsrc3      581  190  390.9 |   584  190  394.5 |   580  190  390.8
      trimdac  xmsrc4      591  190  401.2 |   595  190  405.1 |   591  190  401.2
      trimdac  xmsrc5      591  190  401.2 |   595  190  405.1 |   591  190  401.2
      trimdac  xmsrch      683  197  486.0 |   681  197  483.7 |   678  197  481.2
      trimdac  xmon0       335  118  216.3 |   283  132  151.6 |   236  132  103.1  (switch, not held)
      trimdac  xmoff0      236  132  104.0 |   283  118  164.2 |   336  118  217.2  (switch, not held)
      trimdac  xmin0      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon1       365  118  247.0 |   314  142  172.3 |   266  143  123.7  (switch, not held)
      trimdac  xmoff1      267  143  124.5 |   313  118  194.8 |   366  118  248.0  (switch, not held)
      trimdac  xmin1      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon2       410  123  287.4 |   358  161  196.9 |   311  163  148.4  (switch, not held)
      trimdac  xmoff2      312  163  149.2 |   358  123  234.7 |   411  123  288.4  (switch, not held)
      trimdac  xmin2      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon3       410  125  285.2 |   357  161  196.2 |   311  163  147.9  (switch, not held)
      trimdac  xmoff3      312  163  148.8 |   357  125  232.1 |   411  125  286.2  (switch, not held)
      trimdac  xmin3      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon4       399  125  274.7 |   347  158  189.2 |   300  159  141.1  (switch, not held)
      trimdac  xmoff4      301  159  142.0 |   346  125  221.3 |   400  125  275.6  (switch, not held)
      trimdac  xmin4      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon5       399  125  274.7 |   347  125  222.0 |   300  159  141.1  (switch, not held)
      trimdac  xmoff5      301  159  142.0 |   346  158  188.6 |   400  125  275.6  (switch, not held)
      trimdac  xmin5      1200  124 1076.4 |  1200  124 1076.4 |     0  489 -488.8  (switch, not held)
      trimdac  xmonh       209  118   90.7 |   260  118  141.7 |   313  118  194.6  (switch, not held)
      trimdac  xmoffh      307  126  181.3 |   261  127  134.3 |   213  127   86.0  (switch, not held)
      trimdac  xminh      1200  124 1076.4 |  1200  124 1076.4 |  1200  124 1076.4  (switch, not held)
      trimdac  xmip0         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip1         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip2         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip3         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip4         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip5         0  601 -601.3 |     0  601 -601.3 |  1200  129 1071.0  (switch, not held)
      trimdac  xmiph         0  601 -601.3 |     0  601 -601.3 |     0  601 -601.3  (switch, not held)
      code  0: output common mode 0.941 V, tail 0.217 V, cascode gate 0.975 V
      code 31: output common mode 0.941 V, tail 0.217 V, cascode gate 0.975 V
      code 63: output common mode 0.941 V, tail 0.217 V, cascode gate 0.975 V
      smallest held margin 96.9 mV (xmtail, code 63), DAC sources 390.3 mV

    corner tt_vcm_high: VDS / VDSAT / VDS - VDSAT in mV at codes 0, 31, 63
      preamp   xmin_p      242  153   89.1 |   245  153   91.7 |   247  153   94.2
      preamp   xmin_n      247  153   94.2 |   245  153   91.7 |   242  153   89.1
      preamp   xmcas_p     322  156  165.6 |   368  155  213.0 |   416  154  262.0
      preamp   xmcas_n     415  154  261.1 |   369  155  213.7 |   321  156  164.8
      preamp   xmtail      294  120  173.3 |   294  120  173.3 |   294  120  173.3
      preamp   xmref       293  120  172.5 |   293  120  172.5 |   293  120  172.5
      preamp   xmrep       653  254  399.4 |   653  254  399.4 |   653  254  399.4
      preamp   xmsplit     660  120  540.1 |   660  120  540.1 |   660  120  540.1
      preamp   xmnbias     382  190  192.0 |   382  190  192.0 |   382  190  192.0
      preamp   xmpdiode    540  191  348.9 |   540  191  348.9 |   540  191  348.9
      preamp   xmpout      818  191  627.5 |   818  191  627.5 |   818  191  627.5
      trimdac  xmsrc0      654  190  464.1 |   656  190  466.8 |   654  190  464.1
      trimdac  xmsrc1      623  190  433.3 |   626  190  436.1 |   623  190  433.2
      trimdac  xmsrc2      578  190  388.0 |   581  190  391.4 |   578  190  387.9
      trimdac  xmsrc3      578  190  388.3 |   582  190  392.0 |   578  190  388.2
      trimdac  xmsrc4      588  190  398.5 |   592  190  402.4 |   588  190  398.4
      trimdac  xmsrc5      588  190  398.5 |   592  190  402.4 |   588  190  398.4
      trimdac  xmsrch      681  197  484.4 |   679  197  482.0 |   676  197  479.4
      trimdac  xmon0       302  118  183.6 |   251  132  118.4 |   203  133   70.2  (switch, not held)
      trimdac  xmoff0      204  133   71.1 |   250  118  131.5 |   303  118  184.5  (switch, not held)
      trimdac  xmin0      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon1       333  118  214.4 |   281  142  139.0 |   234  143   90.6  (switch, not held)
      trimdac  xmoff1      235  143   91.5 |   281  118  162.2 |   334  118  215.4  (switch, not held)
      trimdac  xmin1      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon2       378  123  255.2 |   326  162  163.7 |   279  164  115.3  (switch, not held)
      trimdac  xmoff2      280  164  116.2 |   325  123  202.5 |   379  123  256.2  (switch, not held)
      trimdac  xmin2      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon3       378  125  253.2 |   325  162  163.2 |   279  164  115.1  (switch, not held)
      trimdac  xmoff3      280  164  115.9 |   325  125  200.2 |   379  125  254.2  (switch, not held)
      trimdac  xmin3      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon4       368  125  242.9 |   315  159  156.3 |   269  160  108.4  (switch, not held)
      trimdac  xmoff4      270  160  109.3 |   314  125  189.5 |   369  125  243.8  (switch, not held)
      trimdac  xmin4      1200  124 1076.4 |     0  489 -488.8 |     0  489 -488.8  (switch, not held)
      trimdac  xmon5       368  125  242.9 |   315  125  190.3 |   269  160  108.4  (switch, not held)
      trimdac  xmoff5      270  160  109.3 |   314  159  155.7 |   369  125  243.8  (switch, not held)
      trimdac  xmin5      1200  124 1076.4 |  1200  124 1076.4 |     0  489 -488.8  (switch, not held)
      trimdac  xmonh       176  118   58.0 |   227  118  109.0 |   280  118  161.9  (switch, not held)
      trimdac  xmoffh      274  126  148.0 |   228  127  101.2 |   181  127   53.2  (switch, not held)
      trimdac  xminh      1200  124 1076.4 |  1200  124 1076.4 |  1200  124 1076.4  (switch, not held)
      trimdac  xmip0         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip1         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip2         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip3         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip4         0  601 -601.3 |  1200  129 1071.0 |  1200  129 1071.0  (switch, not held)
      trimdac  xmip5         0  601 -601.3 |     0  601 -601.3 |  1200  129 1071.0  (switch, not held)
      trimdac  xmiph         0  601 -601.3 |     0  601 -601.3 |     0  601 -601.3  (switch, not held)
      code  0: output common mode 0.907 V, tail 0.294 V, cascode gate 1.015 V
      code 31: output common mode 0.907 V, tail 0.294 V, cascode gate 1.015 V
      code 63: output common mode 0.907 V, tail 0.294 V, cascode gate 1.015 V
      smallest held margin 89.1 mV (xmin_n, code 63), DAC sources 387.9 mV

    smallest held margin per corner, and that of the DAC sources
      typ               119.5 mV  xmin_n, code 63   DAC  389.1 mV
      slow_cold          52.4 mV  xmtail, code 63   DAC  253.8 mV
      slow_hot            5.6 mV  xmin_n, code 63   DAC  226.4 mV
      fast_cold         164.4 mV  xmin_n, code 63   DAC  542.1 mV
      slow_hot_lowres    52.6 mV  xmtail, code 63   DAC  233.0 mV
      ff_hot_low         -1.3 mV  xmcas_n, code 63   DAC  314.9 mV
      fs_hot_low         20.4 mV  xmin_n, code 63   DAC  301.8 mV
      sf_hot_low         36.3 mV  xmin_n, code 63   DAC  248.3 mV
      ss_cold_high       66.3 mV  xmtail, code 63   DAC  452.4 mV
      ff_highres        145.7 mV  xmin_n, code 63   DAC  536.1 mV
      ss_lowres_cold     54.3 mV  xmtail, code 63   DAC  256.4 mV
      tt_vcm_low         96.9 mV  xmtail, code 63   DAC  390.3 mV
      tt_vcm_high        89.1 mV  xmin_n, code 63   DAC  387.9 mV
    smallest held margin = -1.3 mV
    make: *** [Makefile:77: headroom] Error 1
