* ------------------------------------------------------------------------------
* misfit_opamp.spice    Two-stage Miller op-amp with offset trim
* ------------------------------------------------------------------------------
* Every device with more than one finger carries the nf of its layout, because
* ngspice bins a device on its finger width. Without nf the input pair and the
* mirrors were binned on their whole width and the schematic read 30 % more GBW
* than the extraction.
.subckt misfit_opamp inp inn out ibias itrim trim4 trim3 trim2 trim1 trim0 cal vdd vss

* ---- Bias mirror ---------------------------------------------------------------
* Every mirror off ibias uses the same 8/4 um finger, so the ratios are exact.
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=16  l=4 nf=2  ad=2.32 as=4.64 pd=16.58 ps=33.16   $ 10 uA reference
Xtail tail  ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38   $ 10x, 100 uA

* ---- Input pair ----------------------------------------------------------------
X1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=28.2 l=0.75 nf=6 ad=4.089 as=5.452 pd=29.94 ps=39.92   $ gm/Id near 16, short for little gate load behind the switches
X2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=28.2 l=0.75 nf=6 ad=4.089 as=5.452 pd=29.94 ps=39.92   $ 23 um2 each for matching

* ---- Cascodes ------------------------------------------------------------------
Xc1 outl vgc d1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   $ short, little load on d1 and d2
Xc2 outr vgc d2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* ---- Cascode bias ----------------------------------------------------------------
* vgc sits one diode drop above the tail rather than above ground, so the input
* pair's VDS follows the common mode instead of shrinking. The PMOS sources on pd
* share one 6/2 um finger.
Xcs pd  ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=4 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ about 2.3 uA
Xcp pd  pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=48   l=2 nf=8  ad=6.96  as=8.7   pd=50.32  ps=62.9   $ wide and long, low VDSAT for Xrg
Xcm vgc pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=30   l=2 nf=5  ad=5.22  as=5.22  pd=37.74  ps=37.74  $ 0.625x, keeps Xc2 out of triode at ss and 125 C
Xca vgc vgc   tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, overdrive sets the input pair's VDS

* ---- Mirror load ---------------------------------------------------------------
X3 outl outl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.8 l=1.2 nf=4 ad=4.176 as=6.264 pd=29.96 ps=44.94   $ L of 1.2 um balances the mirror pole against open-loop gain
X4 outr outl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.8 l=1.2 nf=4 ad=4.176 as=6.264 pd=29.96 ps=44.94

* ---- Trim DAC ------------------------------------------------------------------
Xdac outl outr itrim trim4 trim3 trim2 trim1 trim0 cal vdd vss misfit_trimdac

* ---- Second stage --------------------------------------------------------------
* gm6 is set for the 2.2 pF hold load of OA2 at unity feedback, the configuration
* with the least margin. X6 keeps the first cut's current density, which the
* nulling replica copies.
X6  out outr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84  l=0.7 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06   $ short to keep Cgs off outr
X7  sk  ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=688 l=4  nf=86 ad=99.76 as=102.08 pd=712.94 ps=729.52   $ 43x, 430 uA
X7c out vnc   sk  vss sky130_fd_pr__nfet_01v8_lvt w=96  l=0.5 nf=10 ad=13.92 as=16.704 pd=98.9 ps=118.68   $ cascode, keeps the output swing off ibias

* ---- Sink cascode bias -----------------------------------------------------------
* Without X7c, the output step couples through the drain overlap of X7 into ibias,
* whose gates recover through the 10 uA diode in about 90 ns. Xnb runs in triode
* under Xnd, so X7 keeps VDS - VDSAT over corners and temperatures.
Xnp vnc pd    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30   l=2 nf=5 ad=5.22   as=5.22   pd=37.74 ps=37.74   $ copy of Xcm
Xnd vnc vnc   nb  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xnb nb  vnc   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---- Compensation --------------------------------------------------------------
* Xz is the nulling resistor, in triode between outr and cz. Its gate sits one
* replica VGS above a copy of outr, so Rz follows 1/gm6 instead of the level of
* outr. 30 fingers balance the lightly loaded azr loops at 125 C against the
* 2.2 pF hold load at -40 C, both at fast_hot with mismatch.
Xz  outr g  cz  cz  sky130_fd_pr__nfet_01v8_lvt w=21 l=0.7 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68   $ 7.5 fingers for each of Xr3's
Xcc cz   out sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2   $ 1.5 pF, sampled op-amp noise kT/(beta Cc)

* ---- Nulling replica -------------------------------------------------------------
* Xz and Xr3 each stand in their own isolated p-well (deep n-well) with the body on
* the source side. With the body on vss, outr at 1.3 V adds 0.18 V of body effect
* at fast_hot and the source Xrg drops out of saturation. Xr1 and Xr3 have twice
* the area of the first cut at the same current densities, because a replica
* mismatch of 18 mV moved Rz by a third and cost an azr loop 20 deg of margin.
Xr1 a    a     vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4  l=0.7 nf=1  ad=1.856 as=1.856 pd=13.38   ps=13.38    $ X6 at its current density, so a follows outr
Xr3 g    g     a   a   sky130_fd_pr__nfet_01v8_lvt w=2.8  l=0.7 nf=4  ad=0.406 as=0.609 pd=3.96   ps=5.94    $ four fingers of Xz's, 2 uA each
Xrs a    ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=64   l=4   nf=8  ad=9.28  as=11.6  pd=66.32  ps=82.9   $ 4x ibias, carries Xr1 and Xr3
Xrg g    pd    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168   l=2   nf=28 ad=24.36 as=26.1 pd=176.12  ps=188.7  $ 3.5x Xcp, 2 uA into each finger of Xr3

* ---- Wire loads ------------------------------------------------------------------
* None estimated here: the block is drawn, and its extraction carries them.
.ends misfit_opamp
