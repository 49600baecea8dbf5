lemcds power: one row under the sequencer, then 10 us of sleep
.include $ROOT/column/column.spice
.include $ROOT/column/cds.spice
.include $ROOT/benches/include/column_line.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/sequencer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_flash=0.2u i_flash=2n
Vstart seq_start_a 0 PWL(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0)
Vrst_n seq_rst_n_a 0 PWL(0 0 0.1u 0 0.101u {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(valid) i(Vdd) i(Vpix)
* The sequencer's outputs are undefined in the operating point, which then fails to converge at
* some corners, so the run starts from zero with every supply applied and the sequencer in reset.
* The time step is held to 0.5 ns: the cosimulated sequencer cannot step back, and a longer step
* that ngspice rejects at a clock edge left the two out of step and stopped the run (at 1 ns, at
* ff_hot, once the rst driver's low level moved to vdd).
tran 2n 13u 0 0.5n uic
let idd = -i(Vdd)
let ipix = -i(Vpix)
wrdata power.dat v(pd) v(valid) idd ipix
.endc
.end
