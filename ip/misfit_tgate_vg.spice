* ------------------------------------------------------------------------------
* misfit_tgate_vg.spice    Right-plate switch, PMOS only
* ------------------------------------------------------------------------------
* Both terminals always sit near vcm, where one PMOS-LVT carries the switch at
* every corner. There is no NMOS beside it, because an NMOS turns off just after
* the PMOS and the charge then splits unevenly between the two edges of a plate,
* up to 2 mV of output offset at fast_hot. en is unused and is kept so that the
* ports match misfit_tgate. A 20 um switch settles a 0.5 V transfer about 20 ns
* sooner at slow_cold, but injects three times the charge.
.subckt misfit_tgate_vg a b en en_b vdd vss

* ---- Switch --------------------------------------------------------------------
Xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 2.6 kOhm at 0.9 V, slow_cold

* ---- Estimated wire loads --------------------------------------------------------
Cwa a vss 2f
Cwb b vss 2f
.ends misfit_tgate_vg
