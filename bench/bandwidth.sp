kunslicer preamplifier small-signal gain and bandwidth into the latch and DAC, code 31
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/trimcode.inc
.options method=gear reltol=1e-4

* differential drive behind the harness's source resistors, clock low
vsrcp srcp 0 dc {vcm} ac 0.5
vsrcn srcn 0 dc {vcm} ac 0.5 180
vclk clk_src 0 0

* The SR latch is bistable with the clock low; hold q low so that the operating point does not
* settle half-way. It has no bearing on the preamplifier.
.nodeset v(q)=0 v(qb)={vdd}

.control
op
ac dec 50 1meg 100g
let response_db = db(v(xdut.outp) - v(xdut.outn))
let gain = mag(v(xdut.outp) - v(xdut.outn))[0]
let corner_db = response_db[0] - 3.0103

* A failed measure would leave the old value behind, so start from a negative one.
let bandwidth = -1e9
meas ac bandwidth when response_db = corner_db fall = 1
if bandwidth < 0
  echo "bandwidth: no -3 dB crossing below 100 GHz"
end
let bandwidth_ghz = bandwidth / 1e9
echo "gain = $&gain"
echo "bandwidth_ghz = $&bandwidth_ghz"
.endc
.end
