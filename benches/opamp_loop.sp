* opamp_loop: loop gain of the op-amp in every integrator configuration
* ------------------------------------------------------------------------------
* opamp_loop.sp    Loop gain by Tian's method, every configuration
* ------------------------------------------------------------------------------
.include ../ip/misfit_bias.spice
.include ../ip/misfit_tgate.spice
.include ../ip/misfit_tgate_vg.spice
.include ../ip/misfit_readout.spice

.include integrators.inc

* ---- Configuration -----------------------------------------------------------------
* Both op-amps with their own misfit_bias, vcm network and readouts. Each loop is
* broken at its op-amp's output pin, and its probe stays transparent (0 V, 0 A)
* unless the control section excites it. The long NMOS from each inverting input
* to its output only sets the DC point, with its pole far below the crossover.
.subckt config vref vins vbleed p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b azr azr_b vdd vss
Xcmf   vref   vcm    vss vcmfilter
Xbias  vcm    ibias1 ibias2 itrim1 itrim2 vdd vss misfit_bias
Rin    vins   vin    1k

* OA1
Xoa1   vcm    inn1   o1   ibias1 itrim1 vdd vss vss vss vss vss vdd vss misfit_opamp
Vz1    f1     o1     dc 0 ac 0
Iinj1  0      f1     dc 0 ac 0
Xb1    inn1   vbleed f1   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OA2
Xoa2   vcm    inn2   o2   ibias2 itrim2 vdd vss vss vss vss vss vdd vss misfit_opamp
Vz2    f2     o2     dc 0 ac 0
Iinj2  0      f2     dc 0 ac 0
Xb2    inn2   vbleed f2   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Network and loads, readouts with cal low
Xpair  vin    vcm    vcm  f2   vcm  f1 inn1 f2 inn2 p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b azr azr_b vdd vss pair
Xadc   f2     p2     p2_b p1   p1_b vdd vss adcload
Xro1   f1     azr    azr_b vss vdd ro1 vdd vss misfit_readout
Xro2   f2     azr    azr_b vss vdd ro2 vdd vss misfit_readout
Cwib1  ibias1 vss    10f
Cwib2  ibias2 vss    10f
Cwit1  itrim1 vss    10f
Cwit2  itrim2 vss    10f
.ends config

* ---- Supplies ----------------------------------------------------------------------
* The bleed gates sit at the supply. At 1.4 V the bleed was off at ss and -40 C,
* and the operating point then took 30 s.
Vdd  vdd    0 {vdd}
Vref vref   0 0.9
Vin  vins   0 0.9
Vbl  vbleed 0 {vdd}

* ---- Configurations ----------------------------------------------------------------
* Phases in the order p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b azr azr_b. The azr rows
* are the search (every phase low) and the final azr interval, where the clocks
* already run. Every loop has its own copy of the circuit, because the two loops
* of a copy meet through vcm, whose 5 pF is only about 800 Ohm at the crossover.
*                         p1  p1b p2  p2b p1d     p2d     azr     supply
xoa1t   vref vins vbleed  0   vdd vdd 0   0   vdd vdd 0   0   vdd vdd 0 config
xoa1h   vref vins vbleed  vdd 0   0   vdd vdd 0   0   vdd 0   vdd vdd 0 config
xoa2t   vref vins vbleed  vdd 0   0   vdd vdd 0   0   vdd 0   vdd vdd 0 config
xoa2h   vref vins vbleed  0   vdd vdd 0   0   vdd vdd 0   0   vdd vdd 0 config
xazr    vref vins vbleed  0   vdd 0   vdd 0   vdd 0   vdd vdd 0   vdd 0 config
xaz1p1  vref vins vbleed  vdd 0   0   vdd vdd 0   0   vdd vdd 0   vdd 0 config
xaz1p2  vref vins vbleed  0   vdd vdd 0   0   vdd vdd 0   vdd 0   vdd 0 config
xaz2p1  vref vins vbleed  vdd 0   0   vdd vdd 0   0   vdd vdd 0   vdd 0 config
xaz2p2  vref vins vbleed  0   vdd vdd 0   0   vdd vdd 0   vdd 0   vdd 0 config

* The direct operating-point iterations never converge here, so they are
* skipped. Gmin stepped down by 2 at a time, giving up a step after 15
* iterations, needs the fewest iterations. Source stepping fails at slow_cold.
.options klu noopiter gminfactor=2 itl2=15

.control
* Configurations and the op-amp whose loop each one breaks
set inst = ( xoa1t xoa1h xoa2t xoa2h xazr xaz1p1 xaz1p2 xaz2p1 xaz2p2 )
set amp  = ( 1     1     2     2     1    1      1      2      2      )

* ---- Voltage, then current injection -------------------------------------------
* $name[1] ends the variable's name before the dot of a node name.
save xoa1t.inn1 xoa1t.vcm
let count = 0
foreach name $inst
  let count = count + 1
  set unit = $amp[$&count]
  save $name[1].o$unit[1] $name[1].f$unit[1] v.$name[1].vz$unit[1]#branch
  alter @v.$name[1].vz$unit[1][acmag] = 1
end
ac dec 20 10 2g
let count = 0
foreach name $inst
  let count = count + 1
  set unit = $amp[$&count]
  alter @v.$name[1].vz$unit[1][acmag] = 0
  alter @i.$name[1].iinj$unit[1][acmag] = 1
end
ac dec 20 10 2g

* ---- Loop gain, T = (Tv*Ti - 1)/(Tv + Ti + 2) ---------------------------------
let count = 0
foreach name $inst
  let count = count + 1
  set unit = $amp[$&count]
  let tv = -ac1.v($name[1].o$unit[1])/ac1.v($name[1].f$unit[1])
  let iz = ac2.i(v.$name[1].vz$unit[1])
  let ti = iz/(1 - iz)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  meas ac crossing find ph when mag=0
  let pm = 180 + crossing
  echo "configuration $name"
  echo "pm_deg = $&pm"
end

* ---- Open loop with the OA1 transfer load ----------------------------------------
* The op-amp's own gain is T over the network's transfer from the output to the
* differential input. In p2, C carries v1 into vcm, the non-inverting input, and
* dividing by the transfer to inn alone reads the unity-gain frequency about a
* quarter low. The non-dominant pole is read where the phase reaches -135 deg, so
* the nulling zero counts in it.
let tv = -ac1.v(xoa1t.o1)/ac1.v(xoa1t.f1)
let iz = ac2.i(v.xoa1t.vz1)
let ti = iz/(1 - iz)
let t = (tv*ti - 1)/(tv + ti + 2)
let a = t*ac1.v(xoa1t.f1)/(ac1.v(xoa1t.inn1) - ac1.v(xoa1t.vcm))
let mag = db(a)
let ph = 180/pi*cph(a)
meas ac a0 find mag at=10
meas ac fu when mag=0
meas ac crossing find ph when mag=0
meas ac fp when ph=-135
let pm = 180 + crossing
let gbw = fu/1e6
let pole = fp/fu
echo "configuration open loop"
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
echo "a0_db = $&a0"
echo "pole_ratio = $&pole"
.endc
.end
