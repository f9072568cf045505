kunslicer system: calibration through the logic, residual trip point, PRBS-7 at 1 GS/s
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/stim/system.inc
.options method=trap reltol=2.5e-4
* Trapezoidal integration, because the latch regenerates from a few hundred microvolts: gear at
* reltol 5e-4 and trtol 7, about as fast, moved trip points by up to 0.19 mV against gear at
* reltol 1e-4 and trtol 1.

.include bench/system_logic.inc

.control
save decision done q clk trim0 trim1 trim2 trim3 trim4 trim5

* With any A device in the circuit ngspice overrides trtol for the whole run: 1 by default, or
* the whole number in xtrtol, read again at each resume. The phases take:
*   10 to 37.5 ns, reset and the logic's wait.
*   2 to 218.5 ns, the comparisons that the logic counts. 3 flipped the last trim bit of
*   fast_cold sample 1.
*   1 to 309.3 ns, the end of calibration, the settle edges and both staircases. 10 before the
*   staircases and 3 in them moved a trip point at slow_hot_lowres by 0.3 mV against the tight
*   deck (bench/system_tight.sp, make system-reference) on the draw of --seed 1.
*   10 in the PRBS-7, whose 5 mV lies fifty staircase steps clear of any trip point. 28 there
*   stopped 2 of 30 runs of a latch variant with "Timestep too small".
* Each stop prints "Too many iterations without convergence", and the run goes on at resume.
* tests/test_stimulus.py holds the stop times to bench/stim/system.json and to the logic's timing.
set xtrtol=10
stop when time > 37.5n
tran 20p 445n 0 1n
delete all
set xtrtol=2
stop when time > 218.5n
resume
delete all
set xtrtol=1
stop when time > 309.3n
resume
delete all
set xtrtol=10
resume

set wr_singlescale
set wr_vecnames
wrdata system.dat v(decision) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
