lemcds power: a pixel reset row, then an in-range readout under the sequencer, then 10 us of sleep
.include $ROOT/column/column.spice
.include $ROOT/column/cds.spice
.include $ROOT/benches/include/column_line.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/sequencer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ROWS
* Row 1 resets the pixel from the 1 V that column_bench.spice starts it at, and reads over range.
* The 3.5 fC flash between the rows takes the photodiode below its reset level, and row 2, the
* measured one, reads it as a column step within the 0 to 250 mV input range (239 mV at tt,
* 232 mV at ff_hot), so the follower conducts at both samples and out stays in its range.
* start is held for 0.5 us, so each row ends one clock after valid.
.param t_flash=3.5u i_flash=3.5n
Vstart seq_start_a 0 PWL(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0
+ 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0)
Vrst_n seq_rst_n_a 0 PWL(0 0 0.1u 0 0.101u {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(valid) v(az_early) v(col) v(out) i(Vdd) i(Vpix)
* The sequencer's outputs are undefined in the operating point, which then fails to converge at
* some corners, so the run starts from zero with every supply applied and the sequencer in reset.
* The time step is held to 0.5 ns: the cosimulated sequencer cannot step back, and a longer step
* that ngspice rejects at a clock edge left the two out of step and stopped the run (at 1 ns, at
* ff_hot, once the rst driver's low level moved to vdd).
tran 2n 17.5u 0 0.5n uic
let idd = -i(Vdd)
let ipix = -i(Vpix)
wrdata power.dat v(pd) v(valid) v(az_early) v(col) v(out) idd ipix
.endc
.end
