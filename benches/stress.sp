lemcds stress: one row of the column under a full-scale and an emptying flash
.include $ROOT/column/column.spice
.include $ROOT/column/cds.spice
.include $ROOT/benches/include/column_line.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/drive_pwl.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ROW
* A 10 us row: reset in sleep, exposure, wake at 2.5 us, readout, and sleep again from 5.5 us.
.param t_prereset=0.2u t_flash=0.8u t0=2.5u t_wake=2.5u t_end=5.5u
.param i_flash=3.2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FULL-SCALE FLASH
* about 250 mV at the column, the top of the output range
echo "stress flash full"
save $probes
tran 1n 10u
wrdata stress_full.dat $probes

* EMPTYING FLASH
* 100 fC on the 10 fF photodiode, about four times what empties it from its reset level
alterparam i_flash = 100n
reset
echo "stress flash empty"
save $probes
tran 1n 10u
wrdata stress_empty.dat $probes
.endc
.end
