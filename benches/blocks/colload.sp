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
Xshift_rst rst rst_hv vdd vpix 0 lshv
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
* The floating diode would drain through the default gmin and move the column.
option gmin=1e-15
save vdd col park iref xload.hold viref#branch vsink#branch
tran 0.5n 9u
let vdd_level = vdd[0]

* REFERENCE AT THE FALL OF PARK
meas tran t_park when v(park)=0.5*vdd_level fall=1
meas tran iref_park find viref#branch at=t_park
meas tran iref_final find viref#branch at=8.9u
meas tran diode_final find v(iref) at=8.9u
let t_held = t_park + 0.1u
meas tran hold_start find v(xload.hold) at=t_held

* HOLD OVER 4 US
meas tran hold_early find v(xload.hold) at=4.9u
meas tran hold_late find v(xload.hold) at=8.9u
meas tran col_early find v(col) at=4.9u
meas tran col_late find v(col) at=8.9u
meas tran sink_final find vsink#branch at=8.9u

* Print only for a column that woke with its held sink within 10% of the reference. The
* reference itself spreads from about 3.6 to 6.8 uA over the corners, with rppd and temperature.
let sink_ratio = abs(sink_final / iref_final)
if (col_late > 0.3) & (sink_ratio > 0.9) & (sink_ratio < 1.1) & (t_park > 1.3u)
  let iref_settle_pct = abs(iref_park - iref_final) / abs(iref_final) * 100
  let gate_error_mv = (hold_start - diode_final) * 1e3
  let hold_slope_uv_per_us = (hold_late - hold_early) / 4 * 1e6
  let col_slope_uv_per_us = (col_late - col_early) / 4 * 1e6
  let sink_ua = abs(sink_final) * 1e6
  let iref_ua = abs(iref_final) * 1e6
  echo "iref_settle_pct = $&iref_settle_pct"
  echo "gate_error_mv = $&gate_error_mv"
  echo "hold_slope_uv_per_us = $&hold_slope_uv_per_us"
  echo "col_slope_uv_per_us = $&col_slope_uv_per_us"
  echo "sink_ua = $&sink_ua"
  echo "iref_ua = $&iref_ua"
end
.endc
.end
