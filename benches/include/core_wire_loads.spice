* Estimated wire loads of the core's routes, for benches that simulate the core's schematic.
* The extraction of the drawn core replaces them everywhere else.
.subckt core_wire_loads x f out ota_out vg12 n1 n2 tail f1 f2 nb vss

* CDS LEVEL
Xwx x vss cparasitic c=3f
Xwf f vss cparasitic c=4f
Xwout out vss cparasitic c=8f
Xwvg12 vg12 vss cparasitic c=9f

* OTA
Xwn1 n1 vss cparasitic c=6f
Xwn2 n2 vss cparasitic c=4f
Xwtail tail vss cparasitic c=5f
Xwota ota_out vss cparasitic c=6f
Xwf1 f1 vss cparasitic c=4f
Xwf2 f2 vss cparasitic c=4f
Xwnb nb vss cparasitic c=3f
.ends
