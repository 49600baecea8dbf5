pixel block bench

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvpix vpix 0 {vpix}

* LOGIC
* 1.2 V edges of 1 ns through 1 kOhm. A reset pulse at 0.2 us stands for the previous frame's
* reset, so the diode holds a defined level when the column wakes at 1 us.
Vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9.1u 0 9.101u {vdd})
Vsel sel_source 0 pwl(0 0 1u 0 1.001u {vdd} 9.1u {vdd} 9.101u 0)
Vpark park_source 0 pwl(0 {vdd} 1.4u {vdd} 1.401u 0 9.1u 0 9.101u {vdd})
Vrst rst_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.4u {vdd} 0.401u 0
+ 2u 0 2.001u {vdd} 2.2u {vdd} 2.201u 0
+ 4.05u 0 4.051u {vdd} 4.25u {vdd} 4.251u 0)
Rpd pd_source pd 1k
Rsel sel_source sel 1k
Rpark park_source park 1k
Rrst rst_source rst 1k

* LEVEL SHIFTERS
Xshift_rst rst rst_hv vdd vpix 0 lshv_rst
Xshift_sel sel sel_hv vdd vpix 0 lshv

* PIXEL AND PHOTODIODE
Xpixel vpix rst_hv sel_hv diode col 0 pixel3t
Cjunction diode 0 10f
* The NMOS reset can only charge the diode, so it starts discharged, below every corner's reset level.
.ic v(diode)=1
* flash from 3.0 to 3.2 us, about 125 mV on the diode
Iphoto diode 0 pwl(0 0 3u 0 3.001u 6.9n 3.2u 6.9n 3.201u 0)

* COLUMN
* the bias cell gives the column load its reference, off in power-down
Xbias vbp vbn iref pd vdd 0 bias
Xload col iref park pd vpix vdd 0 colload
Xline col 0 column_line

.include $ROOT/benches/include/column_line.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* With the default gmin of 1 pS the floating diode node leaks a few pA, which walks the column
* by about 0.4 mV/us and hides the 0.05 mV settling. gmin is lowered so only the models' leakage is left.
option gmin=1e-15
save col diode pd rst_hv sel_hv vvdd#branch vvpix#branch
tran 0.5n 12u
wrdata pixel.dat v(col) v(diode) v(pd) v(rst_hv) v(sel_hv) vvdd#branch vvpix#branch
.endc
.end
