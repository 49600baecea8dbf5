.subckt trackbias vg12 vbp pd vdd vss

* SOURCE
* one unit of vbp, 1 uA, gm/ID 11.6
XM9 vg12 vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* REPLICA STACK
* M12 replica, gm/ID 10 at 1 uA
XM11 vg12 vg12 ns vss sg13_lv_nmos w=0.4u l=2u ng=1
* M6 replica, one 1.05 um finger of M6 at 1 uA, gm/ID 15
XM10 ns ns vss vss sg13_lv_nmos w=1.05u l=2u ng=1

* POWER-DOWN CLAMP
XM20 vg12 pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends
