Tracking bias and OTA stability

.param vcm=0.3 cload=0.85p
.param cside={sqrt(cload/1.5e-15)*1e-6}

* SUPPLIES AND CONTROL
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}
Vss vss 0 0
Vpd pd 0 0

* BIAS
* the bias cell, with its reference current into a column load's diodes
Xbias vbp vbn iref pd vdd vss bias
Xrefload iref iref vss vss sg13_hv_nmos w=7.5u l=2u ng=5

* COMMON MODE
Vcm cmsource 0 {vcm}
Rcm cmsource inp 1k
Ccm inp 0 10p

* OTA UNDER TEST
XOTA inp inn out vbp vg12 pd vdd vss ota
XTB vg12 vbp pd vdd vss trackbias

* LOAD
XCL out vss cap_cmim w={cside} l={cside}

* DC SERVO
* Unity feedback at DC through 1 MOhm, open above a microhertz. The AC
* drive at inn breaks the loop at the input.
Rservo out inn 1Meg
Cservo inn drive 1
Vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out inn vg12 cmsource
foreach load 0.85p 1.8p
  alterparam cload=$load
  reset
  op

* OPERATING POINT
  let gm6 = @n.xota.xm6.nsg13_lv_nmos[gm]
  let g12 = @n.xota.xm12.nsg13_lv_nmos[gds]
  let m9_vdsat = abs(@n.xtb.xm9.nsg13_lv_pmos[vdss])
  print v(out) v(cmsource) v(vg12) gm6 g12 m9_vdsat > trackbias_op_{$load}.txt
  foreach device xm1a xm1b xm2a xm2b xm5 xm7 xm13 xm14 xm18
    let vds = abs(@n.xota.{$device}.nsg13_lv_pmos[vds])
    let vdss = abs(@n.xota.{$device}.nsg13_lv_pmos[vdss])
    echo "$device $&vds $&vdss" >> trackbias_devices_{$load}.txt
  end
  foreach device xm3a xm3b xm4a xm4b xm6 xm15 xm16 xm17
    let vds = @n.xota.{$device}.nsg13_lv_nmos[vds]
    let vdss = @n.xota.{$device}.nsg13_lv_nmos[vdss]
    echo "$device $&vds $&vdss" >> trackbias_devices_{$load}.txt
  end

* LOOP GAIN
  ac dec 40 1 1g
  let out_re = real(v(out))
  let out_im = imag(v(out))
  let inn_re = real(v(inn))
  let inn_im = imag(v(inn))
  wrdata trackbias_{$load}.dat out_re out_im inn_re inn_im
end
.endc
.end
