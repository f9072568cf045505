* kunslicer_preamp
.subckt kunslicer_preamp inp inn outp outn ibias nbias vdd vss

* input pair, outp on the inn side
xmin_p drain_n inp tail vss sg13_lv_nmos w=12u l=0.3u ng=4   $ 3 um fingers, VGS low enough for the tail at vcm 0.65 V
xmin_n drain_p inn tail vss sg13_lv_nmos w=12u l=0.3u ng=4   $ 3 um fingers, VGS low enough for the tail at vcm 0.65 V

* cascodes
xmcas_p outn casc drain_n vss sg13_lv_nmos w=10u l=0.3u ng=2   $ VDSAT against output load
xmcas_n outp casc drain_p vss sg13_lv_nmos w=10u l=0.3u ng=2   $ VDSAT against output load

* loads
xrload_p vdd outn vss rppd w=1u l=13.1u b=0   $ 3.4 kohm, gain about 3
xrload_n vdd outp vss rppd w=1u l=13.1u b=0   $ 3.4 kohm, gain about 3

* tail mirror
xmref ibias ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=24   $ 2.5 um fingers
xmtail tail ibias vss vss sg13_lv_nmos w=200u l=0.5u ng=80   $ low VDSAT, replica current included

* cascode gate bias
* casc sits one replica VGS and a small shift above the tail node. The shift
* resistor is kept short against the feed, because a long one turns the chain
* into a divider from vdd and the gate then follows the supply.
xrfeed vdd casc vss rppd w=0.5u l=14u b=0
xmrep casc casc replica vss sg13_lv_nmos w=0.7u l=0.3u ng=1   $ denser than the cascode
xrshift replica tail vss rppd w=0.5u l=5u b=0   $ pair VDS above VDSAT
xccasc casc vss cap_cmim w=18.2u l=18.2u   $ 0.5 pF, kickback

* DAC bias
xmsplit pmirror ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=2   $ 1/12 of the reference
xmpdiode pmirror pmirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmpout nbias pmirror vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=1   $ 5% up, reach against the wider pair's gm
xmnbias nbias nbias vss vss sg13_lv_nmos w=7u l=6u ng=14   $ 14 DAC units
xcnbias nbias vss cap_cmim w=18.2u l=18.2u   $ 0.5 pF

.ends
