lemcds core_gain: CDS gain of the drawn core alone from readouts with column steps of 50 and 250 mV
.include $ROOT/benches/include/drive_pwl.spice
.include $ROOT/benches/include/column_line.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_prereset=0.2u t0=1u t_wake=1u t_end=8u
.param step=0.25

* CORE UNDER TEST
* ota_out and out are joined as the strap in the level above joins them.
Xcore col x out out vcm vref vbp pd park az_early az amp vdd 0 core

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm_source vcm_source 0 0.30
Rcm vcm_source vcm 1k
Ccm vcm 0 10p
Vref_source vref_source 0 0.80
Rref vref_source vref 1k
Cref vref 0 10p

* BIAS REFERENCE
* 3 uA into three units of the bias cell's PMOS diode, as the bias cell makes vbp
Xdiode1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
Xdiode2 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
Xdiode3 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
Ireference vbp 0 3u

* COLUMN SOURCE
* The column moves from its signal level to its reset level while the pixel is reset, through
* about the follower's output resistance, into the column line.
Vcolumn col_source 0 PWL(0 1.5 {t0 + 0.95u} 1.5 {t0 + 1.0u} {1.5 + step})
Rcolumn col_source col 20k
Xline col 0 column_line

* NEXT STAGE
Xnext out 0 cap_cmim w=18.2u l=18.2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(az_early) v(amp) v(col) v(out)

* LARGE STEP
tran 2n 7.5u
wrdata gain_large.dat v(pd) v(az_early) v(amp) v(col) v(out)

* SMALL STEP
alterparam step = 0.05
reset
tran 2n 7.5u
wrdata gain_small.dat v(pd) v(az_early) v(amp) v(col) v(out)
.endc
.end
