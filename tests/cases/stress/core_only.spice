* an extracted core and nothing else to judge
.subckt core col x vdd vss
X0 x col tail vdd sg13_lv_pmos w=2.265u l=0.26u
X1 vss x tail vss sg13_lv_nmos w=1.05u l=2u
.ends

Xcolumn col x vdd 0 core
Xline col 0 cparasitic c=1p
