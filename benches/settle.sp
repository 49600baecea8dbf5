lemcds settle: one 250 mV readout from power-down
.include $ROOT/column/column.spice
.include $ROOT/column/cds.spice
.include $ROOT/benches/include/column_line.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/drive_pwl.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_prereset=0.2u t_flash=0.8u t0=2.5u t_wake=2.5u t_end=20u
.param i_flash=3.2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(az_early) v(amp) v(col) v(out)

* FLASH SCALING
* The follower's gain moves over corners, so the flash is rescaled until the column step is 250 mV.
let flash = 3.2n
let runs = 0
let step = 0
while runs < 3
  let flash_run = flash
  tran 2n 8.5u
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
end

wrdata settle.dat v(pd) v(az_early) v(amp) v(col) v(out)

* LATE SAMPLE
* The same flash and wake, with az_early and everything after it 3 us later. Up to the first
* run's sample the two runs are one circuit, so the column just before this run's sample is the
* settled value of the column that the first run samples. After a rescale that missed, i_flash
* holds a value that never ran, so the flash of the last run is set again.
alterparam i_flash = $&flash_run
alterparam t0 = 5.5u
reset
* reset drops the save list. The model bench rewrites the first run's list, so this one is in
* another order.
save v(col) v(out) v(pd) v(az_early) v(amp)
tran 2n 11.5u
wrdata settle_late.dat v(col) v(out) v(pd) v(az_early) v(amp)
.endc
.end
