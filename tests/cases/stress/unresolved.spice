* a width set by a parameter that nothing defines
.subckt lemcds_column vpix col
Xselect col sel source 0 sg13_hv_nmos w={wsel} l=0.5u
.ends

Xcolumn vpix col lemcds_column
Xline col 0 0 0 sg13_hv_nmos w=1.11u l=0.5u
