.subckt ota inp inn out vbp vg12 pd vdd vss

* INPUT PAIR
* gm/ID 16 at 12 uA a side, gm1 190 uS. L 0.26 um keeps W small, because the gate overlap of the
* inn side leaks into x (about 30 pA at ff, 70 C here, 87 pA at L 1 um) and out droops by that
* current over Cf. Each unit is drawn as two fingers round its own drain, so the units of the
* common-centroid row share their tail diffusions and f1 and f2 carry half the drain junction.
XM1A tail inn f2 vdd sg13_lv_pmos w=4.53u l=0.26u ng=2
XM1B tail inn f2 vdd sg13_lv_pmos w=4.53u l=0.26u ng=2
XM2A tail inp f1 vdd sg13_lv_pmos w=4.53u l=0.26u ng=2
XM2B tail inp f1 vdd sg13_lv_pmos w=4.53u l=0.26u ng=2

* CASCODES
* gm/ID 14 at 1 uA, L 0.5 um for the least capacitance at f1 and f2.
* The gates sit on vss, so f1 and f2 rest one V_SG13 above vss, about 0.5 to 0.6 V. gm/ID 14 puts
* that level between the input pair's and the cascode's saturation limits at every corner.
XM13 n2 vss f2 vdd sg13_lv_pmos w=0.91u l=0.5u ng=1
XM14 n1 vss f1 vdd sg13_lv_pmos w=0.91u l=0.5u ng=1

* BLEED SINKS
* The sinks take 11 uA of each side's 12 uA below the cascodes, so the mirror runs at 1 uA and its
* output conductance, the first stage's limit on sg13_lv, drops about ninefold. The mirror current is
* what the sinks leave of half the tail, so an error in the sink current comes back eleven times
* larger in the mirror. Keep the bias branch wide for that reason.
* gm/ID 6 at 11 uA for low noise, L 4 um. W is eleven 1 uA units of 0.213 um, which the kit's
* PCell cannot draw as fingers (no contacts under 0.3 um off the 10 nm grid), so six 0.39 um
* fingers are drawn.
XM15 f2 nb vss vss sg13_lv_nmos w=2.34u l=4u ng=6
XM16 f1 nb vss vss sg13_lv_nmos w=2.34u l=4u ng=6
* four of the sinks' units at 4 uA, 0.852 um rounded onto the kit's grid, drawn as two fingers
* for the same reason
XM17 nb nb vss vss sg13_lv_nmos w=0.85u l=4u ng=2
* four units of vbp, 4 uA, gm/ID 11.6
XM18 nb vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* MIRROR
* gm/ID 15 at 0.5 uA, L 2 um (fT 180 MHz). The gate node then sits near V_GS6, which leaves room
* for XM13.
XM3A n2 n2 vss vss sg13_lv_nmos w=0.52u l=2u ng=1
XM3B n2 n2 vss vss sg13_lv_nmos w=0.52u l=2u ng=1
XM4A n1 n2 vss vss sg13_lv_nmos w=0.52u l=2u ng=1
XM4B n1 n2 vss vss sg13_lv_nmos w=0.52u l=2u ng=1

* TAIL
* 24 units of vbp, 24 uA, gm/ID 11.6
XM5 tail vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=24

* SECOND STAGE
* gm/ID 15 at 8 uA, gm6 120 uS, 1.05 um fingers as in the M10 replica
XM6 out n1 vss vss sg13_lv_nmos w=8.4u l=2u ng=8
* 8 units of vbp, 8 uA, gm/ID 11.6
XM7 out vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=8

* COMPENSATION
* triode at V_DS 0, 6 times M11, G12 69 uS (R12 14.5 kOhm) at M11's overdrive (gm/ID 10).
* Six fingers of M11's 0.4 um, so that the two match.
XM12 n1 vg12 nz vss sg13_lv_nmos w=2.4u l=2u ng=6
* 1.5 pF, bottom plate on the driven output
XCC nz out cap_cmim w=31.6u l=31.6u

* POWER-DOWN CLAMPS
* minimum size at L 0.5 um for low leakage. out gets no clamp, because the sleeping column
* parks it at vcm through S_az and the summing node.
XM20 n1 pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XM21 n2 pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XM22 nb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends
