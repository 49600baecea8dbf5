* a column without its line
.subckt lemcds_column vpix col
Xselect col sel source 0 sg13_hv_nmos w=1.11u l=0.5u
.ends

Xcolumn vpix col lemcds_column
