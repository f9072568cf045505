Model records
=============

Records too long for CI run on the real-number model (model/kunslicer_model.sv) at each
corner's committed parameter set in model/params/. The parameter sets were made by
``make model-params`` on commit 66e915f: the model bench simulated the preamplifier and the latch
extracted from their layouts and the SR latch and the DAC from their netlists, at the five
corners without mismatch. The records below come from ``make model-records`` on commit e0c61fd,
which writes build/records/CORNER.transfer.csv and build/records/CORNER.calibration.csv, and
``make plots`` draws them (doc/trim_transfer.png, doc/residual_offset.png).

Trim transfer
-------------

The trip point of every code with search low, from the model's own trip-point equation with the
fitted bit weights. The DAC's bit weights are DC measurements around code 31, so the transfer is
exactly linear in each bit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Code 63 (mV)
     - Mean step (mV)
     - Largest step over the mean
   * - typ
     - -31.53
     - 32.75
     - 1.020
     - 1.23
   * - slow_cold
     - -25.47
     - 26.22
     - 0.821
     - 1.25
   * - slow_hot
     - -29.75
     - 30.92
     - 0.963
     - 1.18
   * - fast_cold
     - -31.88
     - 33.06
     - 1.031
     - 1.26
   * - slow_hot_lowres
     - -31.94
     - 33.87
     - 1.045
     - 1.22

No step is negative, so the search is monotonic at every corner. The largest step is the
31 to 32 carry, about a quarter step wider than the mean. These weights carry no
mismatch, so the carry of a real sample differs; the trim bench measures that on transistors.

Calibration over seeded offsets
-------------------------------

1000 offsets a corner, drawn from a Gaussian of 4.3 mV sigma (the largest untrimmed offset sigma
of the trim bench so far, 4.27 mV at slow_hot_lowres in the CI run of 584fdd3), each calibrated
by kunslicer_cal around the model with the corner's noise estimate switched on, model seed 1 and
draw seed 7. The residual is the trip point of the final code with search low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise (mV rms)
     - Residual, range (mV)
     - Residual sigma (mV)
     - Seeds beyond +-1 mV
     - Seeds beyond +-1.5 mV
   * - typ
     - 0.50
     - -1.31 to 1.22
     - 0.41
     - 10
     - 0
   * - slow_cold
     - 0.44
     - -0.92 to 1.19
     - 0.34
     - 4
     - 0
   * - slow_hot
     - 0.53
     - -1.28 to 1.46
     - 0.41
     - 15
     - 0
   * - fast_cold
     - 0.46
     - -1.35 to 1.16
     - 0.40
     - 5
     - 0
   * - slow_hot_lowres
     - 0.62
     - -1.33 to 1.27
     - 0.44
     - 22
     - 0

Every offset lay inside the trim range, and none was left beyond the specification's 1.5 mV.
Without noise the search leaves at most half a step plus the carry's excess. The noise estimate
moves a vote now and then, and a bit decided within a sigma or so of zero can then end one code
off, which is where the tails beyond 1 mV come from. At slow_hot the worst seed keeps 0.04 mV of
margin, so the noise estimate takes most of the residual offset's room at the hot corners. The
transistor runs of the system bench have no noise and do not show this.

A failed record would stay here with its figures. The first run of the calibration record
started every seed's reset at a level the logic had already seen, so its first seed ran from
unknown registers and printed an unknown code; the bench now pulses reset low on each seed.
