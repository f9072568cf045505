kunslicer trim bench at tight step control, the reference for bench/trim.sp
.include netlist/kunslicer.spice
.include bench/harness.inc

* The search of the trim bench of 3c35dd6, its windows, halvings and figures, at a step control
* that no faster bench should beat: trtol 1 in place of ngspice's 7 and a largest step of 5 ps.
* make trim-reference compares the two benches.
.options method=gear reltol=1e-4 trtol=1

* trim bits as vdd times 0 or 1, set for each code by alter on the gains below; search low.
* Linear sources: bits made by floor() of a code voltage left some operating points unsolved.
etrim0 trim0 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim2 trim2 0 vdd 0 0
etrim3 trim3 0 vdd 0 0
etrim4 trim4 0 vdd 0 0
etrim5 trim5 0 vdd 0 0
vsearch search 0 0

* differential input in volts
vinput input 0 dc 0
bsrcp srcp 0 v = {vcm} + 0.5 * v(input)
bsrcn srcn 0 v = {vcm} - 0.5 * v(input)

* one decision: clock rises at 0.2 ns, the latch outputs are read at 0.75 ns
vclk clk_src 0 pulse(0 {vdd} 0.2n 30p 30p 0.6n 2n)

* With the clock low the SR latch is bistable, and the operating point may find it balanced
* half-way (q = qb = 0.47 V at typ), a state that it never holds in use. Hold q = 0 for the
* operating point, as after a 0 decision, and release it for the transient.
.ic v(q)=0 v(qb)={vdd}

.control
save xdut.latp_n xdut.latn_n

* trip point of each code by bisection, code 31 first: over +-40 mV in 11 halvings; code 32
* over +-10 mV around it in 9 halvings, as it lies within a few steps; codes 0 and 63 from 12 to
* 45 mV below and above it in 10 halvings, which holds every reach seen so far (22 to 33 mV).
* All end at 32 to 39 uV, under a tenth of the smallest step of any run so far.
* A trip point that ends at the edge of its window was not inside it: the bench then prints no
* figure, and the row fails as not measured.
set pass = 0
set window_ok = 1
foreach code 31 32 0 63
  let rest = $code
  foreach bit_index 0 1 2 3 4 5
    let bit = rest - 2 * floor(rest / 2)
    alter etrim$bit_index gain = $&bit
    let rest = floor(rest / 2)
  end
  if $pass = 0
    set low = -0.04
    set high = 0.04
    let halvings = 11
  end
  if $pass = 1
    let edge = $trip_1 / 1e3 - 0.01
    set low = "$&edge"
    let edge = $trip_1 / 1e3 + 0.01
    set high = "$&edge"
    let halvings = 9
  end
  if $pass = 2
    let edge = $trip_1 / 1e3 - 0.045
    set low = "$&edge"
    let edge = $trip_1 / 1e3 - 0.012
    set high = "$&edge"
    let halvings = 10
  end
  if $pass = 3
    let edge = $trip_1 / 1e3 + 0.012
    set low = "$&edge"
    let edge = $trip_1 / 1e3 + 0.045
    set high = "$&edge"
    let halvings = 10
  end
  set window_low = "$low"
  set window_high = "$high"
  let done_halvings = 0
  while done_halvings < halvings
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vinput dc = $middle
    tran 5p 0.8n 0 5p
    meas tran low_side find v(xdut.latp_n) at=0.75n
    meas tran high_side find v(xdut.latn_n) at=0.75n
    if high_side > low_side
      set high = "$middle"
    else
      set low = "$middle"
    end
    destroy all
    let done_halvings = done_halvings + 1
  end
  if $low = $window_low | $high = $window_high
    set window_ok = 0
  end
  if $pass = 0
    set bracket_low = "$low"
    set bracket_high = "$high"
  end
  let trip = ($low + $high) / 2 * 1e3
  let pass = $pass + 1
  set pass = "$&pass"
  set trip_$pass = "$&trip"
end

* The sample must keep its mismatch across the runs: code 31 again at both ends of its final
* bracket must decide as it did the first time (low below, high above the trip point).
foreach bit_index 0 1 2 3 4
  alter etrim$bit_index gain = 1
end
alter etrim5 gain = 0
set repeat_changes = 0
foreach side 0 1
  if $side = 0
    alter vinput dc = $bracket_low
  else
    alter vinput dc = $bracket_high
  end
  tran 5p 0.8n 0 5p
  meas tran low_side find v(xdut.latp_n) at=0.75n
  meas tran high_side find v(xdut.latn_n) at=0.75n
  let above = high_side gt low_side
  if $side = 0
    let changes = $repeat_changes + above
  else
    let changes = $repeat_changes + 1 - above
  end
  set repeat_changes = "$&changes"
  destroy all
end

let trip31 = $trip_1
let trip32 = $trip_2
let trip0 = $trip_3
let trip63 = $trip_4
let offset_mv = (trip31 + trip32) / 2
let reach = vector(2)
let reach[0] = trip63 - offset_mv
let reach[1] = offset_mv - trip0
let range_mv = vecmin(reach)
let offset_share = offset_mv / range_mv
let step_mv = (trip63 - trip0) / 63
let carry_step_mv = trip32 - trip31
if $window_ok = 1
  echo "trip0_mv = $&trip0"
  echo "trip31_mv = $&trip31"
  echo "trip32_mv = $&trip32"
  echo "trip63_mv = $&trip63"
  echo "offset_mv = $&offset_mv"
  echo "range_mv = $&range_mv"
  echo "offset_share = $&offset_share"
  echo "step_mv = $&step_mv"
  echo "carry_step_mv = $&carry_step_mv"
  echo "repeat_changes = $repeat_changes"
else
  echo "trim: a trip point ended at the edge of its window, so no figure is printed"
end
.endc
.end
