lemcds column: pixel reset, exposure and readout under the sequencer, then an over-range row
.include $ROOT/column/column.spice
.include $ROOT/column/cds.spice
.include $ROOT/benches/include/column_line.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/sequencer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ROWS
* Row 1 resets the pixel, row 2 reads a normal exposure, row 3 an emptied photodiode, and row 4
* a normal one again. start is held for 0.5 us, so each row ends one clock after valid.
* The sequencer's reset is asserted in the middle of row 5's pixel reset pulse and released
* 2 us later, and row 6 reads the same exposure as row 4.
.param t_flash=3u i_flash=4n
Vstart seq_start_a 0 PWL(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0
+ 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0
+ 10u 0 10.001u {vdd} 10.5u {vdd} 10.501u 0
+ 15u 0 15.001u {vdd} 15.5u {vdd} 15.501u 0
+ 20u 0 20.001u {vdd} 20.5u {vdd} 20.501u 0
+ 25u 0 25.001u {vdd} 25.5u {vdd} 25.501u 0)
Vrst_n seq_rst_n_a 0 PWL(0 0 0.1u 0 0.101u {vdd} 21.2u {vdd} 21.201u 0 23.2u 0 23.201u {vdd})

* FURTHER FLASHES
* Normal flashes before rows 4 and 6. The 100 fC flash before row 3 empties the photodiode, which
* then sits on the reset device's anti-blooming clamp until the flash ends.
Iphoto_more diode 0 PWL(0 0 8u 0 8.01u 100n 9.01u 100n 9.02u 0 13u 0 13.01u 4n 14.01u 4n 14.02u 0
+ 23.5u 0 23.51u 4n 24.51u 4n 24.52u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(seq_rst_n_a) v(diode) v(az_early) v(valid) v(col) v(out) v(vref) v(xcolumn.x) v(xcolumn.xopen.xpixel_side.rst_hv) v(xcolumn.xopen.xpixel_side.sel_hv)
* The sequencer's outputs are undefined in the operating point, which then fails to converge at
* some corners, so the run starts from zero with every supply applied and the sequencer in reset.
* The time step is held to 1 ns: the cosimulated sequencer cannot step back, and a longer step
* that ngspice rejects at a clock edge left the two out of step and stopped the run.
tran 2n 28.5u 0 1n uic
let x = v(xcolumn.x)
let rst_hv = v(xcolumn.xopen.xpixel_side.rst_hv)
let sel_hv = v(xcolumn.xopen.xpixel_side.sel_hv)
let rst_n = v(seq_rst_n_a)
wrdata column.dat rst_n v(diode) v(az_early) v(valid) v(col) v(out) v(vref) x rst_hv sel_hv
.endc
.end
