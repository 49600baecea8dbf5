.subckt lemcds_column vdd vpix vss vcm vref pd park rst sel az_early az amp out col diode
Xopen vdd vpix vss vcm vref pd park rst sel az_early az amp out out x col diode lemcds_column_open
.ends

* ota_out and x are pins of this variant for the loop and noise benches. lemcds_column joins
* ota_out to out.
.subckt lemcds_column_open vdd vpix vss vcm vref pd park rst sel az_early az amp out ota_out x
+ col diode

* BIAS
Xbias vbp vbn iref pd vdd vss bias

* PIXEL SIDE
Xlsrst rst rst_hv vdd vpix vss lshv
Xlssel sel sel_hv vdd vpix vss lshv
Xpix vpix rst_hv sel_hv diode col vss pixel3t
Xload col iref park pd vpix vdd vss colload

* CDS STAGE
Xcds col out ota_out x vcm vref vbp pd park az_early az amp vdd vss lemcds_cds_open

* WIRE LOADS
Xwvbp vbp vss cparasitic c=15f
Xwiref iref vss cparasitic c=20f
Xwrst rst_hv vss cparasitic c=10f
Xwsel sel_hv vss cparasitic c=10f
.ends
