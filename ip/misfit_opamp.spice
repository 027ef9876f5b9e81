* ------------------------------------------------------------------------------
* misfit_opamp.spice    Two-stage Miller op-amp with offset trim
* ------------------------------------------------------------------------------
.subckt misfit_opamp inp inn out ibias itrim trim4 trim3 trim2 trim1 trim0 cal vdd vss

* ---- Bias mirror ---------------------------------------------------------------
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=16  l=4 ad=4.64  as=4.64  pd=32.58  ps=32.58    $ 10 uA reference, pin below 0.8 V
Xtail tail  ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58   $ 8x, 80 uA tail

* ---- Input pair ----------------------------------------------------------------
X1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58   $ gm/Id near 16, longer devices slow the tail node
X2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58

* ---- Cascodes ------------------------------------------------------------------
Xc1 outl vgc d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ short, little load on d1 and d2
Xc2 outr vgc d2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- Cascode bias ----------------------------------------------------------------
* vgc sits one diode drop above the tail rather than above ground, so the input
* pair's VDS (0.22 V at slow_cold) follows the common mode instead of shrinking.
Xcs pd  ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=4 ad=1.16  as=1.16  pd=8.58 ps=8.58   $ about 2.3 uA
Xcp pd  pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2 ad=0.58  as=0.58  pd=4.58 ps=4.58
Xcm vgc pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2 ad=0.58  as=0.58  pd=4.58 ps=4.58
Xca vgc vgc   tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ narrow, overdrive sets the input pair's VDS

* ---- Mirror load ---------------------------------------------------------------
X3 outl outl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ VSG 0.91 V at slow_cold, short for a fast mirror pole
X4 outr outl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- Trim DAC ------------------------------------------------------------------
Xdac outl outr itrim trim4 trim3 trim2 trim1 trim0 cal vdd vss misfit_trimdac

* ---- Second stage --------------------------------------------------------------
X6 out outr  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42  l=0.7 ad=12.18  as=12.18  pd=84.58  ps=84.58    $ short to keep Cgs off outr, gain comes from the cascodes
X7 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=384 l=4   ad=111.36 as=111.36 pd=768.58 ps=768.58   $ 24x, 240 uA

* ---- Compensation --------------------------------------------------------------
* The nulling resistor is an N and P pair in parallel, because outr moves from
* about 0.7 V (slow_cold) to 1.25 V (fast_hot) and one device alone starves at an end.
* A larger Rz pulls the zero below crossover with light loads, where the margin
* then collapses.
Xzn outr vdd cz vss sky130_fd_pr__nfet_01v8_lvt w=2   l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58   $ sets Rz at slow_cold and tt
Xzp outr vss cz vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=0.35 ad=0.551 as=0.551 pd=4.38 ps=4.38   $ sets Rz at fast_hot
Xcc cz out sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4   $ 1.5 pF

* ---- Estimated wire loads --------------------------------------------------------
Cwo   out   vss 20f
Cwr   outr  vss 8f
Cwl   outl  vss 8f
Cwd1  d1    vss 4f
Cwd2  d2    vss 4f
Cwg   vgc   vss 3f
Cwp   pd    vss 2f
Cwt   tail  vss 5f
Cwz   cz    vss 3f
Cwb   ibias vss 5f
.ends misfit_opamp
