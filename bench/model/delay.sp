kunslicer model bench: clock to q at 2, 5, 10, 20 and 50 mV overdrive, 1 GS/s
.include model_setup.inc
.include trip.inc
.options method=gear reltol=1e-4
.param overdrive = 5m

* code 31, search low
etrim0 trim0 0 vdd 0 1
etrim1 trim1 0 vdd 0 1
etrim2 trim2 0 vdd 0 1
etrim3 trim3 0 vdd 0 1
etrim4 trim4 0 vdd 0 1
etrim5 trim5 0 vdd 0 0
vsearch search 0 0

vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)

* input flips every cycle around the code-31 trip point, half a cycle before the next edge
vdiff diff 0 pulse({trip - overdrive} {trip + overdrive} 0.9n 30p 30p 0.97n 2n)
bsrcp srcp 0 v = {vcm} + 0.5 * v(diff)
bsrcn srcn 0 v = {vcm} - 0.5 * v(diff)

.control
* the first edge finds the SR latch half-way from the operating point, so it is not measured
save clk q xdut.xsr.s xdut.xsr.r
set wr_singlescale
set wr_vecnames
set index = 0
foreach level 2m 5m 10m 20m 50m
  let index = $index + 1
  set index = "$&index"
  alterparam overdrive = $level
  reset
  tran 2p 4.7n
  wrdata delay_$index v(clk) v(q) v(xdut.xsr.s) v(xdut.xsr.r)
  destroy all
end
.endc
.end
