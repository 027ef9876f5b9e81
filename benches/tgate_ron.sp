tgate_ron: transmission-gate on-resistance
* ------------------------------------------------------------------------------
* tgate_ron.sp    Switch on-resistance over the signal range
* ------------------------------------------------------------------------------

* ---- Supply and gate drive ------------------------------------------------------
Vdd  vdd  0 {vdd}
Ven  en   0 {vdd}
Venb en_b 0 0

* ---- Switch with 10 mV across ----------------------------------------------------
Va a 0 0.9
Vb b a -0.01
Xdut a b en en_b vdd 0 misfit_tgate

* ---- Sweep ------------------------------------------------------------------------
* The 10 mV step keeps the sharp peak near mid-supply, which a coarse grid misses.
.control
dc Va 0.5 1.3 0.01
let ron = 0.01/abs(i(Vb))
let ron_kohm = vecmax(ron)/1000
print ron_kohm
.endc
.end
