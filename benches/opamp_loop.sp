* opamp_loop: loop gain of the op-amp in every integrator configuration
* ------------------------------------------------------------------------------
* opamp_loop.sp    Loop gain by Tian's method, every configuration
* ------------------------------------------------------------------------------

* ---- Configuration with capacitive feedback --------------------------------------
* Each configuration has its own bias and its own vcm filter, so the injections of
* one configuration never reach another. The loop is broken at the output pin.
* The long NMOS from inn to the output only sets the DC point. Its pole lies far
* below the crossover, and the bias outputs left over are loaded as by an op-amp.
.subckt capcfg vref vbleed vdd vss nf=32 ni=14 nl=12
Xcmf vref vcm vdd vss vcmfilter
Xbias vcm ibias ibias_spare itrim itrim_spare vdd vss misfit_bias
Xdb ibias_spare ibias_spare vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdt itrim_spare itrim_spare vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=4 ad=1.62 as=1.62 pd=11.78 ps=11.78
Xop vcm inn o ibias itrim vdd vss vss vss vss vss vdd vss misfit_opamp
Vz f o dc 0 ac 1
Iinj 0 f dc 0 ac 0
Xf f   inn sky130_fd_pr__cap_mim_m3_1 w={sqrt(nf*75)-0.15} l={sqrt(nf*75)-0.15}
Xi inn vcm   sky130_fd_pr__cap_mim_m3_1 w={sqrt(ni*75)-0.15} l={sqrt(ni*75)-0.15}
Xl f   vss   sky130_fd_pr__cap_mim_m3_1 w={sqrt(nl*75)-0.15} l={sqrt(nl*75)-0.15}
Xb inn vbleed f vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends capcfg

* ---- Configuration in unity feedback ----------------------------------------------
* The output returns to inn through a closed switch (azr) or a wire (open-loop
* gain), and the only load is a capacitor of nl units.
.subckt wirecfg vref vdd vss nl=1
Xcmf vref vcm vdd vss vcmfilter
Xbias vcm ibias ibias_spare itrim itrim_spare vdd vss misfit_bias
Xdb ibias_spare ibias_spare vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdt itrim_spare itrim_spare vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=4 ad=1.62 as=1.62 pd=11.78 ps=11.78
Xop vcm inn o ibias itrim vdd vss vss vss vss vss vdd vss misfit_opamp
Vz f o dc 0 ac 1
Iinj 0 f dc 0 ac 0
Xs f inn vdd vss vdd vss misfit_tgate
Xl f vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(nl*75)-0.15} l={sqrt(nl*75)-0.15}
.ends wirecfg

* ---- vcm source impedance ---------------------------------------------------------
.subckt vcmfilter vref vcm vdd vss
Rcm  vref vcm 1k
Xdc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xdc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xdc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xdc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends vcmfilter

* ---- Supplies --------------------------------------------------------------------
Vdd  vdd   0 {vdd}
Vref vref  0 0.9
Vbl  vbleed 0 1.4

* ---- Configurations --------------------------------------------------------------
* Units of 150 fF. Loads hold the next stage and about 0.2 pF of wiring.
Xoa1t vref vbleed vdd 0 capcfg nf=32 ni=14 nl=11
Xoa1h vref vbleed vdd 0 capcfg nf=32 ni=1  nl=1
Xoa2t vref vbleed vdd 0 capcfg nf=25 ni=9  nl=3
Xoa2h vref vbleed vdd 0 capcfg nf=16 ni=1  nl=15
Xazr  vref vdd 0 wirecfg nl=1
Xgbw  vref vdd 0 wirecfg nl=21

