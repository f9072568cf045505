kunslicer system: calibration through the logic, residual trip point, PRBS-7 at 1 GS/s
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/stim/system.inc
.options method=trap reltol=2.5e-4
* Trapezoidal integration, because the latch regenerates from a few hundred microvolts. With the
* steps set in .control it kept every trip point within 60 uV of gear at reltol 1e-4 and trtol 1
* (typ samples 1 and 2, slow_cold sample 2, on a staircase of 10 uV steps), where gear at reltol
* 5e-4 and trtol 7, about as fast, moved them by up to 0.19 mV.

.include bench/system_logic.inc

.control
save decision done q clk trim0 trim1 trim2 trim3 trim4 trim5

* With any A device in the circuit ngspice overrides trtol for the whole run: 1 by default, or
* the whole number in xtrtol, read again at each resume. Calibration takes 2, since a looser step
* flipped the last trim bit of fast_cold sample 1. The staircases take 3, and the PRBS-7 takes
* 28 from its first lead bit on, as its 5 mV lies fifty staircase steps clear of any trip point.
* Each stop prints "Too many iterations without convergence" and the run goes on at resume.
* The stop times follow bench/stim/system.json (tests/test_stimulus.py).
set xtrtol=2
stop when time > 237n
tran 20p 445n 0 1n
delete all
set xtrtol=3
stop when time > 309.3n
resume
delete all
set xtrtol=28
resume

set wr_singlescale
set wr_vecnames
wrdata system.dat v(decision) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
