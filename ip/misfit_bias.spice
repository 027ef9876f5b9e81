* ------------------------------------------------------------------------------
* misfit_bias.spice    Constant-gm bias and trim reference
* ------------------------------------------------------------------------------
.subckt misfit_bias vcm ibias1 ibias2 itrim1 itrim2 vdd vss

* ---- PMOS mirror -------------------------------------------------------------
Xp1  pd1    vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ long for supply rejection and matching
Xp1c vbn    vcp  pd1  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode, length not critical
Xp2  pd2    vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xp2c vbp    vcp  pd2  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- NMOS core, K = 4 --------------------------------------------------------
Xn1  nd1    vbn  vss  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ input-pair type so that gm tracks 1/R_B, 16 um2 for matching
Xn1c vbn    vcn  nd1  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ cascode, length not critical
Xn2a nd2    vbn  nrb  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ four copies of Xn1 make K = 4
Xn2b nd2    vbn  nrb  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn2c nd2    vbn  nrb  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn2d nd2    vbn  nrb  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn2k vbp    vcn  nd2  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---- R_B, two units ----------------------------------------------------------
Xrb1 nrb    nrbm vss sky130_fd_pr__res_high_po w=1 l=17.7   $ unit of every bias resistor, sets 5 uA in the core at tt
Xrb2 nrbm   vss  vss sky130_fd_pr__res_high_po w=1 l=17.7

* ---- Cascode bias ------------------------------------------------------------
Xp3  vcn    vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ copy of the core current
Xn3  vcn    vcn  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ weak diode, holds the core NMOS drains near 0.23 V at slow_cold
Xn4  vcp    vbn  vss  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ pulls about the core current through Xp4
Xp4  vcp    vcp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ weak diode, leaves the PMOS mirror 0.2 V across it at slow_cold

* ---- Start-up ----------------------------------------------------------------
* While the core is off, kick pulls vbp down and vcn up and grounds vcp, so the
* mirror and both cascodes open together. Kicking vbp alone leaves the NMOS
* cascodes off, and the core can then sit near zero current for microseconds.
Xs1  sp     vss  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ two in series keep the pull-up below 0.5 uA at 1.98 V
Xs2  kick   vss  sp   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs3  kick   vbn  vss  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ sinks ten times the pull-up once the core runs
Xs4  vbp    kick vcn  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ wide to discharge the gates on vbp quickly
Xs5  vcp    kick vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Bias outputs ------------------------------------------------------------
Xo1a po1    vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ two copies of Xp2, 10 uA
Xo1b po1    vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xo1c ibias1 vcp  po1  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ cascode at twice the current
Xo2a po2    vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xo2b po2    vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xo2c ibias2 vcp  po2  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- Trim reference OTA ------------------------------------------------------
Xa1  ota1   sense atail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input pair, inputs at 0.9 V
Xa2  vgt    vcm   atail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa3  ota1   ota1  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror load
Xa4  vgt    ota1  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa5  atail  vbn   vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ quarter of Xn1, about 1.2 uA tail
Xcc  nzero  sense sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8   $ Miller capacitor, 0.5 pF

* ---- Nulling resistor, eight units -------------------------------------------
* About 50 kOhm in series with the Miller capacitor moves its right-half-plane
* zero into the left half plane. Without it the phase margin at fast_hot falls
* to about 47 deg.
Xz1  vgt   nz1   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xz2  nz1   nz2   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xz3  nz2   nz3   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xz4  nz3   nz4   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xz5  nz4   nz5   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xz6  nz5   nz6   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xz7  nz6   nz7   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xz8  nz7   nzero vss sky130_fd_pr__res_high_po w=1 l=17.7

* ---- R_T drive ---------------------------------------------------------------
Xt1a pt     vgt  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ two units, 4 uA into R_T
Xt1b pt     vgt  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xt1c sense  vcp  pt   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ cascode, so the trim copies see the same drain voltage

* ---- Trim outputs ------------------------------------------------------------
Xu1  pu1    vgt  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ one unit, 2 uA
Xu1c itrim1 vcp  pu1  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode
Xu2  pu2    vgt  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xu2c itrim2 vcp  pu2  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- R_T, 31 units -----------------------------------------------------------
* R_T is the unit of R_B in series, so R_B/R_T and the trim LSB hold over corners.
* The LSB goes as R_B/R_T over the input pair's gm/Id, and 31 units put it in the
* middle of its 1.07 mV to 1.3 mV window with the 100 uA tail.
Xrt1  sense  nrt1   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt2  nrt1   nrt2   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt3  nrt2   nrt3   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt4  nrt3   nrt4   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt5  nrt4   nrt5   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt6  nrt5   nrt6   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt7  nrt6   nrt7   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt8  nrt7   nrt8   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt9  nrt8   nrt9   vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt10 nrt9   nrt10  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt11 nrt10  nrt11  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt12 nrt11  nrt12  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt13 nrt12  nrt13  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt14 nrt13  nrt14  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt15 nrt14  nrt15  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt16 nrt15  nrt16  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt17 nrt16  nrt17  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt18 nrt17  nrt18  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt19 nrt18  nrt19  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt20 nrt19  nrt20  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt21 nrt20  nrt21  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt22 nrt21  nrt22  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt23 nrt22  nrt23  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt24 nrt23  nrt24  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt25 nrt24  nrt25  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt26 nrt25  nrt26  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt27 nrt26  nrt27  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt28 nrt27  nrt28  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt29 nrt28  nrt29  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt30 nrt29  nrt30  vss sky130_fd_pr__res_high_po w=1 l=17.7
Xrt31 nrt30  vss    vss sky130_fd_pr__res_high_po w=1 l=17.7

* ---- Estimated wire loads ----------------------------------------------------
Cwvbp   vbp    vss 5f
Cwvbn   vbn    vss 5f
Cwvcp   vcp    vss 5f
Cwvcn   vcn    vss 3f
Cwkick  kick   vss 2f
Cwvgt   vgt    vss 3f
Cwsense sense  vss 5f
Cwib1   ibias1 vss 5f
Cwib2   ibias2 vss 5f
Cwit1   itrim1 vss 5f
Cwit2   itrim2 vss 5f
.ends misfit_bias
