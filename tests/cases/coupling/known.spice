* x to out 0.5 fF + 0.25 fF + 0.1 fF, x to ota_out 0.2 fF, and capacitors that must not count
.subckt other x out
C1 x out 1p
.ends
.subckt core col x out ota_out vdd vss
Cw0 x out 0.5f
Cw1 out x 2.5e-16
Cw2 X OUT 100aF
Cw3 ota_out x 0.2fF
Cw4 x vss 20f
Cw5 out ota_out 6f
Cw6 col x 3.2e-15
C7 x
+ vdd 1.5f
X0 x out cap_cmim w=1u l=1u
.ends core
