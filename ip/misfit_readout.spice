* ------------------------------------------------------------------------------
* misfit_readout.spice    Auto-zeroed inverter readout of an op-amp output
* ------------------------------------------------------------------------------
.subckt misfit_readout in az az_b en en_b out vdd vss

* ---- Coupling capacitor --------------------------------------------------------
* Bottom plate on the op-amp output, so that sense carries only the top plate.
Xcc sense in sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ 100 fF, about twice the rest of the load on sense

* ---- Auto-zero switch ----------------------------------------------------------
* Closed while az is high and whenever en is low, so sense never floats.
Xzc  az_b en   vss vss vdd vdd close   sky130_fd_sc_hd__nand2_1
Xzo  az   en_b vss vss vdd vdd close_b sky130_fd_sc_hd__nor2_1
Xaz  sense amp close close_b vdd vss misfit_tgate

* ---- Header --------------------------------------------------------------------
Xh   rail en_b  vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ L = 0.15 leaks 0.2 uA at fast_hot while off

* ---- First inverter, self-biased in az -----------------------------------------
Xp1  amp  sense rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4    ad=0.244 as=0.244 pd=2.26 ps=2.26   $ long, 0.4 uA to 3 uA at its trip point
Xn1  amp  sense vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Defined level while disabled ----------------------------------------------
* Pulls amp, and through the closed switch sense, to vss, so the second
* inverter holds out high and draws no current.
Xd   amp  en_b  vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Second inverter -----------------------------------------------------------
* The same size as the first, so its trip point sits close to the level
* that az leaves on amp.
Xp2  out  amp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4    ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn2  out  amp   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Estimated wire loads ------------------------------------------------------
Cwin     in      vss 4f
Cwsense  sense   vss 2f
Cwamp    amp     vss 2f
Cwout    out     vss 2f
Cwrail   rail    vss 1f
Cwclose  close   vss 3f
Cwcloseb close_b vss 3f

* drain junctions of the kit cells (ip/cell_loads.txt)
Cjclose  close   vss 0.52f
Cjcloseb close_b vss 0.60f
.ends misfit_readout
