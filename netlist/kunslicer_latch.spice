* kunslicer_latch
.subckt kunslicer_latch inp inn clk rate2g outp_n outn_n vdd vss

* Delayed clock. clk_late falls about 185 ps after clk at slow_cold (80 ps at fast_cold)
* and holds the evaluation on until then. With 150 ps the trip point still moved by 0.34 mV
* at slow_cold. No gate stands on the rising edge: clk itself starts the evaluation.
* rate2g high holds clk_late low, which leaves a plain StrongARM for the short low phase
* at 2 GS/s.
XMrate_p rate1g rate2g vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static
XMrate_n rate1g rate2g vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static
XMnand_clk_p clk_late_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ sets the delay of the falling edge
XMnand_rate_p clk_late_n rate1g vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds clk_late low at 2 GS/s
XMnand_clk_n clk_late_n clk late_stack vss sg13_lv_nmos w=1u l=0.13u ng=1
XMnand_rate_n late_stack rate1g vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMlate_p clk_late clk_late_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ rises well before clk falls
XMlate_n clk_late clk_late_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ sharp fall, so the precharge starts at once

* clocked tails
XMtail tail clk vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ 2 um fingers, keeps the tail near vss
XMtail_late tail clk_late vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ same current through the stretch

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

* Precharge, two PMOS in series. The clk device sits at the node, so clk_late switches
* only an inner node and never kicks the outputs. The precharge gets about 330 ps at
* 1 GS/s and slow_cold. Weaker pairs left the last decision 10 to 20 mV on the outputs
* there, which moved the trip point by 1 to 2.5 mV.
XM7 outp_n clk precharge_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ ng=2 puts one drain strip on the output
XM8 outn_n clk precharge_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ ng=2 puts one drain strip on the output
XM7_late precharge_p clk_late vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ twice XM7, inner node only
XM8_late precharge_n clk_late vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ twice XM8, inner node only
XM9 dp clk precharge_dp vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ 1 um left dp and dn 7 mV apart at slow_hot
XM10 dn clk precharge_dn vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ 1 um left dp and dn 7 mV apart at slow_hot
XM9_late precharge_dp clk_late vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ twice XM9
XM10_late precharge_dn clk_late vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ twice XM10

* Equaliser, three PMOS in series, symmetric about the clk_late device in the middle.
* One device gated by clk alone would short the outputs in the stretch.
XM11 outp_n clk equalise_p vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ one drain strip on the output
XM11_late equalise_p clk_late equalise_n vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM12 outn_n clk equalise_n vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ one drain strip on the output

.ends
