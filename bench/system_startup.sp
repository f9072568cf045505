kunslicer system after a bias start-up: ibias steps on, rst_n follows 400 ns later, then as the system bench
.include netlist/kunslicer.spice
.include bench/slicer.inc
.include bench/stim/system_startup.inc
.options method=trap reltol=2.5e-4

* The operating point has no bias. ibias rises from 9 ns in 1 ns, and rst_n is released the
* datasheet's minimum time after the start of that edge (bench/stim/system_startup.json).
gibias vdd ibias ibias_unit 0 50u

.include bench/system_logic.inc

.control
save decision done q clk trim0 trim1 trim2 trim3 trim4 trim5 xdut.nbias

* the system bench's step control, every time 400 ns later
set xtrtol=10
stop when time > 437.5n
tran 20p 845n 0 1n
delete all
set xtrtol=2
stop when time > 618.5n
resume
delete all
set xtrtol=1
stop when time > 709.3n
resume
delete all
set xtrtol=10
resume

meas tran nbias_at_release find v(xdut.nbias) at=409n
meas tran nbias_final find v(xdut.nbias) at=840n
let nbias_error_pct = 100 * (nbias_at_release - nbias_final) / nbias_final
echo "nbias_error_pct = $&nbias_error_pct"

set wr_singlescale
set wr_vecnames
wrdata system.dat v(decision) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
