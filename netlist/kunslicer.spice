* kunslicer: offset-calibrated data slicer, top level
.subckt kunslicer inp inn clk q qb ibias trim0 trim1 trim2 trim3 trim4 trim5 search vdd vss

xpreamp inp inn outp outn ibias nbias vdd vss kunslicer_preamp
xtrim outp outn nbias trim0 trim1 trim2 trim3 trim4 trim5 search vdd vss kunslicer_trimdac
xlatch outp outn clk latp_n latn_n vdd vss kunslicer_latch
xsr latp_n latn_n q qb vdd vss kunslicer_sr

* wire loads, estimated from the planned floorplan
* pins to the input pair: 20 um of Metal2 each
xcwinp inp vss cparasitic c=3f
xcwinn inn vss cparasitic c=3f
* preamp outputs: DAC, latch gates and 30 um of Metal2
xcwoutp outp vss cparasitic c=5f
xcwoutn outn vss cparasitic c=5f
* latch outputs to the SR latch
xcwlatp latp_n vss cparasitic c=2f
xcwlatn latn_n vss cparasitic c=2f
* clock spine from the pin to the latch tail
xcwclk clk vss cparasitic c=6f
* bias line across the DAC
xcwnbias nbias vss cparasitic c=8f
.ends kunslicer
