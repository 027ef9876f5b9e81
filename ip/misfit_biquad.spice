* ------------------------------------------------------------------------------
* misfit_biquad.spice    Fleischer-Laker biquad core with calibration switches
* ------------------------------------------------------------------------------
* Hand-written but for the capacitor section, which ip/biquad_caps.py types.
.subckt misfit_biquad vin vout v1 vcm p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b
+ azr azr_b shorted shorted_b
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ cal ibias1 ibias2 itrim1 itrim2 vdd vss

* ---- Integrator 1 (transfers in p2, holds in p1) ------------------------------
Xoa1 vcm n1 v1 ibias1 itrim1 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 cal vdd vss misfit_opamp
Xiso1 vg1 n1 shorted_b shorted vdd vss misfit_tgate
Xsn1  n1 vcm shorted shorted_b vdd vss misfit_tgate
Xsg1  vg1 vcm shorted shorted_b vdd vss misfit_tgate
Xaz1  v1 n1 azr azr_b vdd vss misfit_tgate

* ---- Integrator 2 (transfers in p1, holds in p2) ------------------------------
Xoa2 vcm n2 vout ibias2 itrim2 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 cal vdd vss misfit_opamp
Xiso2 vg2 n2 shorted_b shorted vdd vss misfit_tgate
Xsn2  n2 vcm shorted shorted_b vdd vss misfit_tgate
Xsg2  vg2 vcm shorted shorted_b vdd vss misfit_tgate
Xaz2  vout n2 azr azr_b vdd vss misfit_tgate

* ---- Right plates of G and A (early phases) -----------------------------------
* G and A share one plate, so each switch's charge lands on 2.1 pF and cancels
* over a cycle. Only the vg-side switch drives its clamp.
Xr1c r1 vcm vss p1_b vdd vss misfit_tgate_vg
Xr1g r1 vg1 p2  p2_b vdd vss misfit_tgate_vg

* ---- Right plates of C and F (early phases) -----------------------------------
Xr2g r2 vg2 p1  p1_b vdd vss misfit_tgate_vg
Xr2c r2 vcm vss p2_b vdd vss misfit_tgate_vg

* ---- Left plates (delayed phases) ---------------------------------------------
XlGi gl vin  p1d p1d_b vdd vss misfit_tgate
XlGc gl vcm  p2d p2d_b vdd vss misfit_tgate
XlAc al vcm  p1d p1d_b vdd vss misfit_tgate
XlAo al vout p2d p2d_b vdd vss misfit_tgate
XlCc cl vcm  p1d p1d_b vdd vss misfit_tgate
XlCv cl v1   p2d p2d_b vdd vss misfit_tgate
XlFo fl vout p1d p1d_b vdd vss misfit_tgate
XlFc fl vcm  p2d p2d_b vdd vss misfit_tgate

* ---- Capacitor arrays (typed by ip/biquad_caps.py) -----------------------------
* G: 7 units
XCG1 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG2 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG3 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG4 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG5 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG6 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG7 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* A: 7 units
XCA1 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA2 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA3 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA4 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA5 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA6 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA7 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* D: 32 units
XCD1 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD2 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD3 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD4 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD5 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD6 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD7 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD8 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD9 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD10 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD11 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD12 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD13 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD14 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD15 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD16 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD17 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD18 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD19 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD20 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD21 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD22 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD23 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD24 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD25 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD26 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD27 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD28 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD29 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD30 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD31 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD32 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* C: 9 units
XCC1 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC2 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC3 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC4 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC5 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC6 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC7 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC8 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC9 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* F: 9 units
XCF1 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF2 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF3 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF4 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF5 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF6 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF7 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF8 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF9 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* B: 16 units
XCB1 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB2 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB3 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB4 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB5 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB6 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB7 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB8 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB9 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB10 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB11 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB12 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB13 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB14 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB15 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB16 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* ---- End of capacitor arrays ---------------------------------------------------

* ---- Estimated wire loads ------------------------------------------------------
* Bottom plates add about 2 % of their array to substrate, beside the routing.
Cwv1   v1   vss 120f
Cwvout vout vss 80f
Cwvg1  vg1  vss 20f
Cwvg2  vg2  vss 20f
Cwn1   n1   vss 5f
Cwn2   n2   vss 5f
Cwr1   r1   vss 15f
Cwr2   r2   vss 15f
Cwgl   gl   vss 30f
Cwal   al   vss 30f
Cwcl   cl   vss 40f
Cwfl   fl   vss 40f
Cwvcm  vcm  vss 50f
.ends misfit_biquad
