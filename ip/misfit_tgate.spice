* ------------------------------------------------------------------------------
* misfit_tgate.spice    Transmission-gate switch
* ------------------------------------------------------------------------------
.subckt misfit_tgate a b en en_b vdd vss

* ---- Switch --------------------------------------------------------------------
* 2.35 kOhm at worst from 0.5 V to 1.3 V at slow_cold, so the transfers of C and
* F keep a time constant under 7 ns with the right-plate switch in series.
Xn a en   b vss sky130_fd_pr__nfet_01v8_lvt w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ minimum L for least charge
Xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=11.0 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ carries the switch near 0.9 V at slow_cold

* ---- Estimated wire loads --------------------------------------------------------
Cwa a vss 2f
Cwb b vss 2f
.ends misfit_tgate
