* kunslicer_latch
.subckt kunslicer_latch inp inn clk outp_n outn_n vdd vss
XMtail tail clk vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XM1 dp inp tail vss sg13_lv_nmos w=6u l=0.13u ng=4
XM2 dn inn tail vss sg13_lv_nmos w=6u l=0.13u ng=4
XM3 outp_n outn_n dp vss sg13_lv_nmos w=3u l=0.18u ng=2
XM4 outn_n outp_n dn vss sg13_lv_nmos w=3u l=0.18u ng=2
XM5 outp_n outn_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
XM6 outn_n outp_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
XM7 outp_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM8 outn_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM9 dp clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM10 dn clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM11 outp_n clk outn_n vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XCop outp_n vss cparasitic c=1f
XCon outn_n vss cparasitic c=1f
XCdp dp vss cparasitic c=0.5f
XCdn dn vss cparasitic c=0.5f
XCtail tail vss cparasitic c=0.5f
.ends
