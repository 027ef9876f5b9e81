tgate_vg_ron: right-plate switch on-resistance about vcm
* ------------------------------------------------------------------------------
* tgate_vg_ron.sp    Right-plate switch on-resistance, 0.85 V to 0.95 V
* ------------------------------------------------------------------------------

* ---- Supply and gate drive ------------------------------------------------------
* The clamp is off, as in the vcm-side switches, which makes the figure the worst
* of the two uses.
Vdd  vdd  0 {vdd}
Ven  en   0 0
Venb en_b 0 0

* ---- Switch with 10 mV across ----------------------------------------------------
* A right plate rests on vcm or on its virtual ground at the ends of a phase, and
* vcm dips by up to 75 mV at the phase edges.
Va a 0 0.9
Vb b a -0.01
Xdut a b en en_b vdd 0 misfit_tgate_vg

* ---- Sweep ------------------------------------------------------------------------
.control
dc Va 0.85 0.95 0.01
let ron = 0.01/abs(i(Vb))
let ron_kohm = vecmax(ron)/1000
print ron_kohm
.endc
.end
