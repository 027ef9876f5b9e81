* ------------------------------------------------------------------------------
* integrators.inc    Integrator network of misfit_biquad for the op-amp benches
* ------------------------------------------------------------------------------

* ---- Capacitor arrays, units of 150 fF -------------------------------------------
.subckt units7 a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XC3 a b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XC4 a b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XC5 a b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XC6 a b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XC7 a b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
.ends units7

.subckt units8 a b
X7  a b units7
XC8 a b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
.ends units8

.subckt units9 a b
X8  a b units8
XC9 a b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
.ends units9

.subckt units16 a b
X1 a b units8
X2 a b units8
.ends units16

.subckt units32 a b
X1 a b units16
X2 a b units16
.ends units32

* ---- Integrator pair of misfit_biquad, op-amps left out ---------------------------
* shorted is low, so the isolation switches are closed. gsrc, asrc and csrc are the
* far ends of the left-plate switches that carry a transfer (vcm, vout and vcm in
* the filter), so a bench can step them through every switch of the path.
.subckt pair vin vcm gsrc asrc csrc v1 n1 vout n2 p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b azr azr_b vdd vss

* Integrator switches
Xiso1 vg1  n1   vdd   vss   vdd vss misfit_tgate
Xsn1  n1   vcm  vss   vdd   vdd vss misfit_tgate
Xsg1  vg1  vcm  vss   vdd   vdd vss misfit_tgate
Xaz1  v1   n1   azr   azr_b vdd vss misfit_tgate
Xiso2 vg2  n2   vdd   vss   vdd vss misfit_tgate
Xsn2  n2   vcm  vss   vdd   vdd vss misfit_tgate
Xsg2  vg2  vcm  vss   vdd   vdd vss misfit_tgate
Xaz2  vout n2   azr   azr_b vdd vss misfit_tgate

* Right plates
Xr1c  r1   vcm  vss   p1_b  vdd vss misfit_tgate_vg
Xr1g  r1   vg1  p2    p2_b  vdd vss misfit_tgate_vg
Xr2g  r2   vg2  p1    p1_b  vdd vss misfit_tgate_vg
Xr2c  r2   vcm  vss   p2_b  vdd vss misfit_tgate_vg

* Left plates
XlGi  gl   vin  p1d   p1d_b vdd vss misfit_tgate
XlGc  gl   gsrc p2d   p2d_b vdd vss misfit_tgate
XlAc  al   vcm  p1d   p1d_b vdd vss misfit_tgate
XlAo  al   asrc p2d   p2d_b vdd vss misfit_tgate
XlCc  cl   csrc p1d   p1d_b vdd vss misfit_tgate
XlCv  cl   v1   p2d   p2d_b vdd vss misfit_tgate
XlFo  fl   vout p1d   p1d_b vdd vss misfit_tgate
XlFc  fl   vcm  p2d   p2d_b vdd vss misfit_tgate

* Capacitors
XCG   r1   gl   units7
XCA   r1   al   units7
XCD   vg1  v1   units32
XCC   r2   cl   units9
XCF   r2   fl   units9
XCB   vg2  vout units16

* Plates that the search leaves open (every phase low) are held at vcm for DC
* only. The resistors load an op-amp output by less than 0.05 dB of gain.
Rhr1  r1   vcm  10meg
Rhr2  r2   vcm  10meg
Rhgl  gl   vcm  10meg
Rhal  al   vcm  10meg
Rhcl  cl   vcm  10meg
Rhfl  fl   vcm  10meg

* Estimated wire loads of misfit_biquad, then of misfit
Cwv1   v1   vss 120f
Cwvout vout vss 80f
Cwvg1  vg1  vss 20f
Cwvg2  vg2  vss 20f
Cwn1   n1   vss 5f
Cwn2   n2   vss 5f
Cwr1   r1   vss 15f
Cwr2   r2   vss 15f
Cwgl   gl   vss 30f
Cwal   al   vss 30f
Cwcl   cl   vss 40f
Cwfl   fl   vss 40f
Cwvcm  vcm  vss 50f
Cwtop  vout vss 30f
.ends pair

* ---- ADC sampling input, held in one phase -----------------------------------------
* The cells and sizes of benches/adc_load.inc with static phases: the top plate
* follows vout in p2, both plates sit on the reference in p1.
.subckt adcload vout smp smp_b rst rst_b vdd vss
Vref  refs   vss  0.9
Rref  refs   ref  1k
XCr1  ref    vss  sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCr2  ref    vss  sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCr3  ref    vss  sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCr4  ref    vss  sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
Xtop  vout   top  smp   smp_b vdd vss misfit_tgate
Xrst  top    ref  rst   rst_b vdd vss misfit_tgate
Xbot  bottom ref  vdd   vss   vdd vss misfit_tgate
XCs1  top    bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs2  top    bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Cwtop top    vss  10f
Cwbot bottom vss  10f
.ends adcload

* ---- vcm source impedance and the decoupling of misfit -----------------------------
.subckt vcmfilter vref vcm vss
Rcm   vref vcm  1k
XCv1  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv2  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv3  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv4  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv5  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv6  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv7  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCv8  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
Cwvcm vcm  vss 100f
.ends vcmfilter
