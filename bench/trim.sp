kunslicer trim reach, step and untrimmed offset by bisection of the trip point
.include netlist/kunslicer.spice
.include bench/harness.inc

* Nearly every operating point here (all but 0 to 3 of the 42 of a run) failed its first 100
* Newton iterations and was then found by gmin stepping, so noopiter starts with the stepping.
* The step control is ngspice's default for tran 5p, trtol 7 and a largest step of 5 ps. A 20 ps
* step moved code 63's trip point at slow_hot by 27 uV against the tight deck.
.options method=gear reltol=1e-4 noopiter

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

* one decision: clock rises at 20 ps, the latch outputs are read 0.55 ns later, at 0.57 ns
* Nothing moves before the edge, so it comes at 20 ps in place of 0.2 ns. At two corners, with
* the tight deck's step control, the trip points of codes 31 and 63 were the same to 0.01 uV with
* the edge at 0.2 ns, 50 ps and 20 ps; with the edge at 0 they moved by up to 5.6 uV.
* Each transient runs 10 ps past the read, since meas finds no value at its last point.
vclk clk_src 0 pulse(0 {vdd} 20p 30p 30p 0.6n 2n)

* With the clock low the SR latch is bistable, and the operating point may find it balanced
* half-way (q = qb = 0.47 V at typ), a state that it never holds in use. Hold q = 0 for the
* operating point, as after a 0 decision, and release it for the transient.
.ic v(q)=0 v(qb)={vdd}

.control
save xdut.latp_n xdut.latn_n

* trip point of each code by bisection over the cells of the tight deck (bench/trim_tight.sp)
* code 31: 2048 cells of 39 uV over +-40 mV, probed at 0 and then at 5 mV on the side found
* code 32: 64 cells of 39 uV, from 0.625 mV below to 1.875 mV above code 31
* code 0: 1024 cells of 32 uV, from 45 to 12 mV below code 31
* code 63: 64 cells of 32 uV, centred on code 31 + code 32 - code 0
* Code 31 takes 9 transients within 5 mV of zero and 11 or 12 beyond. Carry steps of 0.53 to
* 0.88 mV and reaches of 22 to 33 mV have been seen. Codes 0 and 63 lie almost symmetric about
* the untrimmed offset: code 63 ended within 0.14 mV of that prediction in every run of the tight
* deck. Code 63's cells are those of the tight deck's window from 12 to 45 mV above code 31, so
* both decks end in the same cell of every code wherever their decisions agree.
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
    let origin = -0.04
    let cell = 0.08 / 2048
    let low_index = 0
    let high_index = 2048
  end
  if $pass = 1
    let origin = $trip_1 / 1e3 - 0.01
    let cell = 0.02 / 512
    let low_index = 240
    let high_index = 304
  end
  if $pass = 2
    let origin = $trip_1 / 1e3 - 0.045
    let cell = 0.033 / 1024
    let low_index = 0
    let high_index = 1024
  end
  if $pass = 3
    let origin = $trip_1 / 1e3 + 0.012
    let cell = 0.033 / 1024
    let predicted = ($trip_1 + $trip_2 - $trip_3) / 1e3
    let low_index = floor((predicted - origin) / cell + 0.5) - 32
    let high_index = low_index + 64
  end
  let window_low = low_index
  let window_high = high_index
  while high_index - low_index > 1
    let middle_index = floor((low_index + high_index) / 2)
    if $pass = 0
      if low_index eq 1024 and high_index eq 2048
        let middle_index = 1152
      end
      if low_index eq 0 and high_index eq 1024
        let middle_index = 896
      end
    end
    let middle = origin + middle_index * cell
    alter vinput dc = $&middle
    tran 5p 0.58n 0 5p
    meas tran low_side find v(xdut.latp_n) at=0.57n
    meas tran high_side find v(xdut.latn_n) at=0.57n
    if high_side > low_side
      set input_above = 1
    else
      set input_above = 0
    end
    destroy all
    if $input_above = 1
      let high_index = middle_index
    else
      let low_index = middle_index
    end
  end
  if low_index eq window_low or high_index eq window_high
    set window_ok = 0
  end
  if $pass = 0
    let edge = origin + low_index * cell
    set bracket_low = "$&edge"
    let edge = origin + high_index * cell
    set bracket_high = "$&edge"
  end
  let trip = (origin + (low_index + high_index) / 2 * cell) * 1e3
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
  tran 5p 0.58n 0 5p
  meas tran low_side find v(xdut.latp_n) at=0.57n
  meas tran high_side find v(xdut.latn_n) at=0.57n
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
