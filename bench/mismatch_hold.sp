kunslicer: does one mismatch draw hold across reset and alterparam? preamp output offset, three times
* Not a row: the record behind the second design review's first case. Inputs shorted at vcm,
* code 31. If ngspice drew the mismatch again on reset, the three offsets of a sample would differ.
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/trimcode.inc
.param spare=1
vclk clk_src 0 0
bsrcp srcp 0 v = {vcm}
bsrcn srcn 0 v = {vcm}
.control
op
let first_mv = 1e3 * (v(xdut.outp) - v(xdut.outn))
echo "first_mv = $&first_mv"
reset
op
let after_reset_mv = 1e3 * (v(xdut.outp) - v(xdut.outn))
echo "after_reset_mv = $&after_reset_mv"
alterparam spare = 2
reset
op
let after_alterparam_mv = 1e3 * (v(xdut.outp) - v(xdut.outn))
echo "after_alterparam_mv = $&after_alterparam_mv"
.endc
.end
