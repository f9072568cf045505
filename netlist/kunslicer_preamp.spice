* kunslicer_preamp
.subckt kunslicer_preamp inp inn outp outn ibias nbias vdd vss

* input pair, outp on the inn side
xmin_p drain_n inp tail vss sg13_lv_nmos w=9u l=0.3u ng=4   $ gm/ID about 12.5, Cin 25 fF
xmin_n drain_p inn tail vss sg13_lv_nmos w=9u l=0.3u ng=4   $ gm/ID about 12.5, Cin 25 fF

* cascodes
xmcas_p outn casc drain_n vss sg13_lv_nmos w=8u l=0.3u ng=2   $ low VGS for slow_hot headroom
xmcas_n outp casc drain_p vss sg13_lv_nmos w=8u l=0.3u ng=2   $ low VGS for slow_hot headroom

* loads
xrload_p vdd outn vss rppd w=1u l=13.8u b=0   $ 3.6 kohm
xrload_n vdd outp vss rppd w=1u l=13.8u b=0   $ 3.6 kohm

* tail mirror
xmref ibias ibias vss vss sg13_lv_nmos w=30u l=0.5u ng=12   $ 2.5 um fingers
xmtail tail ibias vss vss sg13_lv_nmos w=100u l=0.5u ng=40   $ 150 uA, replica current included

* cascode gate bias
* The replica runs from the tail node, so the gate follows the input common
* mode. Its feed is a resistor because a PMOS source has no room at slow_hot.
xrfeed vdd casc vss rppd w=0.5u l=14u b=0   $ 9 uA at slow_hot
xmrep casc casc replica vss sg13_lv_nmos w=0.7u l=0.3u ng=1   $ denser than the cascode
xrshift replica tail vss rppd w=0.5u l=46u b=0   $ pair VDS above VDSAT plus 50 mV
xccasc casc vss cap_cmim w=18.2u l=18.2u   $ 0.5 pF, kickback

* DAC bias
xmsplit pmirror ibias vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1   $ one finger of the reference
xmpdiode pmirror pmirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmpout nbias pmirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmnbias nbias nbias vss vss sg13_lv_nmos w=7u l=6u ng=14   $ 14 DAC units
xcnbias nbias vss cap_cmim w=18.2u l=18.2u   $ 0.5 pF

.ends
