kunslicer input pair operating point and Miller factor at 1 GHz
.include netlist/kunslicer.spice
.include bench/harness.inc
.include bench/trimcode.inc

* the drive of the cin bench, clock low
vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
vinp inp_drive 0 dc {vcm} ac 0.5
vinn inn_drive 0 dc {vcm} ac 0.5 180
vprobep inp_drive inp 0
vproben inn_drive inn 0
vclk clk_src 0 0

* Probes the pair's own drain. In the plain pair that net is outn, and the script
* that runs this deck on it renames the probe.
.control
op
let current_ua = @n.xdut.xpreamp.xmin_p.nsg13_lv_nmos[ids] * 1e6
let gm_ms = @n.xdut.xpreamp.xmin_p.nsg13_lv_nmos[gm] * 1e3
let cgs_ff = (@n.xdut.xpreamp.xmin_p.nsg13_lv_nmos[cgsol] + @n.xdut.xpreamp.xmin_p.nsg13_lv_nmos[cgs]) * 1e15
let cgd_ff = (@n.xdut.xpreamp.xmin_p.nsg13_lv_nmos[cgdol] + @n.xdut.xpreamp.xmin_p.nsg13_lv_nmos[cgd]) * 1e15
echo "current_ua = $&current_ua"
echo "gm_ms = $&gm_ms"
echo "cgs_ff = $&cgs_ff"
echo "cgd_ff = $&cgd_ff"
set cgd_ff = "$&cgd_ff"

ac lin 1 1g 1g
let cgd_ff = $cgd_ff
let miller_factor = real(1 - v(xdut.xpreamp.drain_n) / v(inp))
let miller_ff = cgd_ff * miller_factor
echo "miller_factor = $&miller_factor"
echo "miller_ff = $&miller_ff"
.endc
.end
