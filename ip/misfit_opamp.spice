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
Xcs pd  ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=4 ad=1.16  as=1.16  pd=8.58  ps=8.58    $ about 2.3 uA
Xcp pd  pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=48   l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ wide and long, VDSAT under 0.12 V for Xrg
Xcm vgc pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=28   l=2 ad=8.12  as=8.12  pd=56.58 ps=56.58   $ 0.6x, keeps Xc2 out of triode at ss and 125 C
Xca vgc vgc   tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42  ps=1.42    $ narrow, overdrive sets the input pair's VDS

* ---- Mirror load ---------------------------------------------------------------
X3 outl outl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ VSG 0.91 V at slow_cold, short for a fast mirror pole
X4 outr outl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- Trim DAC ------------------------------------------------------------------
Xdac outl outr itrim trim4 trim3 trim2 trim1 trim0 cal vdd vss misfit_trimdac

* ---- Second stage --------------------------------------------------------------
X6 out outr  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42  l=0.7 ad=12.18  as=12.18  pd=84.58  ps=84.58    $ short to keep Cgs off outr, gain comes from the cascodes
X7  sk  ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=352.8 l=4 ad=102.312 as=102.312 pd=706.18 ps=706.18   $ 22.05x, about 218 uA in 48 fingers of 7.35 um, leaves room for the replica
X7c out vnc   sk  vss sky130_fd_pr__nfet_01v8_lvt w=48    l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ cascode, keeps the output swing off ibias

* ---- Sink cascode bias -----------------------------------------------------------
* Without X7c, the output step couples through the drain overlap of X7 into ibias,
* whose 11 pF of gates recover through the 10 uA diode in about 90 ns, and the
* settling tail was 70 ns at fast_hot. Xnb runs in triode under Xnd, so X7 keeps
* about 0.15 V to 0.3 V of VDS - VDSAT over corners and temperatures.
Xnp vnc pd    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28   l=2 ad=8.12  as=8.12  pd=56.58 ps=56.58   $ copy of Xcm, 1.4 uA
Xnd vnc vnc   nb  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42  ps=1.42
Xnb nb  vnc   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---- Compensation --------------------------------------------------------------
* Xz is the nulling resistor, in triode between outr and cz. Its gate sits one
* replica VGS above a copy of outr, so Rz follows 1/gm6 (Rz.gm6 3.0 to 3.2 over
* corners and temperatures) instead of the level of outr. Rz is kept below the
* first cut's 3.4/gm6 on purpose: with mismatch, a high Rz costs the lightly loaded
* azr and hold loops far more margin than a low one costs the loaded transfers.
Xz  outr g  cz  cz  sky130_fd_pr__nfet_01v8_lvt w=9.8 l=0.7 nf=14 ad=2.842 as=2.842 pd=27.72 ps=27.72   $ 14 fingers of Xr3, about 2.8 kOhm at tt, set on the extracted layout
Xcc cz   out sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2   $ 1.5 pF, just enough GBW at slow_cold

* ---- Nulling replica -------------------------------------------------------------
* Xz and Xr3 each stand in their own isolated p-well (deep n-well) with the body on
* the source side. With the body on vss, outr at 1.3 V adds 0.18 V of body effect
* at fast_hot and the source Xrg drops out of saturation.
* Xr1 and Xr3 are twice the area of the first cut at the same current densities,
* because their mismatch against X6 and Xz moved g by 12 mV (one sigma) against
* an overdrive of about 0.1 V. They now move it by 8.4 mV.
Xr1 a    a     vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2  l=0.7 ad=0.928 as=0.928 pd=6.98  ps=6.98    $ X6 at its current density, so a follows outr
Xr3 g    g     a   a   sky130_fd_pr__nfet_01v8_lvt w=1.4  l=0.7 nf=2 ad=0.406 as=0.406 pd=3.96 ps=3.96   $ two fingers of Xz
Xrs a    ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=34.4 l=4   ad=9.976 as=9.976 pd=69.38 ps=69.38   $ 2.15x ibias, carries Xr1 and Xr3
Xrg g    pd    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84.8 l=2   ad=24.592 as=24.592 pd=170.18 ps=170.18   $ 1.77x Xcp, 2 uA into each finger of Xr3

* ---- Wire loads ------------------------------------------------------------------
* None estimated here: the block is drawn, and its extraction carries them.
.ends misfit_opamp
