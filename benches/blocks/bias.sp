* bias start-up from power-down and reference currents

.param release=1u

* SUPPLIES
Vddbias vddbias 0 {vdd}
Vddload vddload 0 {vdd}

* BIAS
Vpd pd 0 pwl(0 {vdd} {release-0.5n} {vdd} {release+0.5n} 0)
Xbias vbp vbn iref pd vddbias 0 bias

* vbp LOADS
* OTA tail 24 units, OTA load 8 units, tracking bias 1 unit, all L = 2 um
Xtail tail vbp vddload vddload sg13_lv_pmos w=48u l=2u ng=24
Vtail tail 0 0.6
Xload load vbp vddload vddload sg13_lv_pmos w=16u l=2u ng=8
Vload load 0 0.6
Xunit unit vbp vddload vddload sg13_lv_pmos w=2u l=2u ng=1
Vunit unit 0 0.6
Xwvbp vbp 0 cparasitic c=15f

* COLUMN LOAD DIODE
Viref iref diode 0
Xdiode diode diode 0 0 sg13_hv_nmos w=7.5u l=2u
Xwiref iref 0 cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbp i(Vunit) i(Viref) i(Vddbias)
tran 1n 11.01u
wrdata bias.dat v(vbp) i(Vunit) i(Viref) i(Vddbias)
.endc
.end
