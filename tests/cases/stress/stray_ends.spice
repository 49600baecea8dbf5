* a subcircuit closed twice
.subckt pixel3t vpix col
Xselect col sel source 0 sg13_hv_nmos w=1.11u l=0.5u
.ends
.ends