.control
save xoa1t.o xoa1t.f i(v.xoa1t.vz) xoa1h.o xoa1h.f i(v.xoa1h.vz) xoa2t.o xoa2t.f i(v.xoa2t.vz) xoa2h.o xoa2h.f i(v.xoa2h.vz) xazr.o xazr.f i(v.xazr.vz) xgbw.o xgbw.f i(v.xgbw.vz)
ac dec 40 10 2g
alter @v.xoa1t.vz[acmag] = 0
alter @i.xoa1t.iinj[acmag] = 1
alter @v.xoa1h.vz[acmag] = 0
alter @i.xoa1h.iinj[acmag] = 1
alter @v.xoa2t.vz[acmag] = 0
alter @i.xoa2t.iinj[acmag] = 1
alter @v.xoa2h.vz[acmag] = 0
alter @i.xoa2h.iinj[acmag] = 1
alter @v.xazr.vz[acmag] = 0
alter @i.xazr.iinj[acmag] = 1
alter @v.xgbw.vz[acmag] = 0
alter @i.xgbw.iinj[acmag] = 1
ac dec 40 10 2g

* ---- Loop gain, T = (Tv*Ti - 1)/(Tv + Ti + 2) ---------------------------------
let tv = -ac1.v(xoa1t.o)/ac1.v(xoa1t.f)
let iz = ac2.i(v.xoa1t.vz)
let ti = iz/(1 - iz)
let t_xoa1t = (tv*ti - 1)/(tv + ti + 2)
let mag_xoa1t = db(t_xoa1t)
let ph_xoa1t = 180/pi*cph(t_xoa1t)
meas ac phc_xoa1t find ph_xoa1t when mag_xoa1t=0
let pm = 180 + phc_xoa1t
echo "pm_deg = $&pm"

let tv = -ac1.v(xoa1h.o)/ac1.v(xoa1h.f)
let iz = ac2.i(v.xoa1h.vz)
let ti = iz/(1 - iz)
let t_xoa1h = (tv*ti - 1)/(tv + ti + 2)
let mag_xoa1h = db(t_xoa1h)
let ph_xoa1h = 180/pi*cph(t_xoa1h)
meas ac phc_xoa1h find ph_xoa1h when mag_xoa1h=0
let pm = 180 + phc_xoa1h
echo "pm_deg = $&pm"

let tv = -ac1.v(xoa2t.o)/ac1.v(xoa2t.f)
let iz = ac2.i(v.xoa2t.vz)
let ti = iz/(1 - iz)
let t_xoa2t = (tv*ti - 1)/(tv + ti + 2)
let mag_xoa2t = db(t_xoa2t)
let ph_xoa2t = 180/pi*cph(t_xoa2t)
meas ac phc_xoa2t find ph_xoa2t when mag_xoa2t=0
let pm = 180 + phc_xoa2t
echo "pm_deg = $&pm"

let tv = -ac1.v(xoa2h.o)/ac1.v(xoa2h.f)
let iz = ac2.i(v.xoa2h.vz)
let ti = iz/(1 - iz)
let t_xoa2h = (tv*ti - 1)/(tv + ti + 2)
let mag_xoa2h = db(t_xoa2h)
let ph_xoa2h = 180/pi*cph(t_xoa2h)
meas ac phc_xoa2h find ph_xoa2h when mag_xoa2h=0
let pm = 180 + phc_xoa2h
echo "pm_deg = $&pm"

let tv = -ac1.v(xazr.o)/ac1.v(xazr.f)
let iz = ac2.i(v.xazr.vz)
let ti = iz/(1 - iz)
let t_xazr = (tv*ti - 1)/(tv + ti + 2)
let mag_xazr = db(t_xazr)
let ph_xazr = 180/pi*cph(t_xazr)
meas ac phc_xazr find ph_xazr when mag_xazr=0
let pm = 180 + phc_xazr
echo "pm_deg = $&pm"

let tv = -ac1.v(xgbw.o)/ac1.v(xgbw.f)
let iz = ac2.i(v.xgbw.vz)
let ti = iz/(1 - iz)
let t_xgbw = (tv*ti - 1)/(tv + ti + 2)
let mag_xgbw = db(t_xgbw)
let ph_xgbw = 180/pi*cph(t_xgbw)
meas ac phc_xgbw find ph_xgbw when mag_xgbw=0

meas ac a0 find mag_xgbw at=10
meas ac fu find frequency when mag_xgbw=0
let gbw = fu/1e6
echo "gbw_mhz = $&gbw"
echo "a0_db = $&a0"
.endc
.end
