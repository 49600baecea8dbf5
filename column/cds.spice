.subckt lemcds_cds col out vcm vref vbp pd park az_early az amp vdd vss
Xopen col out out x vcm vref vbp pd park az_early az amp vdd vss lemcds_cds_open
.ends

* The OTA output (ota_out) and the summing node (x) are pins of this variant, so that a bench
* can break the loop at the output and hold x at DC. lemcds_cds joins ota_out to out, which in
* silicon is a strap of under 2 um between two pins of the drawn core.
.subckt lemcds_cds_open col out ota_out x vcm vref vbp pd park az_early az amp vdd vss
Xcore col x out ota_out vcm vref vbp pd park az_early az amp vdd vss core
.ends
