lemcds noise: column-referred noise from .noise in autozero (charge sampled at x) and amplify
.include $ROOT/column/column.spice
.include $ROOT/column/cds.spice
.include $ROOT/benches/include/column_line.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/drive_pwl.spice
.include $ROOT/benches/include/column_open.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_prereset=0.2u t_flash=0.8u t0=2.5u t_wake=2.5u t_end=20u
.param i_flash=3.2n

* SAMPLED CHARGE AT X
* The charge held on x when S_az opens, referred to the column through Cin:
* q / Cin = ((Cin + Cf + Cx) v(x) - Cin v(col) - Cf v(f)) / Cin. The deck sets the weight of
* v(x) from the operating point. Controlled sources are noiseless.
Eq_x q_x 0 o_x 0 1.25
Eq_col q_col q_x o_col 0 -1
Eq_f q_sum q_col xopen.xcds.xcore.f 0 -0.5

.control
set num_threads=1
option gmin=1e-15

* DIODE LEVELS FROM A READOUT
* The transient column gives the photodiode's signal and reset levels; the open column then
* holds its photodiode at them with a noiseless source. The open column waits in autozero with
* its choke shorted, because a 1 MH choke stalls the transient's time step.
alter Lservo = 1e-9
tran 2n 8.5u
meas tran diode_sig FIND v(diode) WHEN v(az_early)=0.5 FALL=1
let diode_rst = v(diode)[length(v(diode)) - 1]
set diode_sig = $&diode_sig
set diode_rst = $&diode_rst
let supply = v(vdd)[0]
set supply = $&supply
set vcm_level = 0.30

* OTA devices that must be saturated
set pmos_devices = ( xm1a xm1b xm2a xm2b xm5 xm7 xm13 xm14 xm18 )
set nmos_devices = ( xm3a xm3b xm4a xm4b xm6 xm15 xm16 xm17 )

* The transient column's photodiode floats at its operating point, which needs the default gmin.
option gmin=1e-12
alter @Vo_diode[acmag] = 1

* AUTOZERO
alter Lservo = 1e6
alter Vo_amp dc = 0
alter Vo_az_early dc = $supply
alter Vo_az dc = $supply
alter Vo_diode dc = $diode_sig
op
let good = 1
if abs(v(o_out) - $vcm_level) > 5m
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
set az_good = $&good

* Cx: the input pair's gate capacitance, the drains of S_az and S_park, and the 3 fF route
let cx = @n.xopen.xcds.xcore.xota.xm1a.nsg13_lv_pmos[cgg] + @n.xopen.xcds.xcore.xota.xm1b.nsg13_lv_pmos[cgg]
let cx = cx + @n.xopen.xcds.xcore.xsaz.xpassn.nsg13_lv_nmos[cjd] + @n.xopen.xcds.xcore.xsaz.xpassp.nsg13_lv_pmos[cjd]
let cx = cx + @n.xopen.xcds.xcore.xspark.xpassn.nsg13_lv_nmos[cjd] + @n.xopen.xcds.xcore.xspark.xpassp.nsg13_lv_pmos[cjd]
let cx = cx + 3e-15
let weight = (1.2e-12 + 0.6e-12 + cx) / 1.2e-12
let cx_ff = cx * 1e15
* noise-equivalent load ratio: the sink and the mirror on the output side against one input side
let load_gm = @n.xopen.xcds.xcore.xota.xm16.nsg13_lv_nmos[gm] + @n.xopen.xcds.xcore.xota.xm4a.nsg13_lv_nmos[gm] + @n.xopen.xcds.xcore.xota.xm4b.nsg13_lv_nmos[gm]
let input_gm = @n.xopen.xcds.xcore.xota.xm2a.nsg13_lv_pmos[gm] + @n.xopen.xcds.xcore.xota.xm2b.nsg13_lv_pmos[gm]
let load_ratio = load_gm / input_gm
set weight = $&weight
alter @Eq_x[gain] = $weight
echo "cx_ff = $&cx_ff"
echo "load_ratio = $&load_ratio"
noise v(q_sum) Vo_diode dec 20 1k 10G
let az_total = onoise_total
set az_total = $&az_total

* AMPLIFY
alter Vo_amp dc = $supply
alter Vo_az_early dc = 0
alter Vo_az dc = 0
alter Vo_diode dc = $diode_rst
alter Vservo dc = 0
op
let good = 1
if abs(v(o_out) - $vcm_level) > 5m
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
set amp_good = $&good
noise v(o_out) Vo_diode dec 20 1k 10G
let amp_total = onoise_total / 2

* REPORT
* Each term is referred to the column; the amplify term through the gain of 2.
let az_uv = $az_total * 1e6
let amp_uv = amp_total * 1e6
let column_uv = sqrt(az_uv^2 + amp_uv^2)
if $az_good = 0
  echo "autozero operating point failed its checks, no noise figure"
else
  if $amp_good = 0
    echo "amplify operating point failed its checks, no noise figure"
  else
    echo "az_uv = $&az_uv"
    echo "amp_uv = $&amp_uv"
    echo "column_uv = $&column_uv"
  end
end
.endc
.end
