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

foreach case amp030 amp055 amp080 az az_heavy
  * HEAVY LINE
  * The last case puts the heavy line's values (column_line_heavy) on the open column's own line,
  * Xo_line, because a deck cannot swap an instance's subcircuit. The reset reloads the circuit,
  * which drops the option and every alter made so far, so both are set again.
  strcmp heavy $case az_heavy
  if $heavy = 0
    alterparam column_line c_wire = 2p
    alterparam column_line idle = 479
    reset
    option gmin=1e-15
  end

  * PHASE LEVELS
  strcmp autozero $case az
  if $heavy = 0
    set autozero = 0
  end
  if $autozero = 0
    alter Vo_amp dc = 0
    alter Vo_az_early dc = $supply
    alter Vo_az dc = $supply
    alter Vo_diode dc = $sig_level
    set servo = 0
  else
    alter Vo_amp dc = $supply
    alter Vo_az_early dc = 0
    alter Vo_az dc = 0
    alter Vo_diode dc = $rst_level
  end
  strcmp match $case amp030
  if $match = 0
    set servo = 0
  end
  strcmp match $case amp055
  if $match = 0
    set servo = 0.25
  end
  strcmp match $case amp080
  if $match = 0
    set servo = 0.50
  end
  alter Vservo dc = $servo

  * OPERATING POINT
  * measure.py guards it from the core's labelled nets
  op
  print v(o_out) v(o_x) v(xo_core.xota.tail) v(xo_core.xota.f1) v(xo_core.xota.f2) v(xo_core.xota.n1) v(xo_core.xota.n2) v(xo_core.vg12) > op_{$case}.txt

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
  * In each amplify case, so that the bandwidth is judged over the whole output range.
  if $autozero <> 0
    alter @Vo_diode[acmag] = 1
    ac dec 40 10k 1G
    let col_re = real(v(o_col))
    let col_im = imag(v(o_col))
    let out_re = real(v(o_out))
    let out_im = imag(v(o_out))
    wrdata closed_loop_{$case}.dat col_re col_im out_re out_im
    alter @Vo_diode[acmag] = 0
  end
end
.endc
.end
