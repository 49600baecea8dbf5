OTA open-loop DC gain

.param vcm=0.3 target=0.3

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
* 0.5 pF next stage plus the CDS feedback path in amplify
XCL out vss cap_cmim w=23.8u l=23.8u

* DC SERVO
* A 1 MH choke from out, through the source that sets out - inn, holds inn at DC, so out sits at
* the target plus the OTA offset. A resistor cannot serve. 1 MOhm loads the OTA's output
* resistance of a few hundred kilohms and read the gain 1.7 to 2.7 dB low, and 1 TOhm would drop
* 30 mV with the input pair's gate leakage of about 30 pA. The gain is read at 10 Hz, where the
* choke's 63 MOhm of reactance costs under 0.001 dB (0.013 dB at 1 Hz, out 0.80 V, tt).
Vset out servo {target-vcm}
Lservo servo inn 1Meg

* AC DRIVE
* 1 F passes the drive to inn (16 mOhm at 10 Hz) and leaves the servo alone at DC.
Cservo inn drive 1
Vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 030 080
  let target = $level / 100
  alterparam target = $&target
  reset
  op

  * OPERATING POINT
  * measure.py checks out and every device of the signal path, and prints each device's margin
  print v(out) > ota_op_{$level}.txt
  foreach device xm1a xm1b xm2a xm2b xm5 xm7 xm13 xm14 xm18
    let vds = abs(@n.xota.{$device}.nsg13_lv_pmos[vds])
    let vdss = abs(@n.xota.{$device}.nsg13_lv_pmos[vdss])
    echo "$device $&vds $&vdss" >> ota_devices_{$level}.txt
  end
  foreach device xm3a xm3b xm4a xm4b xm6 xm15 xm16 xm17
    let vds = @n.xota.{$device}.nsg13_lv_nmos[vds]
    let vdss = @n.xota.{$device}.nsg13_lv_nmos[vdss]
    echo "$device $&vds $&vdss" >> ota_devices_{$level}.txt
  end

  * OPEN-LOOP GAIN
  ac dec 10 10 10k
  let out_re = real(v(out))
  let out_im = imag(v(out))
  let inn_re = real(v(inn))
  let inn_im = imag(v(inn))
  wrdata ota_{$level}.dat out_re out_im inn_re inn_im
end
.endc
.end
