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
Xshift_rst rst rst_hv vdd vpix 0 lshv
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
* With the default gmin of 1 pS the floating diode node leaks a few pA, which walks the column
* by about 0.4 mV/us and hides the 0.05 mV settling. gmin is lowered so only the models' leakage is left.
option gmin=1e-15
save vdd vpix col diode pd rst_hv sel_hv vvdd#branch vvpix#branch
tran 0.5n 12u
let vdd_level = vdd[0]

* WAKE
meas tran col_park find v(col) at=0.99u
meas tran col_awake find v(col) at=1.99u
meas tran t_wake when v(pd)=0.5*vdd_level fall=1
let col_90 = col_park + 0.9 * (col_awake - col_park)
meas tran t_col_90 when v(col)=col_90 rise=1

* SIGNAL AND RESET LEVELS
meas tran diode_before find v(diode) at=2.9u
meas tran diode_after find v(diode) at=3.9u
meas tran v_sig find v(col) at=4u
meas tran v_rst find v(col) at=5.05u
meas tran col_final find v(col) at=9.05u
let col_error = abs(v(col) - col_final)
meas tran t_rst_end when v(rst_hv)=0.5*vpix[0] fall=3
meas tran t_settled when col_error=50u cross=last from=4.2u to=9.05u

* HV GATES
meas tran rst_hv_max max v(rst_hv)
meas tran sel_hv_max max v(sel_hv)

* POWER-DOWN
meas tran col_sleep find v(col) at=11.9u
meas tran i_vdd_pd avg vvdd#branch from=10u to=12u
meas tran i_vpix_pd avg vvpix#branch from=10u to=12u

* Print only for a column that parked, woke, moved with the flash and returned after reset.
let flash_drop = diode_before - diode_after
if (abs(col_park) < 10m) & (col_awake > 0.3) & (flash_drop > 50m) & (v_rst - v_sig > 20m) & (abs(col_sleep) < 10m)
  let col_step = v_rst - v_sig
  let col_settle_us = (t_settled - t_rst_end) * 1e6
  let col_rise_ns = (t_col_90 - t_wake) * 1e9
  let hv_gate_max = max(rst_hv_max, sel_hv_max)
  let pd_vdd_na = abs(i_vdd_pd) * 1e9
  let pd_vpix_na = abs(i_vpix_pd) * 1e9
  let flash_mv = flash_drop * 1e3
  echo "v_sig = $&v_sig"
  echo "v_rst = $&v_rst"
  echo "col_step = $&col_step"
  echo "flash_mv = $&flash_mv"
  echo "col_settle_us = $&col_settle_us"
  echo "col_rise_ns = $&col_rise_ns"
  echo "hv_gate_max = $&hv_gate_max"
  echo "pd_vdd_na = $&pd_vdd_na"
  echo "pd_vpix_na = $&pd_vpix_na"
end
.endc
.end
