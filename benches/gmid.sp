* gmid: gm/Id characterisation of the op-amp devices
* ------------------------------------------------------------------------------
* gmid.sp    gm/Id, gm*ro and current density of the op-amp devices
* ------------------------------------------------------------------------------

* ---- Sweep sources ---------------------------------------------------------------
* The PMOS sources and bodies ride on the swept node with their gates at 0, so one
* sweep gives VGS of the NMOS and VSG of the PMOS. Every VDS is 0.4 V.
Vgs  vg  0   0
Vdn  dn  0   0.4
Vdp  vg  dp  0.4

* ---- NMOS, nfet_01v8_lvt, W/L = 10 ------------------------------------------------
Xn05 dn vg 0 0 sky130_fd_pr__nfet_01v8_lvt w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xn1  dn vg 0 0   sky130_fd_pr__nfet_01v8_lvt w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xn2  dn vg 0 0   sky130_fd_pr__nfet_01v8_lvt w=20 l=2   ad=5.8  as=5.8  pd=40.58 ps=40.58

* ---- PMOS, pfet_01v8_lvt, W/L = 10 ------------------------------------------------
Xp05 dp 0 vg vg sky130_fd_pr__pfet_01v8_lvt w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xp1  dp 0 vg vg sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58
Xp2  dp 0 vg vg sky130_fd_pr__pfet_01v8_lvt w=20 l=2   ad=5.8  as=5.8  pd=40.58 ps=40.58

.control
save vg
save @m.xn05.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn05.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn05.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xn1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xn2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xp05.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp05.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp05.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
dc Vgs 0.2 1.2 0.005

* ---- Figures per device ---------------------------------------------------------
let vgs = v(vg)
let n05_dens = abs(@m.xn05.msky130_fd_pr__nfet_01v8_lvt[id])/10
let n05_gmid = @m.xn05.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(@m.xn05.msky130_fd_pr__nfet_01v8_lvt[id])
let n05_gmro = @m.xn05.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xn05.msky130_fd_pr__nfet_01v8_lvt[gds]
let n1_dens = abs(@m.xn1.msky130_fd_pr__nfet_01v8_lvt[id])/10
let n1_gmid = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(@m.xn1.msky130_fd_pr__nfet_01v8_lvt[id])
let n1_gmro = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xn1.msky130_fd_pr__nfet_01v8_lvt[gds]
let n2_dens = abs(@m.xn2.msky130_fd_pr__nfet_01v8_lvt[id])/10
let n2_gmid = @m.xn2.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(@m.xn2.msky130_fd_pr__nfet_01v8_lvt[id])
let n2_gmro = @m.xn2.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xn2.msky130_fd_pr__nfet_01v8_lvt[gds]
let p05_dens = abs(@m.xp05.msky130_fd_pr__pfet_01v8_lvt[id])/10
let p05_gmid = @m.xp05.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xp05.msky130_fd_pr__pfet_01v8_lvt[id])
let p05_gmro = @m.xp05.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xp05.msky130_fd_pr__pfet_01v8_lvt[gds]
let p1_dens = abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[id])/10
let p1_gmid = @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
let p1_gmro = @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let p2_dens = abs(@m.xp2.msky130_fd_pr__pfet_01v8_lvt[id])/10
let p2_gmid = @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xp2.msky130_fd_pr__pfet_01v8_lvt[id])
let p2_gmro = @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xp2.msky130_fd_pr__pfet_01v8_lvt[gds]
* ---- Input pair density -----------------------------------------------------------
meas dc gmid_input find n1_gmid when n1_dens=1.33e-6
meas dc gmro_input find n1_gmro when n1_dens=1.33e-6
echo "gmid_input = $&gmid_input"
echo "gmro_input = $&gmro_input"

* ---- Curves for the plot ----------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata gmid.dat vgs n05_dens n05_gmid n05_gmro n1_dens n1_gmid n1_gmro n2_dens n2_gmid n2_gmro p05_dens p05_gmid p05_gmro p1_dens p1_gmid p1_gmro p2_dens p2_gmid p2_gmro
.endc
.end
