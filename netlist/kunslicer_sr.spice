* kunslicer_sr
.subckt kunslicer_sr s_n r_n q qb vdd vss

* A falling input pulls its own output up through a PMOS gated directly, and the
* other output down through an NMOS. The NMOS needs a rising gate, so each input
* has a small local inverter. Its threshold sits near mid-supply, just below the
* loser's common-mode dip in the latch (0.55 V at slow_hot), so that the dip does
* not start the wrong pull-down.

* local inverters
XMsp s s_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ drives one NMOS gate
XMsn s s_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ threshold near mid-supply
XMrp r r_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ drives one NMOS gate
XMrn r r_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ threshold near mid-supply

* q drivers
XMqp q s_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ q rise, latch output direct
XMqn q r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ q fall, matched to the rise

* qb drivers
XMbp qb r_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ mirror of q
XMbn qb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ mirror of q

* keepers
XMkqp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 $ weak, holds through precharge
XMkqn q qb vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 $ weak, holds through precharge
XMkbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 $ weak, holds through precharge
XMkbn qb q vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 $ weak, holds through precharge

* wire loads
XCq q vss cparasitic c=1f
XCqb qb vss cparasitic c=1f
XCs s vss cparasitic c=0.3f
XCr r vss cparasitic c=0.3f
.ends
