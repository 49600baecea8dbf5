lemcds noise: column-referred noise spectra from .noise in autozero (charge sampled at x) and amplify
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
* v(x) from the Cx that it measures. Controlled sources are noiseless.
Eq_x q_x 0 o_x 0 1.5
Eq_col q_col q_x o_col 0 -1
Eq_f q_sum q_col xo_core.f 0 -0.5

* CX PROBES
* An AC current into x gives the capacitance on x besides Cin and Cf. A lone unit capacitor gives
* the corner's Cu, because cap_cmim moves with the corner and Cx is the small difference.
Ix_probe 0 o_x dc 0 ac 0
Xunit o_unit 0 cap_cmim w=19.97u l=19.97u
Runit o_unit 0 1G
Iunit_probe 0 o_unit dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option gmin=1e-15

* DIODE LEVELS FROM A READOUT
* The transient column gives the photodiode's signal and reset levels, and the open column then
* holds its photodiode at them. The open column waits in autozero with its chokes shorted,
* because a 1 MH choke stalls the transient's time step.
alter Lservo = 1e-9
alter Lhold = 1e-9
tran 2n 8.5u
meas tran diode_sig FIND v(diode) WHEN v(az_early)=0.5 FALL=1
let diode_rst = v(diode)[length(v(diode)) - 1]
set diode_sig = $&diode_sig
set diode_rst = $&diode_rst
let supply = v(vdd)[0]
set supply = $&supply
alter Lservo = 1e6
alter Lhold = 1e6

* The transient column's photodiode floats at its operating point, which needs the default gmin.
option gmin=1e-12
alter @Go_diode[gain] = 1e-12
alter @Vo_diode[acmag] = 1

* CX
* x floats above the chokes' corner with S_az, S_park and S_fb open and f held by S_ref. Cx is
* flat within 0.2% from 3 to 30 MHz, in the sampling loop's band, and falls above 100 MHz, where the
* switches' resistance hides part of it, so it is taken at 10 MHz.
alter Vo_amp dc = 0
alter Vo_az_early dc = 0
alter Vo_az dc = $supply
alter Vo_diode dc = $diode_sig
alter @Ix_probe[acmag] = 1
ac lin 1 10Meg 10Meg
let omega = 2 * pi * 10e6
let unit = real(imag(1 / v(o_unit)) / omega)
let ratio_col = v(o_col) / v(o_x)
let ratio_f = v(xo_core.f) / v(o_x)
let known = real(2 * unit * (1 - ratio_col) + unit * (1 - ratio_f))
let cx = real(imag(1 / v(o_x)) / omega) - known
alter @Ix_probe[acmag] = 0
let weight = 1.5 + cx / (2 * unit)
let cx_ff = cx * 1e15
let unit_ff = unit * 1e15
print cx_ff unit_ff > cx.txt
* measure.py repeats the arithmetic from the probe's phasors and refuses a Cx that differs
let x_re = real(v(o_x))
let x_im = imag(v(o_x))
let col_re = real(ratio_col)
let col_im = imag(ratio_col)
let f_re = real(ratio_f)
let f_im = imag(ratio_f)
let unit_re = real(v(o_unit))
let unit_im = imag(v(o_unit))
print x_re x_im col_re col_im f_re f_im unit_re unit_im > cx_probe.txt
set weight = $&weight
alter @Eq_x[gain] = $weight

* AUTOZERO
alter Vo_az_early dc = $supply
alter Vo_diode dc = $diode_sig
op
print v(o_out) v(o_x) v(xo_core.xota.tail) v(xo_core.xota.f1) v(xo_core.xota.f2) v(xo_core.xota.n1) v(xo_core.xota.n2) v(xo_core.vg12) > op_az.txt
let sink_current = @n.xo_side.xload.xsink1.nsg13_hv_nmos[ids] * 5
let reference_current = @n.xo_side.xload.xdiode1.nsg13_hv_nmos[ids] * 5
let diode_error = v(o_diode) - v(o_diode_level)
print sink_current reference_current diode_error > load_az.txt
noise v(q_sum) Vo_diode dec 20 1k 10G
setplot previous
wrdata noise_az.dat onoise_spectrum

* AMPLIFY
alter Vo_amp dc = $supply
alter Vo_az_early dc = 0
alter Vo_az dc = 0
alter Vo_diode dc = $diode_rst
alter Vservo dc = 0
op
print v(o_out) v(o_x) v(xo_core.xota.tail) v(xo_core.xota.f1) v(xo_core.xota.f2) v(xo_core.xota.n1) v(xo_core.xota.n2) v(xo_core.vg12) > op_amp.txt
let sink_current = @n.xo_side.xload.xsink1.nsg13_hv_nmos[ids] * 5
let reference_current = @n.xo_side.xload.xdiode1.nsg13_hv_nmos[ids] * 5
let diode_error = v(o_diode) - v(o_diode_level)
print sink_current reference_current diode_error > load_amp.txt
noise v(o_out) Vo_diode dec 20 1k 10G
setplot previous
wrdata noise_amp.dat onoise_spectrum
.endc
.end
