* pixel3t again, with a wider follower
.subckt pixel3t vpix rst_hv sel_hv diode col vss
Xreset vpix rst_hv diode vss sg13_hv_nmos w=0.555u l=0.5u ng=1
Xfollower vpix diode source vss sg13_hv_nmos w=2.22u l=0.5u ng=1
Xselect col sel_hv source vss sg13_hv_nmos w=1.11u l=0.5u ng=1
.ends pixel3t
