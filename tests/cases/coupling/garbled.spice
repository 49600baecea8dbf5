.subckt core col x out ota_out vdd vss
Cw0 x out 0.5f
Cw1 x out about0.3f
Cw2 x vss 2f
.ends core
