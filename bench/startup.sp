kunslicer DAC bias start-up after ibias steps on
.options method=gear reltol=1e-4

* The blocks are wired as in the top netlist, except that the DAC returns its current through
* its own ground source, so that its full-scale current can be read.
vdd vdd 0 {vdd}
vdacground vss_dac 0 0

* ibias off for the operating point, on from 10 ns with a 1 ns edge
iibias vdd ibias pulse(0 50u 10n 1n 1n 10u 20u)

* squelched inputs behind the source resistors
vsrc src 0 {vcm}
rsrcp src inp 1k
rsrcn src inn 1k

* code 63 with search high: every unit into outp, the half unit into outn
xpreamp inp inn outp outn ibias nbias vdd 0 kunslicer_preamp
xtrim outp outn nbias vdd vdd vdd vdd vdd vdd vdd vdd vss_dac kunslicer_trimdac

* latch in precharge as the preamplifier's load
vclk clk_src 0 0
xclkbuf clk clk_src vdd 0 sg13g2_buf_4
xlatch outp outn clk latp_n latn_n vdd 0 kunslicer_latch

* wire loads of the top netlist
xcwinp inp 0 cparasitic c=3f
xcwinn inn 0 cparasitic c=3f
xcwoutp outp 0 cparasitic c=5f
xcwoutn outn 0 cparasitic c=5f
xcwlatp latp_n 0 cparasitic c=2f
xcwlatn latn_n 0 cparasitic c=2f
xcwclk clk 0 cparasitic c=6f
xcwnbias nbias 0 cparasitic c=8f

.control
save nbias ibias i(vdacground)
tran 0.1n 2u 0 1n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(nbias) i(vdacground)
.endc
.end
