lemcds loop: CDS loop gain by Tian's method in autozero and amplify, closed-loop bandwidth
.include $ROOT/column/column.spice
.include $ROOT/column/cds.spice
.include $ROOT/benches/include/column_line.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/column_open.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option gmin=1e-15
* Levels are kept as shell variables, because each analysis opens a new plot.
op
let supply = v(vdd)
let rst_level = v(vpix) - 1.0
let sig_level = v(vpix) - 1.25
set supply = $&supply
set rst_level = $&rst_level
set sig_level = $&sig_level
set vcm_level = 0.30

* OTA devices that must be saturated
set pmos_devices = ( xm1a xm1b xm2a xm2b xm5 xm7 xm13 xm14 xm18 )
set nmos_devices = ( xm3a xm3b xm4a xm4b xm6 xm15 xm16 xm17 )

foreach case amp030 amp055 amp080 az
  * PHASE LEVELS
  strcmp autozero $case az
  if $autozero = 0
    alter Vo_amp dc = 0
    alter Vo_az_early dc = $supply
    alter Vo_az dc = $supply
    alter Vo_diode dc = $sig_level
    set target = 0.30
    set servo = 0
  else
    alter Vo_amp dc = $supply
    alter Vo_az_early dc = 0
    alter Vo_az dc = 0
    alter Vo_diode dc = $rst_level
  end
  strcmp match $case amp030
  if $match = 0
    set target = 0.30
    set servo = 0
  end
  strcmp match $case amp055
  if $match = 0
    set target = 0.55
    set servo = 0.25
  end
  strcmp match $case amp080
  if $match = 0
    set target = 0.80
    set servo = 0.50
  end
  alter Vservo dc = $servo

  * OPERATING POINT
  op
  let good = 1
  if abs(v(o_out) - $target) > 5m
    let good = 0
  end
  if abs(v(o_x) - $vcm_level) > 5m
    let good = 0
  end
  foreach device $pmos_devices
    let vds = abs(@n.xopen.xcds.xcore.xota.{$device}.nsg13_lv_pmos[vds])
    let vdss = abs(@n.xopen.xcds.xcore.xota.{$device}.nsg13_lv_pmos[vdss])
    if vds le vdss
      let good = 0
    end
  end
  foreach device $nmos_devices
    let vds = @n.xopen.xcds.xcore.xota.{$device}.nsg13_lv_nmos[vds]
    let vdss = @n.xopen.xcds.xcore.xota.{$device}.nsg13_lv_nmos[vdss]
    if vds le vdss
      let good = 0
    end
  end
  let out_level = v(o_out)
  let x_level = v(o_x)
  echo "operating point $case: out $&out_level V, x $&x_level V, checks $&good"
  if good = 0
    echo "operating point $case failed its checks, no loop figure"
    continue
  end

  * VOLTAGE INJECTION
  alter @Vprobe[acmag] = 1
  alter @Iprobe[acmag] = 0
  ac dec 40 10k 1G
  let a_re = real(v(o_ota))
  let a_im = imag(v(o_ota))
  let b_re = real(v(o_out))
  let b_im = imag(v(o_out))
  let col_re = real(v(o_col))
  let col_im = imag(v(o_col))
  set voltage_plot = $curplot

  * CURRENT INJECTION
  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac dec 40 10k 1G
  let i_re = real(i(Vprobe))
  let i_im = imag(i(Vprobe))
  wrdata loop_{$case}.dat {$voltage_plot}.a_re {$voltage_plot}.a_im {$voltage_plot}.b_re {$voltage_plot}.b_im i_re i_im
  alter @Iprobe[acmag] = 0

  * CLOSED LOOP FROM THE COLUMN
  strcmp match $case amp055
  if $match = 0
    alter @Vo_diode[acmag] = 1
    ac dec 40 10k 1G
    let col_re = real(v(o_col))
    let col_im = imag(v(o_col))
    let out_re = real(v(o_out))
    let out_im = imag(v(o_out))
    wrdata closed_loop.dat col_re col_im out_re out_im
    alter @Vo_diode[acmag] = 0
  end
end
.endc
.end
