.subckt colload col iref park pd vpix vdd vss
* vpix is unused here, the hv devices sit in the substrate on vss

* DIODE
* gm/ID 10 at 1 uA each, V_GS 0.75 V at tt and 0.81 V at ss_cold. Five copies take the whole
* 5 uA of iref, so the sink mirrors 1:1 and the bias reference's noise reaches the column at unit
* gain. A 1:5 mirror put it there 25 times in power, ten times the sink's own noise.
Xdiode1 iref iref vss vss sg13_hv_nmos w=1.5u l=2u ng=1
Xdiode2 iref iref vss vss sg13_hv_nmos w=1.5u l=2u ng=1
Xdiode3 iref iref vss vss sg13_hv_nmos w=1.5u l=2u ng=1
Xdiode4 iref iref vss vss sg13_hv_nmos w=1.5u l=2u ng=1
Xdiode5 iref iref vss vss sg13_hv_nmos w=1.5u l=2u ng=1

* SINK
* five copies of the diode unit for 5 uA, gm/ID 10, long channel for low noise
Xsink1 col hold vss vss sg13_hv_nmos w=1.5u l=2u ng=1
Xsink2 col hold vss vss sg13_hv_nmos w=1.5u l=2u ng=1
Xsink3 col hold vss vss sg13_hv_nmos w=1.5u l=2u ng=1
Xsink4 col hold vss vss sg13_hv_nmos w=1.5u l=2u ng=1
Xsink5 col hold vss vss sg13_hv_nmos w=1.5u l=2u ng=1

* GATE HOLD
* The sink's gate follows the diode while park is high and is then held through the row, so the
* reference's noise is the same in both CDS samples. The switch is a PMOS with its well on vdd,
* because an NMOS has only 0.27 V of V_GS on a gate at 0.81 V at ss_cold and never closes.
* minimum width against its drain junction and gate leakage onto the held gate
Xhold_switch iref park_b hold vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 0.30 pF keeps col steady against a few pA of leakage and still charges within park at ss_hot
Xhold_cap hold vss cap_cmim w=14.1u l=14.1u
* drives about 1 fF of PMOS gate; L = 0.26 um to cut its standing leakage
Xpark_n park_b park vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1
Xpark_p park_b park vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1

* POWER-DOWN
* The clamp sits on the held gate, because the PMOS switch alone cannot pull it below its threshold.
* Long and narrow, so that its leakage about cancels that of the switch's drain junction at ff, 70 C.
Xgate_clamp hold pd vss vss sg13_hv_nmos w=0.5u l=1u ng=1
* column park, switch only, wide enough to empty 1.2 pF in well under 1 us
Xpark col pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* WIRE LOADS
* the held gate runs about 20 um from the hold capacitor along the five sink gates
Xwhold hold vss cparasitic c=3f
.ends
