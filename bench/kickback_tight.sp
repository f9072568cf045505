kunslicer kickback, tight reference: gear, reltol 1e-4, trtol 1, +5 mV, 0 and -5 mV for 10 ns each
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/trimcode.inc
.options method=gear reltol=1e-4 trtol=1

vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)

vdiff diff 0 pwl(0 5m 10n 5m 10.03n 0 20n 0 20.03n -5m 30n -5m)
bsrcp srcp 0 v = {vcm} + 0.5 * v(diff)
bsrcn srcn 0 v = {vcm} - 0.5 * v(diff)

.control
save inp inn srcp srcn
tran 2p 30n 0 2p
set wr_singlescale
set wr_vecnames
wrdata kickback.dat v(inp) v(inn) v(srcp) v(srcn)
.endc
.end
