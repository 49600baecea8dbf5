lshv power-up bench: pixel supply current with the core supply absent

.param t_ramp=20n

* SUPPLIES
* vpix ramps at 0.2 us while vdd is still at 0 V. vdd arrives at 3 us, after the measurement.
Vvpix vpix 0 pwl(0 0 0.2u 0 {0.2u + t_ramp} {vpix})
Vvdd vdd 0 pwl(0 0 3u 0 3.1u {vdd})

* INPUTS
* The sequencer's buffers run from vdd, so their outputs are low until vdd arrives. A pulse at
* 4 us shows that both shifters still work once it has.
Vin in_source 0 pwl(0 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
Rrst in_source rst 1k
Rsel in_source sel 1k

* BOTH SHIFTERS OF THE COLUMN
Xshift_rst rst rst_hv vdd vpix 0 lshv_rst
Xshift_sel sel sel_hv vdd vpix 0 lshv

* ROW GATE LOADS
* reset and select gates of one pixel each, plus 10 fF of row wire
Xload_reset 0 rst_hv 0 0 sg13_hv_nmos w=0.555u l=0.5u ng=1
Xwire_reset rst_hv 0 cparasitic c=10f
Xload_select 0 sel_hv 0 0 sg13_hv_nmos w=1.17u l=0.5u ng=1
Xwire_select sel_hv 0 cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rst_hv sel_hv vvpix#branch
foreach ramp 20n 100n
  alterparam t_ramp = $ramp
  reset
  tran 0.1n 6u
  wrdata lshv_powerup_{$ramp}.dat v(rst_hv) v(sel_hv) vvpix#branch
end
.endc
.end
