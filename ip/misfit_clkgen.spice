* ------------------------------------------------------------------------------
* misfit_clkgen.spice    Two-phase non-overlapping clock generator
* ------------------------------------------------------------------------------
.subckt misfit_clkgen clk en p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b vdd vss

* ---- Clock input ---------------------------------------------------------------
Xckn  clk   vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_2
Xckp  clk_n vss vss vdd vdd clk_p sky130_fd_sc_hd__clkinv_2

* ---- Enable retiming -----------------------------------------------------------
* en is sampled on the falling clk edge, while p1 is already ending and p2 is
* still held off by p1d, so a change of en never cuts or starts a phase early.
Xenr  clk_n en vss vss vdd vdd enable enable_n sky130_fd_sc_hd__dfxbp_1

* ---- Cross-coupled gates -------------------------------------------------------
* Each side waits for the other side's delayed phase, the last of its four to turn off.
Xset1 clk_n p2d enable_n vss vss vdd vdd set1 sky130_fd_sc_hd__nor3_1
Xset2 clk_p p1d enable_n vss vss vdd vdd set2 sky130_fd_sc_hd__nor3_1

* ---- Non-overlap delay --------------------------------------------------------
* An inverter into a MIM load delays the turn-on, two more square its slow ramp,
* and a NAND with the undelayed set lets the phase turn off at once. Two cells and a capacitor replace a chain
* of delay cells, which cost most of the filter's simulation time. The spread
* over corners only costs phase width, of which the slow corner has enough.
Xg1a  set1   vss vss vdd vdd gap1   sky130_fd_sc_hd__inv_1
Xg1c  gap1   vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19      $ 720 fF, 2.2 ns at ff and -40 C
Xg1b  gap1   vss vss vdd vdd ramp1  sky130_fd_sc_hd__inv_1
Xg1s  ramp1  vss vss vdd vdd sharp1 sky130_fd_sc_hd__inv_1
Xg1t  sharp1 vss vss vdd vdd slow1  sky130_fd_sc_hd__inv_2
Xg1n  set1   slow1 vss vss vdd vdd early1_n sky130_fd_sc_hd__nand2_2
Xg1e  early1_n vss vss vdd vdd early1 sky130_fd_sc_hd__inv_2

Xg2a  set2   vss vss vdd vdd gap2   sky130_fd_sc_hd__inv_1
Xg2c  gap2   vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
Xg2b  gap2   vss vss vdd vdd ramp2  sky130_fd_sc_hd__inv_1
Xg2s  ramp2  vss vss vdd vdd sharp2 sky130_fd_sc_hd__inv_1
Xg2t  sharp2 vss vss vdd vdd slow2  sky130_fd_sc_hd__inv_2
Xg2n  set2   slow2 vss vss vdd vdd early2_n sky130_fd_sc_hd__nand2_2
Xg2e  early2_n vss vss vdd vdd early2 sky130_fd_sc_hd__inv_2

* ---- Delayed phases ------------------------------------------------------------
* The same delay with a NOR holds the delayed phase on after its early phase ends.
Xl1a  early1 vss vss vdd vdd lag1   sky130_fd_sc_hd__inv_1
Xl1c  lag1   vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5  $ 230 fF, 1.2 ns at ff and -40 C
Xl1b  lag1   vss vss vdd vdd hold1  sky130_fd_sc_hd__inv_1
Xl1s  hold1  vss vss vdd vdd keep1  sky130_fd_sc_hd__inv_1
Xl1t  keep1  vss vss vdd vdd held1  sky130_fd_sc_hd__inv_2
Xl1n  early1 held1 vss vss vdd vdd late1_n sky130_fd_sc_hd__nor2_2
Xl1e  late1_n vss vss vdd vdd late1 sky130_fd_sc_hd__inv_2

