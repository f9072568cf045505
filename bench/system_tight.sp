kunslicer system, tight reference: the system bench at gear, reltol 1e-4, trtol 1 and a 20 ps largest step
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/stim/system.inc
.options method=gear reltol=1e-4

.include bench/system_logic.inc

.control
save decision done q clk trim0 trim1 trim2 trim3 trim4 trim5

* ngspice's XSPICE override gives trtol 1 by default; it is set here so that the reference never
* follows a changed default
set xtrtol=1
tran 20p 445n 0 20p

set wr_singlescale
set wr_vecnames
wrdata system.dat v(decision) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
