* ------------------------------------------------------------------------------
* adc_load.inc    Sampling input of the next-stage ADC
* ------------------------------------------------------------------------------
* The ADC samples its 1 pF capacitor from vout in p2 with its bottom plate on its
* own reference, opens the bottom plate first and resets both plates in p1. Its
* phases come from the bench clock: reset 21-70 ns, bottom 21-185 ns, top
* 115-210 ns of every 200 ns period.
* The bottom plate opens 15 ns before p2 ends, because its injection kicks vout
* through the capacitor and OA2 must recover before A takes vout at p2's end.
* The top plate lets go only after p2 has ended at every corner.
.subckt adc_load vout top bottom smp bot vdd vss

* ---- Reference ------------------------------------------------------------------
Vref  refs  vss 0.9
Rref  refs  ref 1k
XCr1  ref   vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCr2  ref   vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCr3  ref   vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCr4  ref   vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* ---- Phases ---------------------------------------------------------------------
Vrst  rsts  vss pulse(0 {vdd} 20n 1n 1n 49n 200n)
Rrst  rsts  rst   50
Vrstb rstbs vss pulse({vdd} 0 20n 1n 1n 49n 200n)
Rrstb rstbs rst_b 50
Vbot  bots  vss pulse(0 {vdd} 20n 1n 1n 164n 200n)
Rbot  bots  bot   50
Vbotb botbs vss pulse({vdd} 0 20n 1n 1n 164n 200n)
Rbotb botbs bot_b 50
Vsmp  smps  vss pulse(0 {vdd} 114n 1n 1n 95n 200n)
Rsmp  smps  smp   50
Vsmpb smpbs vss pulse({vdd} 0 114n 1n 1n 95n 200n)
Rsmpb smpbs smp_b 50

* ---- Switches and sampling capacitor ----------------------------------------------
Xtop  vout   top  smp smp_b vdd vss misfit_tgate
Xrst  top    ref  rst rst_b vdd vss misfit_tgate
Xbot  bottom ref  bot bot_b vdd vss misfit_tgate
XCs1  top bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs2  top bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ---- Estimated wire loads ---------------------------------------------------------
Cwtop top    vss 10f
Cwbot bottom vss 10f
.ends adc_load
