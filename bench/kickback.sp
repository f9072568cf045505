kunslicer kickback at the input pins, 1 GS/s
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/trimcode.inc
.options method=gear reltol=1e-4

vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)

* +5 mV, 0 and -5 mV, 4 ns each; the pins settle within the first nanosecond of a level
vdiff diff 0 pwl(0 5m 4n 5m 4.03n 0 8n 0 8.03n -5m 12n -5m)
bsrcp srcp 0 v = {vcm} + 0.5 * v(diff)
bsrcn srcn 0 v = {vcm} - 0.5 * v(diff)

.control
save inp inn srcp srcn
tran 2p 12n
set wr_singlescale
set wr_vecnames
wrdata kickback.dat v(inp) v(inn) v(srcp) v(srcn)
.endc
.end
