.subckt core col x out ota_out vcm vref vbp pd park az_early az amp vdd vss

* CAPACITORS, OTA AND ITS TRACKING BIAS
Xcap col x f vss cdscap
Xota vcm x ota_out vbp vg12 pd vdd vss ota
Xtrack vg12 vbp pd vdd vss trackbias

* SWITCHES
Xsaz x out az_early vdd vss tgate
Xsref f vref az vdd vss tgate
Xsfb f out amp vdd vss tgate
* x is held at vcm through sleep and early wake, so the column line parking and waking
* cannot pull it below ground. S_park opens while S_az is still closed, so its charge
* injection is removed by the loop and it can use the low-leakage tgate_x.
Xspark x vcm park vdd vss tgate_x
.ends
