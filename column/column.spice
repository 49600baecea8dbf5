.subckt lemcds_column vdd vpix vss vcm vref pd park rst sel az_early az amp out col diode
Xopen vdd vpix vss vcm vref pd park rst sel az_early az amp out out x col diode lemcds_column_open
.ends

* ota_out and x are pins of this variant for the loop and noise benches. lemcds_column joins
* ota_out to out.
.subckt lemcds_column_open vdd vpix vss vcm vref pd park rst sel az_early az amp out ota_out x
+ col diode
Xpixel_side vdd vpix vss vbp pd park rst sel col diode lemcds_pixel_side
Xcds col out ota_out x vcm vref vbp pd park az_early az amp vdd vss lemcds_cds_open
.ends

* The bias and the pixel side of the column, without the CDS stage. The open-column benches place
* it beside the core itself, because signoff maps probes of the core's inner nets onto its
* extraction only below an instance that the deck places.
.subckt lemcds_pixel_side vdd vpix vss vbp pd park rst sel col diode

* BIAS
Xbias vbp vbn iref pd vdd vss bias

* PIXEL SIDE
Xlsrst rst rst_hv vdd vpix vss lshv_rst
Xlssel sel sel_hv vdd vpix vss lshv
Xpix vpix rst_hv sel_hv diode col vss pixel3t
Xload col iref park pd vpix vdd vss colload

* WIRE LOADS
Xwvbp vbp vss cparasitic c=15f
Xwiref iref vss cparasitic c=20f
Xwrst rst_hv vss cparasitic c=10f
Xwsel sel_hv vss cparasitic c=10f
.ends
