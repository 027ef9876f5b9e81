opamp_compare: comparator decisions of an op-amp at a small residual
* ------------------------------------------------------------------------------
* opamp_compare.sp    Op-amp comparator with its switches, D and readout
* ------------------------------------------------------------------------------

* ---- Supply, vcm and bias ------------------------------------------------------
Vdd  vdd  0 {vdd}
Vcm  vcms 0 0.9
Rcm  vcms vcm 1k
XCv1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
Xbias vcm ibias ibias2 itrim itrim2 vdd 0 misfit_bias
Xdb ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdt itrim2 itrim2 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.6 l=4 ad=1.62 as=1.62 pd=11.78 ps=11.78

* ---- Op-amp with its integrator switches ---------------------------------------
* Vres is the residual offset put in series with the non-inverting input.
Vres inp vcm dc 0
Xop inp inn out ibias itrim vdd 0 0 0 0 vdd vdd 0 misfit_opamp
Xiso vg inn shb sh vdd 0 misfit_tgate
Xsn  inn vcm sh shb vdd 0 misfit_tgate
Xsg  vg vcm sh shb vdd 0 misfit_tgate
Xaz  out inn az azb vdd 0 misfit_tgate
* D: 32 units (typed by ip/biquad_caps.py)
XCD1 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD2 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD3 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD4 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD5 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD6 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD7 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD8 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD9 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD10 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD11 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD12 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD13 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD14 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD15 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD16 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD17 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD18 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD19 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD20 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD21 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD22 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD23 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD24 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD25 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD26 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD27 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD28 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD29 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD30 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD31 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD32 vg out sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* ---- Readout chain as in misfit, with cal high ---------------------------------
* inv_1 stands in for the logic's input bridge.
Xro out az azb vdd 0 ro vdd 0 misfit_readout
Xr1 ro sh 0 0 vdd vdd ra sky130_fd_sc_hd__nand2_1
Xr2 ra 0 0 vdd vdd rb sky130_fd_sc_hd__inv_1
Xr3 rb 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_2
Xr4 cmp_n 0 0 vdd vdd nc sky130_fd_sc_hd__inv_1

* ---- Estimated loads, as in misfit ---------------------------------------------
Cwro  ro    0 2f
Cjra  ra    0 0.52f
Cjrb  rb    0 0.61f
Cjcmp cmp_n 0 0.51f

* ---- Phases: 8 cycles azr, 1 idle, 22 shorted ----------------------------------
Vaz  azs  0 pwl(0 {vdd} 1.6u {vdd} 1.601u 0)
Raz  azs  az 50
Vazb azbs 0 pwl(0 0 1.6u 0 1.601u {vdd})
Razb azbs azb 50
Vsh  shs  0 pwl(0 0 1.8u 0 1.801u {vdd})
Rsh  shs  sh 50
Vshb shbs 0 pwl(0 {vdd} 1.8u {vdd} 1.801u 0)
Rshb shbs shb 50

* ---- Offset in unity gain, then two decisions ----------------------------------
* The decision is read 20 cycles into shorted, where the logic's synchroniser takes it.
.save v(out) v(cmp_n) v(vcm) v(vdd)
.control
op
let vos = v(out) - v(vcm)
let vos_mv = abs(vos) * 1000
print vos_mv
let half = v(vdd) / 2
let above = 0.2m - vos
let below = -0.2m - vos
set half = "$&half"
set above = "$&above"
set below = "$&below"

* Positive residual: the output must rise, so cmp_n must read low
alter vres dc = $above
tran 1n 5.8u
meas tran level_above find v(cmp_n) at=5.8u
set level_above = "$&level_above"

* Negative residual: cmp_n must read high
alter vres dc = $below
tran 1n 5.8u
meas tran level_below find v(cmp_n) at=5.8u
let wrong_decisions = ($level_above gt $half) + (level_below lt $half)
print wrong_decisions
.endc
.end
