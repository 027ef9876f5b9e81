* ------------------------------------------------------------------------------
* misfit_tgate_vg.spice    Right-plate switch with an NMOS clamp
* ------------------------------------------------------------------------------
* Each shared right plate has two of these, one to vcm and one to its virtual
* ground, so whatever share of its charge one leaves on the plate, the other
* leaves on vg, and the charge cancels over a cycle. The clamp Xn is driven only
* in the vg-side switch (en tied to vss on the vcm side): a gate on both sides
* turns off after the PMOS and its charge did not cancel, up to 3 mV of output
* offset at fast_hot.
.subckt misfit_tgate_vg a b en en_b vdd vss

* ---- Switch --------------------------------------------------------------------
Xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=14.0 l=0.35 ad=4.06   as=4.06   pd=28.58 ps=28.58   $ carries the switch near 0.9 V, n-well on vdd
Xn a en   b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ clamps a plate that a step drives below vg

* ---- Estimated wire loads --------------------------------------------------------
Cwa a vss 2f
Cwb b vss 2f
.ends misfit_tgate_vg
