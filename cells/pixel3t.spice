.subckt pixel3t vpix rst_hv sel_hv diode col vss
* Each device sees more than 3.0 V at vpix 3.6 V, so each is drawn at L 0.5 um, the length that
* the thick oxide's 3.3 V rating holds for, with W scaled to keep gm and on-resistance.
* reset, small to keep feedthrough onto the 10 fF diode low
Xreset vpix rst_hv diode vss sg13_hv_nmos w=0.555u l=0.5u ng=1
* source follower, gm/ID 10 at 5 uA (VBS = 0 tables). 8% wider than the length alone asks, to give
* back the column settling that the longer select and the idle pixels' wider drains took.
Xfollower vpix diode source vss sg13_hv_nmos w=1.2u l=0.5u ng=1
* row select, triode switch. 5% wider than the length alone asks, because the longer channel's
* higher threshold took 4 to 7% of its overdrive.
Xselect col sel_hv source vss sg13_hv_nmos w=1.17u l=0.5u ng=1
.ends
