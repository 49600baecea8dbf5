* a subcircuit left open
.subckt pixel3t vpix rst_hv sel_hv diode col vss
Xreset vpix rst_hv diode vss sg13_hv_nmos w=0.555u l=0.5u ng=1
Xcolumn vpix rst sel diode col 0 pixel3t
