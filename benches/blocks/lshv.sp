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
Xload_reset 0 out 0 0 sg13_hv_nmos w=0.555u l=0.5u ng=1
Xload_select 0 out 0 0 sg13_hv_nmos w=1.17u l=0.5u ng=1
Xwire out 0 cparasitic c=10f

* RESET ROW DRIVER
* Low level on vdd, loaded by one pixel's reset gate plus 10 fF of row wire. Its own input
* resistor and supply sources keep the two shifters' edges and idle currents apart.
Vvdd_rst vdd_rst 0 {vdd}
Vvpix_rst vpix_rst 0 {vpix}
Rin_rst in_source in_rst 1k
Xshifter_rst in_rst out_rst vdd_rst vpix_rst 0 lshv_rst
Xload_rst 0 out_rst 0 0 sg13_hv_nmos w=0.555u l=0.5u ng=1
Xwire_rst out_rst 0 cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in out in_rst out_rst vvdd#branch vvpix#branch vvdd_rst#branch vvpix_rst#branch
tran 0.1n 4u
wrdata lshv.dat v(in) v(out) v(in_rst) v(out_rst) vvdd#branch vvpix#branch vvdd_rst#branch vvpix_rst#branch
.endc
.end
