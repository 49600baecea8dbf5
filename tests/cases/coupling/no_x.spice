.subckt core col out ota_out vdd vss
Cw0 col out 1f
Cw1 out vss 2f
.ends core
