* kunslicer_latch
.subckt kunslicer_latch inp inn clk outp_n outn_n vdd vss

* clocked tail
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ keeps the tail node near vss

* input pair
XM1 dp inp tail vss sg13_lv_nmos w=3u l=0.13u ng=2 $ kickback near 3 fC, gate load near 10 fF
XM2 dn inn tail vss sg13_lv_nmos w=3u l=0.13u ng=2 $ kickback near 3 fC, gate load near 10 fF

* Cross-coupled NMOS at l=0.25u on purpose. The kit's reverse short-channel
* effect gives them about twice the current of l=0.13u near threshold, which is
* where they regenerate at 1.08 V.
XM3 outp_n outn_n dp vss sg13_lv_nmos w=1u l=0.25u ng=1 $ regeneration gm
XM4 outn_n outp_n dn vss sg13_lv_nmos w=1u l=0.25u ng=1 $ regeneration gm

* cross-coupled PMOS
XM5 outp_n outn_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ small, wider slows the common-mode fall
XM6 outn_n outp_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ small, wider slows the common-mode fall

* precharge
XM7 outp_n clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ resets in a 2 GHz low phase
XM8 outn_n clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ resets in a 2 GHz low phase
XM9 dp clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ clears the last decision
XM10 dn clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ clears the last decision
XM11 outp_n clk outn_n vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ equalises the outputs; the 2 GHz low phase left 20 to 30 mV of the last decision

.ends
