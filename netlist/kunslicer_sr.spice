* kunslicer_sr
.subckt kunslicer_sr s_n r_n q qb vdd vss

* Each latch output drives one inverter and nothing else. The inverter is reset
* low in every precharge, so the latch sees the same load whatever the SR latch
* holds. A PMOS gated by the latch output itself, as in the first cut, conducts
* during the common-mode fall with its drain at q or qb, and that state-dependent
* load moved the trip point with the last decision.
* q and qb rise one stage later than they fall, through the pull-up drivers.

* input inverters
* The threshold is high, so that the inverter switches early in the loser's
* fall, yet it stays below the winner's lowest point in the latch.
XMsp s s_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ high threshold
XMsn s s_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ high threshold
XMrp r r_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ high threshold
XMrn r r_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ high threshold

* pull-up drivers
XMup s_up s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ rises only in precharge
XMun s_up s vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fast fall, starts q rising
XMvp r_up r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ rises only in precharge
XMvn r_up r vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fast fall, starts qb rising

* q drivers
XMqp q s_up vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ q rise
XMqn q r vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ q fall

* qb drivers
XMbp qb r_up vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ mirror of q
XMbn qb s vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ mirror of q

* keepers
XMkqp q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds through precharge; a longer gate loads qb
XMkqn q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds through precharge; a longer gate loads qb
XMkbp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds through precharge; a longer gate loads q
XMkbn qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds through precharge; a longer gate loads q

* wire loads
XCq q vss cparasitic c=1f
XCqb qb vss cparasitic c=1f
XCs s vss cparasitic c=0.3f
XCr r vss cparasitic c=0.3f
XCsup s_up vss cparasitic c=0.2f
XCrup r_up vss cparasitic c=0.2f
.ends
