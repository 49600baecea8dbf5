lemcds supply: out at valid with 10 mV of 1 MHz ripple on vdd or vpix, against a clean readout
.include $ROOT/column/column.spice
.include $ROOT/column/cds.spice
.include $ROOT/benches/include/column_line.spice
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/drive_pwl.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_prereset=0.2u t_flash=0.8u t0=2.5u t_wake=2.5u t_end=20u
.param i_flash=3.2n

* SUPPLIES WITH RIPPLE
* benches/include/supplies.spice is not included, because its sources are flat. The ripple runs
* from time zero, and its phase is counted at pd release (t_wake). The logic buffers in
* drive_pwl.spice keep their own clean source on vdd_logic.
.param f_ripple=1Meg ripple_vdd=0 ripple_vpix=0 phase=0
.param phase_source={phase - 360 * f_ripple * t_wake}
Vdd vdd 0 DC {vdd} SIN({vdd} {ripple_vdd} {f_ripple} 0 0 {phase_source})
Vpix vpix 0 DC {vpix} SIN({vpix} {ripple_vpix} {f_ripple} 0 0 {phase_source})

* REFERENCES THROUGH THEIR SOURCE IMPEDANCE
* as in benches/include/supplies.spice
Vcm_source vcm_source 0 0.30
Rcm vcm_source vcm 1k
Ccm vcm 0 10p
Vref_source vref_source 0 0.80
Rref vref_source vref 1k
Cref vref 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(az_early) v(amp) v(col) v(out) v(vdd) v(vpix) v(vdd_logic)

* CLEAN READOUT
* Run to amp + 5 us, so the readout's own guards see the settled column and output.
tran 2n 8.5u
wrdata supply_clean.dat v(pd) v(az_early) v(amp) v(col) v(out) v(vdd) v(vpix) v(vdd_logic)

* RIPPLE ON VDD
* valid is 1.9 us after pd release, so the rippled runs stop 0.6 us later.
alterparam ripple_vdd = 0.01
foreach angle 0 90 180 270
  alterparam phase = $angle
  reset
  save v(pd) v(az_early) v(amp) v(col) v(out) v(vdd) v(vpix) v(vdd_logic)
  tran 2n 5u
  wrdata supply_vdd_{$angle}.dat v(pd) v(az_early) v(amp) v(col) v(out) v(vdd) v(vpix) v(vdd_logic)
end

* RIPPLE ON VPIX
alterparam ripple_vdd = 0
alterparam ripple_vpix = 0.01
foreach angle 0 90 180 270
  alterparam phase = $angle
  reset
  save v(pd) v(az_early) v(amp) v(col) v(out) v(vdd) v(vpix) v(vdd_logic)
  tran 2n 5u
  wrdata supply_vpix_{$angle}.dat v(pd) v(az_early) v(amp) v(col) v(out) v(vdd) v(vpix) v(vdd_logic)
end
.endc
.end
