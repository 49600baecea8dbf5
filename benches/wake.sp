lemcds wake: readout from power-down against the same readout with the column awake
.include $ROOT/column/column.spice
.include $ROOT/column/cds.spice
.include $ROOT/benches/include/column_line.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/drive_pwl.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_prereset=0.2u t_flash=0.8u t0=11u t_wake=11u t_end=30u
.param i_flash=3.2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(az_early) v(amp) v(col) v(out) @n.xcolumn.xopen.xpixel_side.xbias.xmirror.nsg13_lv_pmos[ids]

* FROM POWER-DOWN, FLASH SCALED TO A 250 MV STEP
let flash = 3.2n
let runs = 0
while runs < 3
  tran 2n 17u
  meas tran v_sig FIND v(col) WHEN v(az_early)=0.5 FALL=1
  let v_rst = v(col)[length(v(col)) - 1]
  let step = v_rst - v_sig
  let runs = runs + 1
  echo "flash run $&runs: step $&step V at $&flash A"
  if abs(step - 0.25) < 0.004
    break
  end
  if step < 0.02
    echo "column step too small to rescale"
    break
  end
  let flash = flash * 0.25 / step
  alterparam i_flash = $&flash
  reset
  * reset drops the save list, and with it the device current
  save v(pd) v(az_early) v(amp) v(col) v(out) @n.xcolumn.xopen.xpixel_side.xbias.xmirror.nsg13_lv_pmos[ids]
end
let ibias = @n.xcolumn.xopen.xpixel_side.xbias.xmirror.nsg13_lv_pmos[ids]
wrdata wake_asleep.dat v(pd) v(az_early) v(amp) v(col) v(out) ibias

* AWAKE FOR 10 US BEFORE THE SAME READOUT
alterparam t_wake = 1u
reset
tran 2n 17u
wrdata wake_awake.dat v(pd) v(az_early) v(amp) v(col) v(out)
.endc
.end
