* kunslicer_preamp without cascodes, for comparison only
.subckt kunslicer_preamp inp inn outp outn ibias nbias vdd vss

* The cascodes xmcas_p and xmcas_n, their gate chain (xrfeed, xmrep, xrshift)
* and its decoupling xccasc are removed, and the pair drains straight into the
* loads. Every other device keeps its name, size and bias.

* input pair, outp on the inn side
xmin_p outn inp tail vss sg13_lv_nmos w=10u l=0.3u ng=4
xmin_n outp inn tail vss sg13_lv_nmos w=10u l=0.3u ng=4

* loads
xrload_p vdd outn vss rppd w=0.5u l=7.2u b=0
xrload_n vdd outp vss rppd w=0.5u l=7.2u b=0

* tail mirror
xmref ibias ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=24
xmtail tail ibias vss vss sg13_lv_nmos w=165u l=0.5u ng=66

* DAC bias
xmsplit pmirror ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=2
xmpdiode pmirror pmirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmpout nbias pmirror vdd vdd sg13_lv_pmos w=1.6u l=0.5u ng=1
xmnbias nbias nbias vss vss sg13_lv_nmos w=7u l=6u ng=14
xcnbias nbias vss cap_cmim w=18.2u l=18.2u

* current bleed, now into the outputs
* Kept, so that the loads carry the pair current less the bleed, as with the
* cascodes. Its drain capacitance now sits on the outputs, and at codes 0 and 63
* it has little VDS (the benches here run at code 31).
xmbleed_p outn pmirror vdd vdd sg13_lv_pmos w=5.9u l=0.5u ng=2
xmbleed_n outp pmirror vdd vdd sg13_lv_pmos w=5.9u l=0.5u ng=2

.ends
