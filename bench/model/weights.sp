kunslicer model bench: DC trip points of the preamplifier and DAC, code by code
.include model_setup.inc
.options method=gear reltol=1e-4

etrim0 trim0 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim2 trim2 0 vdd 0 0
etrim3 trim3 0 vdd 0 0
etrim4 trim4 0 vdd 0 0
etrim5 trim5 0 vdd 0 0
esearch search 0 vdd 0 0

vinput input 0 dc 0
bsrcp srcp 0 v = {vcm} + 0.5 * v(input)
bsrcn srcn 0 v = {vcm} - 0.5 * v(input)

* clock low: the latch precharged, its input pair as the load
vclk clk_src 0 0

.control
save xdut.outp xdut.outn

* code 31 and each bit taken out of it, then 63, then 31 with search high.
* The trip point is where the preamplifier outputs balance.
set pass = 0
foreach code 31 30 29 27 23 15 63 31
  let pass = $pass + 1
  set pass = "$&pass"
  let rest = $code
  foreach bit_index 0 1 2 3 4 5
    let bit = rest - 2 * floor(rest / 2)
    alter etrim$bit_index gain = $&bit
    let rest = floor(rest / 2)
  end
  if $pass = 8
    alter esearch gain = 1
  end
  dc vinput -0.06 0.06 0.0005
  let balance = v(xdut.outp) - v(xdut.outn)
  meas dc trip when balance = 0
  let trip_mv = trip * 1e3
  echo "dc_trip_$pass = $&trip_mv"
  destroy all
end
.endc
.end
