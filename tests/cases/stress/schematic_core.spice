* A core netlisted from its schematic

.subckt ota in out vdd vss
Xinput out in vss vss sg13_lv_nmos w=2u l=0.5u
.ends

.subckt core col x vdd vss
Xota x col vdd vss ota
Xpark x vcm vss vss sg13_lv_nmos w=3u l=0.13u
Xshunt x col cap_cmim l=19.97u w=19.97u
.ends

Xcolumn col x vdd 0 core
Xline col 0 column_line
.subckt column_line col vss
Xidle col vss vss vss sg13_hv_nmos w=1.11u l=0.5u
.ends
