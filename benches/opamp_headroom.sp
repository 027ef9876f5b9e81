* opamp_headroom: VDS margins of the op-amp at 0.9 V common mode
* ------------------------------------------------------------------------------
* opamp_headroom.sp    VDS - VDSAT of the signal path and the nulling replica
* ------------------------------------------------------------------------------
.include ../ip/misfit_bias.spice

* ---- Op-amp as a follower at 0.9 V -------------------------------------------------
Vdd   vdd   0 {vdd}
Vref  vref  0 0.9
Rcm   vref  vcm 1k
Xbias vcm   ibias ib2 itrim it2 vdd 0 misfit_bias

* Unused outputs, loaded as the op-amp's bias diode and trim DAC reference load them
Xdb   ib2   ib2 0   0 sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdt   it2   it2 0   0 sky130_fd_pr__nfet_01v8_lvt w=5  l=4 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
Xdh0  it2   it2 itm 0 sky130_fd_pr__nfet_01v8_lvt w=1  l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdh1  itm   it2 0   0 sky130_fd_pr__nfet_01v8_lvt w=1  l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

Vib   ibias ibx 0
Vit   itrim itx 0
Vop   vddo  vdd 0
Xop   vcm   out out ibx itx vdd 0 0 0 0 0 vddo 0 misfit_opamp
Cl    out   0 1p

* ---- Twin devices ----------------------------------------------------------------
* Each twin is a kit device of the op-amp's own size whose terminals copy the
* op-amp's net voltages. Its operating point is read instead of the op-amp's,
* because the extraction renumbers the op-amp's devices while its nets keep
* their names.
Etail  ttail  0 xop.tail  0 1
Etd1   td1    0 xop.d1    0 1
Etd2   td2    0 xop.d2    0 1
Etol   tol    0 xop.outl  0 1
Etor   tor    0 xop.outr  0 1
Etvgc  tvgc   0 xop.vgc   0 1
Etib   tib    0 ibias     0 1
Etout  tout   0 out       0 1
Etin   tin    0 vcm       0 1
Etpd   tpd    0 xop.pd    0 1
Etg    tg     0 xop.g     0 1
Etsk   tsk    0 xop.sk    0 1
Etvnc  tvnc   0 xop.vnc   0 1
Etcz   tcz    0 xop.cz    0 1

* Sizes copy ip/misfit_opamp.spice and must follow it.
*      drain gate  source bulk
Xttail ttail tib   0      0    sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
Xt1    td1   tout  ttail  0    sky130_fd_pr__nfet_01v8_lvt w=28.2 l=0.75 nf=6 ad=4.089 as=5.452 pd=29.94 ps=39.92
Xt2    td2   tin   ttail  0    sky130_fd_pr__nfet_01v8_lvt w=28.2 l=0.75 nf=6 ad=4.089 as=5.452 pd=29.94 ps=39.92
Xtc1   tol   tvgc  td1    0    sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
Xtc2   tor   tvgc  td2    0    sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
Xt3    tol   tol   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=28.8 l=1.2 nf=4 ad=4.176 as=6.264 pd=29.96 ps=44.94
Xt4    tor   tol   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=28.8 l=1.2 nf=4 ad=4.176 as=6.264 pd=29.96 ps=44.94
Xt6    tout  tor   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=84 l=0.7 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06
Xt7    tsk   tib   0      0    sky130_fd_pr__nfet_01v8_lvt w=688 l=4 nf=86 ad=99.76 as=102.08 pd=712.94 ps=729.52
Xt7c   tout  tvnc  tsk    0    sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=10 ad=13.92 as=16.704 pd=98.9 ps=118.68
Xtrg   tg    tpd   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=168 l=2 nf=28 ad=24.36 as=26.1 pd=176.12 ps=188.7
Xtz    tor   tg    tcz    tcz  sky130_fd_pr__nfet_01v8_lvt w=21 l=0.7 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68

.control
op

* ---- Signal path -----------------------------------------------------------------
* $dev[1] ends the variable's name before the dot.
let least = 10000
foreach dev xttail xt1 xt2 xtc1 xtc2 xt7 xt7c
  let margin = (@m.$dev[1].msky130_fd_pr__nfet_01v8_lvt[vds] - @m.$dev[1].msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
  echo "device $dev margin $&margin mV"
  if margin < least
    let least = margin
  end
end
foreach dev xt3 xt4 xt6
  let margin = (abs(@m.$dev[1].msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.$dev[1].msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  echo "device $dev margin $&margin mV"
  if margin < least
    let least = margin
  end
end
let vds_margin = least
echo "vds_margin_mv = $&vds_margin"

* ---- Nulling replica ---------------------------------------------------------------
let replica = (abs(@m.xtrg.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrg.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let rz_gm6 = @m.xt6.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xtz.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "replica_headroom_mv = $&replica"
echo "rz_gm6 = $&rz_gm6"

* ---- Supply current, with the bias and trim inputs --------------------------------
let supply = (-i(vop) + i(vib) + i(vit))*1e6
echo "supply_ua = $&supply"
.endc
.end
