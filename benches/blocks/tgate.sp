* tgate on-resistance over the signal range and off leakage

* SUPPLIES
Vdd vdd 0 {vdd}
Vddoff vddoff 0 {vdd}

* CLOSED SWITCH
* b follows a at 1 mV, so the sweep reads the conductance at V_DS near zero
Xon a b enon vdd 0 tgate
Venon enon 0 {vdd}
Va a 0 0.55
Vab b a 1m

* OPEN SWITCHES, BOTH DIRECTIONS
Xoff1 c1 d1 0 vddoff 0 tgate
Vc1 c1 0 0.85
Vd1 d1 0 0.25
Xoff2 c2 d2 0 vddoff 0 tgate
Vc2 c2 0 0.25
Vd2 d2 0 0.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save a i(Vab) i(Vd1) i(Vd2) i(Vddoff)

* ON-RESISTANCE
dc Va 0.25 0.85 0.005
wrdata tgate_on.dat v(a) i(Vab)

* OFF LEAKAGE
op
print i(Vd1) i(Vd2) i(Vddoff) > tgate_off.txt
.endc
.end
