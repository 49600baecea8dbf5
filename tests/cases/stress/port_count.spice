* an instance with one node fewer than its subcircuit's ports
.subckt lemcds_column vpix col vss
Xselect col sel source vss sg13_hv_nmos w=1.11u l=0.5u
.ends

Xcolumn vpix col lemcds_column
Xline col 0 0 0 sg13_hv_nmos w=1.11u l=0.5u
