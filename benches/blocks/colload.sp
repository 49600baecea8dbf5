colload block bench

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvpix vpix 0 {vpix}

* LOGIC
* 1.2 V edges of 1 ns through 1 kOhm, with the sequencer's wake timing: pd falls at 1 us and
* park 0.4 us later. A reset pulse at 0.2 us leaves the diode at a defined level.
Vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9.1u 0 9.101u {vdd})
Vpark park_source 0 pwl(0 {vdd} 1.4u {vdd} 1.401u 0 9.1u 0 9.101u {vdd})
Vsel sel_source 0 pwl(0 0 1u 0 1.001u {vdd} 9.1u {vdd} 9.101u 0)
Vrst rst_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.4u {vdd} 0.401u 0)
Rpd pd_source pd 1k
Rpark park_source park 1k
Rsel sel_source sel 1k
Rrst rst_source rst 1k

* PIXEL
Xshift_rst rst rst_hv vdd vpix 0 lshv_rst
Xshift_sel sel sel_hv vdd vpix 0 lshv
Xpixel vpix rst_hv sel_hv diode col 0 pixel3t
Cjunction diode 0 10f
.ic v(diode)=1

* COLUMN LOAD AND ITS REFERENCE
* Zero-volt sources give the reference and sink currents.
Xbias vbp vbn iref_source pd vdd 0 bias
Viref iref_source iref 0
Vsink col sink 0
Xload sink iref park pd vpix vdd 0 colload
Xline col 0 column_line

.include $ROOT/benches/include/column_line.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The floating diode would drain through the default gmin and move the column.
option gmin=1e-15
save col park iref xload.hold viref#branch vsink#branch
tran 0.5n 9u
wrdata colload.dat v(col) v(park) v(iref) v(xload.hold) viref#branch vsink#branch
.endc
.end
