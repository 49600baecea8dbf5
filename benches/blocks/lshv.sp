lshv block bench

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvpix vpix 0 {vpix}

* INPUT
* 1.2 V logic edges of 1 ns through a 1 kOhm source impedance
Vin in_source 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
Rin in_source in 1k

Xshifter in out vdd vpix 0 lshv

* ROW GATE LOAD
* gates of one pixel's reset and select devices, channel on vss, plus 10 fF of row wire
Xload_reset 0 out 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
Xload_select 0 out 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Xwire out 0 cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in out vvdd#branch vvpix#branch
tran 0.1n 4u
wrdata lshv.dat v(in) v(out) vvdd#branch vvpix#branch
.endc
.end
