kunslicer delay, 2 GS/s, +-5 mV alternating
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/trimcode.inc
.options method=gear reltol=1e-4

vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p 0.22n 0.5n)

* input flips every cycle, half a cycle before the next sampling edge
vdiff diff 0 pulse(-5m 5m 0.7n 30p 30p 0.47n 1n)
bsrcp srcp 0 v = {vcm} + 0.5 * v(diff)
bsrcn srcn 0 v = {vcm} - 0.5 * v(diff)

.control
save clk q
tran 1p 7n
set wr_singlescale
set wr_vecnames
wrdata delay.dat v(clk) v(q)
.endc
.end
