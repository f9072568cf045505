kunslicer model bench: trip point at code 31 by bisection
.include model_setup.inc
.options method=gear reltol=1e-4

* code 31, search low
etrim0 trim0 0 vdd 0 1
etrim1 trim1 0 vdd 0 1
etrim2 trim2 0 vdd 0 1
etrim3 trim3 0 vdd 0 1
etrim4 trim4 0 vdd 0 1
etrim5 trim5 0 vdd 0 0
vsearch search 0 0

vinput input 0 dc 0
bsrcp srcp 0 v = {vcm} + 0.5 * v(input)
bsrcn srcn 0 v = {vcm} - 0.5 * v(input)

* one decision: clock rises at 0.2 ns, the latch outputs are read at 0.75 ns
vclk clk_src 0 pulse(0 {vdd} 0.2n 30p 30p 0.6n 2n)

* q = 0 for the operating point, as after a 0 decision (the SR latch is bistable with the clock low)
.ic v(q)=0 v(qb)={vdd}

.control
save xdut.latp_n xdut.latn_n

* no mismatch here, so the trip point lies near zero: +-10 mV in 9 halvings, 39 uV
set low = -0.01
set high = 0.01
let done_halvings = 0
while done_halvings < 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vinput dc = $middle
  tran 5p 0.8n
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
if $low = -0.01 | $high = 0.01
  echo "trip: the trip point lies outside +-10 mV"
  quit 1
end
let trip = ($low + $high) / 2 * 1e3
echo "trip31_mv = $&trip"
.endc
.end
