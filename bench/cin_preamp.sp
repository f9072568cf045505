kunslicer input capacitance at 1 GHz, preamplifier drawn, the other blocks schematic
.include netlist/kunslicer_preamp.spice
.include netlist/kunslicer_trimdac.spice
.include netlist/kunslicer_latch.spice
.include netlist/kunslicer_sr.spice
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/trimcode.inc

* drive the pins directly: the harness's source resistors carry no signal here
vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
vinp inp_drive 0 dc {vcm} ac 0.5
vinn inn_drive 0 dc {vcm} ac 0.5 180
vprobep inp_drive inp 0
vproben inn_drive inn 0

vclk clk_src 0 0

* decided state for the clock-high run
.nodeset v(xdut.latp_n)=0 v(xdut.latn_n)={vdd}

.control
op
let supply = v(vdd)
set supply = "$&supply"

* clock low: latch precharged
ac lin 1 1g 1g
let cp = imag(i(vprobep)) / (2 * pi * 1e9 * 0.5) * 1e15
let cn = imag(-i(vproben)) / (2 * pi * 1e9 * 0.5) * 1e15
set cp_low = "$&cp"
set cn_low = "$&cn"

* clock high: latch decided
alter vclk dc = $supply
ac lin 1 1g 1g
let cp = imag(i(vprobep)) / (2 * pi * 1e9 * 0.5) * 1e15
let cn = imag(-i(vproben)) / (2 * pi * 1e9 * 0.5) * 1e15
set cp_high = "$&cp"
set cn_high = "$&cn"

let sides = vector(4)
let sides[0] = $cp_low
let sides[1] = $cn_low
let sides[2] = $cp_high
let sides[3] = $cn_high
let cin_ff = vecmax(sides)
echo "cin_p_clk_low_ff = $cp_low"
echo "cin_n_clk_low_ff = $cn_low"
echo "cin_p_clk_high_ff = $cp_high"
echo "cin_n_clk_high_ff = $cn_high"
echo "cin_ff = $&cin_ff"
.endc
.end