Xl2a  early2 vss vss vdd vdd lag2   sky130_fd_sc_hd__inv_1
Xl2c  lag2   vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
Xl2b  lag2   vss vss vdd vdd hold2  sky130_fd_sc_hd__inv_1
Xl2s  hold2  vss vss vdd vdd keep2  sky130_fd_sc_hd__inv_1
Xl2t  keep2  vss vss vdd vdd held2  sky130_fd_sc_hd__inv_2
Xl2n  early2 held2 vss vss vdd vdd late2_n sky130_fd_sc_hd__nor2_2
Xl2e  late2_n vss vss vdd vdd late2 sky130_fd_sc_hd__inv_2

* ---- Phase drivers -------------------------------------------------------------
* The complement leads its phase by one inverter on both edges.
Xp1b  early1 vss vss vdd vdd p1_b  sky130_fd_sc_hd__inv_4
Xp1   p1_b   vss vss vdd vdd p1    sky130_fd_sc_hd__inv_4
Xp2b  early2 vss vss vdd vdd p2_b  sky130_fd_sc_hd__inv_4
Xp2   p2_b   vss vss vdd vdd p2    sky130_fd_sc_hd__inv_4
Xp1db late1  vss vss vdd vdd p1d_b sky130_fd_sc_hd__inv_4
Xp1d  p1d_b  vss vss vdd vdd p1d   sky130_fd_sc_hd__inv_4
Xp2db late2  vss vss vdd vdd p2d_b sky130_fd_sc_hd__inv_4
Xp2d  p2d_b  vss vss vdd vdd p2d   sky130_fd_sc_hd__inv_4

* ---- Estimated wire loads ------------------------------------------------------
Cwclkn   clk_n    vss 3f
Cwclkp   clk_p    vss 2f
Cwenable enable_n vss 2f
Cwset1   set1     vss 1f
Cwset2   set2     vss 1f
Cwearly1 early1   vss 3f
Cwearly2 early2   vss 3f
Cwlate1  late1    vss 3f
Cwlate2  late2    vss 3f
Cwp1     p1       vss 2f
Cwp1b    p1_b     vss 2f
Cwp2     p2       vss 2f
Cwp2b    p2_b     vss 2f
Cwp1d    p1d      vss 3f
Cwp1db   p1d_b    vss 2f
Cwp2d    p2d      vss 3f
Cwp2db   p2d_b    vss 2f

* drain junctions of the kit cells (ip/cell_loads.txt)
Cjclkn    clk_n    vss 0.77f
Cjclkp    clk_p    vss 0.77f
Cjenable  enable   vss 0.61f
Cjenablen enable_n vss 0.61f
Cjset1    set1     vss 0.87f
Cjset2    set2     vss 0.87f
Cjgap1    gap1     vss 0.61f
Cjramp1   ramp1    vss 0.61f
Cjsharp1  sharp1   vss 0.61f
Cjslow1   slow1    vss 0.51f
Cjearly1n early1_n vss 0.76f
Cjearly1  early1   vss 0.51f
Cjgap2    gap2     vss 0.61f
Cjramp2   ramp2    vss 0.61f
Cjsharp2  sharp2   vss 0.61f
Cjslow2   slow2    vss 0.51f
Cjearly2n early2_n vss 0.76f
Cjearly2  early2   vss 0.51f
Cjlag1    lag1     vss 0.61f
Cjhold1   hold1    vss 0.61f
Cjkeep1   keep1    vss 0.61f
Cjheld1   held1    vss 0.51f
Cjlate1n  late1_n  vss 0.77f
Cjlate1   late1    vss 0.51f
Cjlag2    lag2     vss 0.61f
Cjhold2   hold2    vss 0.61f
Cjkeep2   keep2    vss 0.61f
Cjheld2   held2    vss 0.51f
Cjlate2n  late2_n  vss 0.77f
Cjlate2   late2    vss 0.51f
Cjp1b     p1_b     vss 1.02f
Cjp1      p1       vss 1.02f
Cjp2b     p2_b     vss 1.02f
Cjp2      p2       vss 1.02f
Cjp1db    p1d_b    vss 1.02f
Cjp1d     p1d      vss 1.02f
Cjp2db    p2d_b    vss 1.02f
Cjp2d     p2d      vss 1.02f
.ends misfit_clkgen
