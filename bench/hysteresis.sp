kunslicer hysteresis: trip point one cycle after a 0 and after a 1, 1 GS/s
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/trimcode.inc
.options method=gear reltol=1e-4

vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)

* Three cycles at the test level plus or minus 5 mV set the last decision, then the
* test cycle samples the level alone. Centring the preset on the test level keeps it
* decisive whatever the offset of the sample.
vlevel level 0 dc 0
vpreset preset 0 dc 0
vwindow window 0 pwl(0 1 2.9n 1 2.93n 0)
bsrcp srcp 0 v = {vcm} + 0.5 * (v(level) + v(preset) * v(window))
bsrcn srcn 0 v = {vcm} - 0.5 * (v(level) + v(preset) * v(window))

.control
save q vdd
let trips = vector(2)
let presets = vector(2)
let presets[0] = -5m
let presets[1] = 5m

* q is read just before the edge after the test edge (3.5 ns)
let side = 0
while side < 2
  let low = -20m
  let high = 20m
  alter vpreset dc = presets[side]
  let step = 0
  while step < 12
    let middle = (low + high) / 2
    alter vlevel dc = middle
    tran 2p 4.45n
    let q_end = q[length(q) - 1]
    let supply = v(vdd)[length(q) - 1]
    if q_end > supply / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trips[side] = (low + high) / 2
  let side = side + 1
end

let after_zero = trips[0] * 1e3
let after_one = trips[1] * 1e3
let hysteresis = after_zero - after_one
echo "trip_after_zero_mv = $&after_zero"
echo "trip_after_one_mv = $&after_one"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
