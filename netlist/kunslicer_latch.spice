* kunslicer_latch
.subckt kunslicer_latch inp inn clk outp_n outn_n vdd vss

* clocked tail
XMtail tail clk vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ 2 um fingers, keeps the tail near vss

* input pair
* A wider pair pulls the outputs down sooner and regeneration starts earlier,
* but kickback grows with it (8 um gave 3.4 mV at fast_cold).
XM1 dp inp tail vss sg13_lv_nmos w=6u l=0.13u ng=4 $ 1.5 um fingers, kickback 1.35 mV at fast_cold (schematic)
XM2 dn inn tail vss sg13_lv_nmos w=6u l=0.13u ng=4 $ 1.5 um fingers, kickback 1.35 mV at fast_cold (schematic)

* Cross-coupled NMOS longer than minimum on purpose. Near threshold, where they
* regenerate at 1.08 V, the kit's reverse short-channel effect gives them more
* current than at l=0.13u; l=0.25u costs more gate load than it gains.
XM3 outp_n outn_n dp vss sg13_lv_nmos w=3u l=0.18u ng=2 $ regeneration gm
XM4 outn_n outp_n dn vss sg13_lv_nmos w=3u l=0.18u ng=2 $ regeneration gm

* cross-coupled PMOS
XM5 outp_n outn_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2 $ wider slows the common-mode fall
XM6 outn_n outp_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2 $ wider slows the common-mode fall

* precharge
XM7 outp_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ resets in a 2 GHz low phase
XM8 outn_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ resets in a 2 GHz low phase
XM9 dp clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ clears the last decision
XM10 dn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ clears the last decision
XM11 outp_n clk outn_n vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ equalises the outputs; 0.6 um left 24 mV of the last decision at 2 GHz

.ends
