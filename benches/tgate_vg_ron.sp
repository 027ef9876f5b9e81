tgate_vg_ron: right-plate switch on-resistance at vcm
* ------------------------------------------------------------------------------
* tgate_vg_ron.sp    Right-plate switch on-resistance at 0.9 V
* ------------------------------------------------------------------------------

* ---- Supply and gate drive ------------------------------------------------------
Vdd  vdd  0 {vdd}
Ven  en   0 {vdd}
Venb en_b 0 0

* ---- Switch with 10 mV across ----------------------------------------------------
Va a 0 0.9
Vb b a -0.01
Xdut a b en en_b vdd 0 misfit_tgate_vg

* ---- Operating point --------------------------------------------------------------
.control
op
let ron_kohm = 0.01/abs(i(Vb))/1000
print ron_kohm
.endc
.end
