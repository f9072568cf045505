* kunslicer_trimdac
.subckt kunslicer_trimdac outp outn nbias trim0 trim1 trim2 trim3 trim4 trim5 search vdd vss

* Every source is 2^k fingers of the 0.5u x 6u unit, so narrow-width effects
* scale with the weight. Switch widths follow the bit current, so every sink
* node sits at about the same voltage and the sources' output conductance does
* not skew the 31 to 32 carry.

* bit 0
xmsrc0 sink0 nbias vss vss sg13_lv_nmos w=0.5u l=6u ng=1   $ unit, 3 um2 for 3% mismatch
xmon0 outp trim0 sink0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum
xmoff0 outn trim0_b sink0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum
xmip0 trim0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmin0 trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 1
xmsrc1 sink1 nbias vss vss sg13_lv_nmos w=1u l=6u ng=2   $ 2 units
xmon1 outp trim1 sink1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum
xmoff1 outn trim1_b sink1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum
xmip1 trim1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmin1 trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 2
xmsrc2 sink2 nbias vss vss sg13_lv_nmos w=2u l=6u ng=4   $ 4 units
xmon2 outp trim2 sink2 vss sg13_lv_nmos w=0.25u l=0.13u ng=1   $ scaled with current
xmoff2 outn trim2_b sink2 vss sg13_lv_nmos w=0.25u l=0.13u ng=1   $ scaled with current
xmip2 trim2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmin2 trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 3
xmsrc3 sink3 nbias vss vss sg13_lv_nmos w=4u l=6u ng=8   $ 8 units
xmon3 outp trim3 sink3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ scaled with current
xmoff3 outn trim3_b sink3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ scaled with current
xmip3 trim3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmin3 trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 4
xmsrc4 sink4 nbias vss vss sg13_lv_nmos w=8u l=6u ng=16   $ 16 units
xmon4 outp trim4 sink4 vss sg13_lv_nmos w=1u l=0.13u ng=1   $ scaled with current
xmoff4 outn trim4_b sink4 vss sg13_lv_nmos w=1u l=0.13u ng=1   $ scaled with current
xmip4 trim4_b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmin4 trim4_b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 5
xmsrc5 sink5 nbias vss vss sg13_lv_nmos w=16u l=6u ng=32   $ 32 units
xmon5 outp trim5 sink5 vss sg13_lv_nmos w=2u l=0.13u ng=2   $ scaled with current, shared drain
xmoff5 outn trim5_b sink5 vss sg13_lv_nmos w=2u l=0.13u ng=2   $ scaled with current, shared drain
xmip5 trim5_b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmin5 trim5_b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* half unit, into outn while search is high
xmsrch sinkh nbias vss vss sg13_lv_nmos w=0.5u l=12u ng=1   $ unit width, double length
xmonh outn search sinkh vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum
xmoffh outp search_b sinkh vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum
xmiph search_b search vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xminh search_b search vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends
