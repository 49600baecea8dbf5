.subckt column_line col vss c_wire=1p idle=239
* WIRE
Xwire col vss cparasitic c={c_wire}

* IDLE PIXELS
* Select devices of the unselected rows, sized as in pixel3t with the gate on vss. Their other
* terminal, the follower source inside each idle pixel, is tied to vss here. That node floats near
* the reset level in silicon, so tying it low adds a small pessimistic leakage path.
Xidle_select col vss vss vss sg13_hv_nmos w=1.17u l=0.5u ng=1 m={idle}
.ends

* HEAVY LINE
* 2 pF of wire and 479 idle pixels, a column twice as tall as the benches' own line
.subckt column_line_heavy col vss
Xline col vss column_line c_wire=2p idle=479
.ends
