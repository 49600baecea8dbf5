* The cells of a small column under stress

* pixel3t
.subckt pixel3t vpix rst_hv sel_hv diode col vss
Xreset vpix rst_hv diode vss sg13_hv_nmos w=0.555u l=0.5u ng=1
Xfollower vpix diode source vss sg13_hv_nmos w=1.11u l=0.5u ng=1 ; source follower
Xselect col sel_hv source vss sg13_hv_nmos
+ w=1.11u
* select switch
+ l=0.5u ng=1 $ continued past a comment
.ends pixel3t

* lshv
.subckt lshv in out vdd vpix vss params: wp=2.22u
Xin_n in_b in vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1
Xout_p out in_b vpix vpix sg13_hv_pmos w={wp} l=0.5u ng=1
Xout_n out in_b vss vss sg13_hv_nmos w = 1.11u l = 0.45u ng=1
.ends lshv

* pixel side
.subckt pixel_side vdd vpix vss rst sel col diode
Xpix vpix rst_hv sel_hv diode col vss pixel3t
Xlshv_rst rst rst_hv vdd vpix vss lshv
Xlshv_sel sel sel_hv vdd vpix vss lshv wp=4.44u
.ends

* core, extracted
.subckt core col x vdd vss
X0 x col xota_tail vdd sg13_lv_pmos ad=0.43035p pd=2.645u as=0.7701p ps=5.21u w=2.265u l=0.26u pre_layout=0
X1 vss x xota_tail vss sg13_lv_nmos ad=0.1995p pd=1.43u w=1.05u l=2u m=2 pre_layout=0
X2 x col cap_cmim l=19.97u w=19.97u
Cw0 x col 3.27369e-15
.ends core

* column
.subckt column_open vdd vpix vss rst sel col diode x
Xpixel_side vdd vpix vss rst sel col diode pixel_side
Xcore col x vdd vss core
.ends

.subckt lemcds_column vdd vpix vss rst sel col diode
Xopen vdd vpix vss rst sel col diode x column_open
.ends

* line
.subckt column_line col vss c_wire=1p idle=239
Xwire col vss cparasitic c={c_wire}
Xidle_select col vss vss vss sg13_hv_nmos w=1.11u l=0.5u ng=1 m={idle}
.ends

* BENCH
Xcolumn vdd vpix 0 rst sel col diode lemcds_column
Xline col 0 column_line idle=479
Xspare col 0 column_line c_wire=0.5p
Xbuf_rst rst u_rst vdd 0 sg13g2_buf_4
Cdiode diode 0 10f
Cjunction 0 diode 2.5f
Cline col 0 1p

.control
set num_threads=1
echo stress flash full
tran 0.5n 10u
wrdata stress_full.txt v(col) v(diode)
.endc
.end
