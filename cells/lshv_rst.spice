.subckt lshv_rst in out vdd vpix vss
* INPUT INVERTER
* As in lshv: switch only, L 0.26 um to keep the ff_hot leakage low, wide enough to drive the
* 0.5 um pull-down's gate.
Xin_n in_b in vss vss sg13_lv_nmos w=0.8u l=0.26u ng=1
Xin_p in_b in vdd vdd sg13_lv_pmos w=1.6u l=0.26u ng=1

* LATCH
* Every sg13_hv device here and in the output inverter carries more than 3.0 V across its oxide,
* so each is drawn at L 0.5 um at least, the length that the 3.3 V rating holds for. The sizes
* are lshv's.
* pull-downs see only vdd on their gates, so they are wide against the weak PMOS loads
Xdown_inverted inverted in vss vss sg13_hv_nmos w=3.4u l=0.5u ng=1
Xdown_follow follow in_b vss vss sg13_hv_nmos w=3.4u l=0.5u ng=1
* narrow and long to lose against the pull-downs at ss, 0 C, vpix 3.6 V, the inverted side 10%
* wider to carry the keep-low gate
Xup_inverted inverted follow vpix vpix sg13_hv_pmos w=0.445u l=1u ng=1
Xup_follow follow inverted vpix vpix sg13_hv_pmos w=0.405u l=1u ng=1
* settles the latch with out low when vpix rises without vdd, no standing current
Xkeep_low follow inverted vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1

* OUTPUT INVERTER
* The low level is vdd, so the reset device stays off for every photodiode level in range and
* clamps an emptied photodiode near vdd less its threshold. The NMOS source sits on vdd with its
* bulk on vss, so it has only vpix - vdd of drive and a body bias of vdd.
* Its width is lshv's. The fall waits for inverted to pass vdd plus the body-biased threshold
* through the latch's weak pull-up, and a wider NMOS only loads that node further.
Xout_n out inverted vdd vss sg13_hv_nmos w=0.95u l=0.5u ng=1
* The swing is only vpix - vdd, so 0.3 of lshv's width keeps the rise. The lighter gate on inverted
* keeps both edges within 10% of lshv's on the same row gate load.
Xout_p out inverted vpix vpix sg13_hv_pmos w=0.57u l=0.5u ng=1
.ends
