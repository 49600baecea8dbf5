.subckt core col x out ota_out vdd vss
Xcin col x cdscap
Xota x out vdd vss ota
.ends core
