* slicer harness without its bias; bench/harness.inc adds the bench's 50 uA
* the deck drives clk_src, srcp and srcn, trim0..trim5 and search

* supplies: slicer, clock buffer and receiver flip-flops apart
vdd vdd 0 {vdd}
vclkbuf vdd_clk 0 {vdd}
vreceiver vdd_rx 0 {vdd}

* data source impedance
rsrcp srcp inp 1k
rsrcn srcn inn 1k

xclkbuf clk clk_src vdd_clk 0 sg13g2_buf_4
xdut inp inn clk q qb ibias trim0 trim1 trim2 trim3 trim4 trim5 search vdd 0 kunslicer

* receiver flip-flop on q, an equal one on qb as a dummy
xffq decision clk q vdd_rx vdd_rx 0 sg13g2_dfrbpq_1
xffqb decision_dummy clk qb vdd_rx vdd_rx 0 sg13g2_dfrbpq_1
