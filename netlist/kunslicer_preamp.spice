* kunslicer_preamp
.subckt kunslicer_preamp inp inn outp outn ibias nbias vdd vss

* input pair, outp on the inn side
xmin_p drain_n inp tail vss sg13_lv_nmos w=10u l=0.3u ng=4   $ 2.5 um fingers, cin room for the layout
xmin_n drain_p inn tail vss sg13_lv_nmos w=10u l=0.3u ng=4   $ 2.5 um fingers, cin room for the layout

* cascodes
xmcas_p outn casc drain_n vss sg13_lv_nmos w=8u l=0.3u ng=2   $ output capacitance against VDSAT
xmcas_n outp casc drain_p vss sg13_lv_nmos w=8u l=0.3u ng=2   $ output capacitance against VDSAT

* loads
xrload_p vdd outn vss rppd w=0.5u l=7.2u b=0   $ 14.4 squares, narrow for less output capacitance
xrload_n vdd outp vss rppd w=0.5u l=7.2u b=0   $ 14.4 squares, narrow for less output capacitance

* tail mirror
xmref ibias ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=24   $ 2.5 um fingers
xmtail tail ibias vss vss sg13_lv_nmos w=165u l=0.5u ng=66   $ pair VGS low enough for the tail at vcm 0.65 V

* cascode gate bias
* casc sits one replica VGS and a resistor drop above the tail node. The shift
* resistor stays shorter than the feed, because a much longer one turns the
* chain into a divider from vdd and the gate then follows the supply.
xrfeed vdd casc vss rppd w=0.5u l=14u b=0
xmrep casc casc replica vss sg13_lv_nmos w=0.55u l=0.3u ng=1   $ denser than the cascode
xrshift replica tail vss rppd w=0.5u l=11u b=0   $ splits the room between pair and cascode
xccasc casc vss cap_cmim w=18.2u l=18.2u   $ 0.5 pF, kickback

* DAC bias
xmsplit pmirror ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=2   $ 1/12 of the reference
xmpdiode pmirror pmirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmpout nbias pmirror vdd vdd sg13_lv_pmos w=1.6u l=0.5u ng=1   $ 0.8 of the diode, trim reach against the pair's gm
xmnbias nbias nbias vss vss sg13_lv_nmos w=7u l=6u ng=14   $ 14 DAC units
xcnbias nbias vss cap_cmim w=18.2u l=18.2u   $ 0.5 pF

* current bleed into the cascode sources
* About 14 to 17 uA a side from vdd, so the loads carry less and the outputs sit higher.
* They feed the cascode sources rather than the outputs, because a PMOS at the
* outputs has less than 250 mV of VDS at codes 0 and 63.
xmbleed_p drain_n pmirror vdd vdd sg13_lv_pmos w=5.9u l=0.5u ng=2   $ 2.95 times the diode
xmbleed_n drain_p pmirror vdd vdd sg13_lv_pmos w=5.9u l=0.5u ng=2   $ 2.95 times the diode

.ends
