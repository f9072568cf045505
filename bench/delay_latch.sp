kunslicer delay, 1 GS/s, +-5 mV alternating, latch drawn, the other blocks schematic
.include netlist/kunslicer_preamp.spice
.include netlist/kunslicer_trimdac.spice
.include netlist/kunslicer_latch.spice
.include netlist/kunslicer_sr.spice
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/trimcode.inc
.options method=gear reltol=1e-4

vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)

* input flips every cycle, half a cycle before the next sampling edge
vdiff diff 0 pulse(-5m 5m 0.9n 30p 30p 0.97n 2n)
bsrcp srcp 0 v = {vcm} + 0.5 * v(diff)
bsrcn srcn 0 v = {vcm} - 0.5 * v(diff)

.control
save clk q vdd vdd#branch vclkbuf#branch
tran 2p 13n
meas tran supply_amps avg vdd#branch from=4.5n to=12.5n
meas tran clock_amps avg vclkbuf#branch from=4.5n to=12.5n
meas tran supply_volts avg v(vdd) from=4.5n to=12.5n
let power_mw = -1e3 * supply_volts * (supply_amps + clock_amps)
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata delay.dat v(clk) v(q)
.endc
.end
