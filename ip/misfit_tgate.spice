* ------------------------------------------------------------------------------
* misfit_tgate.spice    Transmission-gate switch
* ------------------------------------------------------------------------------
.subckt misfit_tgate a b en en_b vdd vss

* ---- Switch --------------------------------------------------------------------
Xn a en   b vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ minimum L for least charge
Xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=9.0 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ worst case 2.7 kOhm at slow_cold, 0.5 V to 1.3 V

* ---- Estimated wire loads --------------------------------------------------------
Cwa a vss 2f
Cwb b vss 2f
.ends misfit_tgate
