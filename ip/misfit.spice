* ------------------------------------------------------------------------------
* misfit.spice    MISFIT filter top level
* ------------------------------------------------------------------------------
.subckt misfit vin vout vcm clk
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ cal azr shorted cmp1_n cmp2_n vdd vss

* ---- Filter core ---------------------------------------------------------------
Xcore vin vout v1 vcm p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b
+ azr_i azr_b shorted_i shorted_b
+ t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0
+ cal_i ibias1 ibias2 itrim1 itrim2 vdd vss misfit_biquad

* ---- Bias and clocks -----------------------------------------------------------
Xbias vcm ibias1 ibias2 itrim1 itrim2 vdd vss misfit_bias
Xclk  clk cal_b p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b vdd vss misfit_clkgen

* ---- Control inputs ------------------------------------------------------------
Xbcal cal     vss vss vdd vdd cal_i     sky130_fd_sc_hd__buf_2
Xical cal_i   vss vss vdd vdd cal_b     sky130_fd_sc_hd__inv_2
Xbazr azr     vss vss vdd vdd azr_i     sky130_fd_sc_hd__buf_4
Xiazr azr_i   vss vss vdd vdd azr_b     sky130_fd_sc_hd__inv_4
Xbsh  shorted vss vss vdd vdd shorted_i sky130_fd_sc_hd__buf_4
Xish  shorted_i vss vss vdd vdd shorted_b sky130_fd_sc_hd__inv_4

* ---- Trim inputs ---------------------------------------------------------------
Xb14 trim1_4 vss vss vdd vdd t1_4 sky130_fd_sc_hd__buf_1
Xb13 trim1_3 vss vss vdd vdd t1_3 sky130_fd_sc_hd__buf_1
Xb12 trim1_2 vss vss vdd vdd t1_2 sky130_fd_sc_hd__buf_1
Xb11 trim1_1 vss vss vdd vdd t1_1 sky130_fd_sc_hd__buf_1
Xb10 trim1_0 vss vss vdd vdd t1_0 sky130_fd_sc_hd__buf_1
Xb24 trim2_4 vss vss vdd vdd t2_4 sky130_fd_sc_hd__buf_1
Xb23 trim2_3 vss vss vdd vdd t2_3 sky130_fd_sc_hd__buf_1
Xb22 trim2_2 vss vss vdd vdd t2_2 sky130_fd_sc_hd__buf_1
Xb21 trim2_1 vss vss vdd vdd t2_1 sky130_fd_sc_hd__buf_1
Xb20 trim2_0 vss vss vdd vdd t2_0 sky130_fd_sc_hd__buf_1

* ---- Comparator readouts -------------------------------------------------------
* Each readout amplifies its op-amp's departure from the level it held in azr,
* without inversion. The NAND passes it only while shorted is high, and the two
* inverters buffer it for the logic.
Xro1 v1   azr_i azr_b cal_i cal_b ro1 vdd vss misfit_readout
Xr1  ro1  shorted_i vss vss vdd vdd r1a sky130_fd_sc_hd__nand2_1
Xr1b r1a  vss vss vdd vdd r1b    sky130_fd_sc_hd__inv_1
Xr1c r1b  vss vss vdd vdd cmp1_n sky130_fd_sc_hd__inv_2
Xro2 vout azr_i azr_b cal_i cal_b ro2 vdd vss misfit_readout
Xr2  ro2  shorted_i vss vss vdd vdd r2a sky130_fd_sc_hd__nand2_1
Xr2b r2a  vss vss vdd vdd r2b    sky130_fd_sc_hd__inv_1
Xr2c r2b  vss vss vdd vdd cmp2_n sky130_fd_sc_hd__inv_2

* ---- vcm decoupling, 8 x 625 fF ------------------------------------------------
XCv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* ---- Estimated wire loads ------------------------------------------------------
Cwvin   vin   vss 20f
Cwvout  vout  vss 30f
Cwvcm   vcm   vss 100f
Cwp1    p1    vss 30f
Cwp1b   p1_b  vss 30f
Cwp2    p2    vss 30f
Cwp2b   p2_b  vss 30f
Cwp1d   p1d   vss 40f
Cwp1db  p1d_b vss 40f
Cwp2d   p2d   vss 40f
Cwp2db  p2d_b vss 40f
Cwib1   ibias1 vss 10f
Cwib2   ibias2 vss 10f
Cwit1   itrim1 vss 10f
Cwit2   itrim2 vss 10f
Cwro1   ro1   vss 2f
Cwro2   ro2   vss 2f

* drain junctions of the kit cells (ip/cell_loads.txt)
Cjcali     cal_i     vss 0.51f
Cjcalb     cal_b     vss 0.51f
Cjazri     azr_i     vss 1.02f
Cjazrb     azr_b     vss 1.02f
Cjshortedi shorted_i vss 1.02f
Cjshortedb shorted_b vss 1.02f
Cjt14      t1_4      vss 0.50f
Cjt13      t1_3      vss 0.50f
Cjt12      t1_2      vss 0.50f
Cjt11      t1_1      vss 0.50f
Cjt10      t1_0      vss 0.50f
Cjt24      t2_4      vss 0.50f
Cjt23      t2_3      vss 0.50f
Cjt22      t2_2      vss 0.50f
Cjt21      t2_1      vss 0.50f
Cjt20      t2_0      vss 0.50f
Cjr1a      r1a       vss 0.52f
Cjr1b      r1b       vss 0.61f
Cjcmp1n    cmp1_n    vss 0.51f
Cjr2a      r2a       vss 0.52f
Cjr2b      r2b       vss 0.61f
Cjcmp2n    cmp2_n    vss 0.51f
.ends misfit
