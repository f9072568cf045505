kunslicer model bench: input noise estimate from .noise of the preamplifier
.include model_setup.inc
.options sparse

* code 31, search low
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim5 trim5 0 0
vsearch search 0 0

* differential source behind the harness's 1 kohm resistors
vcm cm 0 {vcm}
vdiff diff 0 dc 0 ac 1
ep srcp cm diff 0 0.5
en cm srcn diff 0 0.5

* clock low: the latch precharged, its input pair as the load
vclk clk_src 0 0

.control
noise v(xdut.outp, xdut.outn) vdiff dec 20 1k 100g
setplot noise1
let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
setplot noise2
let input_mv_rms = onoise_total / noise1.gain * 1e3
echo "noise_mv_rms = $&input_mv_rms"
.endc
.end
