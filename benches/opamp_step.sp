* opamp_step: op-amp settling in every integrator configuration
* ------------------------------------------------------------------------------
* opamp_step.sp    0.1 % settling of 0.5 V output steps
* ------------------------------------------------------------------------------
.include ../ip/misfit_bias.spice
.include ../ip/misfit_tgate.spice
.include ../ip/misfit_tgate_vg.spice
.include ../ip/misfit_readout.spice

.include integrators.inc

* ---- Configuration -----------------------------------------------------------------
* Both op-amps with their own misfit_bias, vcm network and readouts. They sit in
* azr until 100 ns, which sets the DC point. C samples v1 into vcm in p2, so the
* OA1 transfer also waits for vcm to recover.
.subckt config vref vins vcm v1 vout gsrc asrc csrc inp1 inp2 p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b azr azr_b vdd vss
Xcmf   vref   vcm    vss vcmfilter
Xbias  vcm    ibias1 ibias2 itrim1 itrim2 vdd vss misfit_bias
Rin    vins   vin    1k
Xoa1   inp1   n1     v1   ibias1 itrim1 vdd vss vss vss vss vss vdd vss misfit_opamp
Xoa2   inp2   n2     vout ibias2 itrim2 vdd vss vss vss vss vss vdd vss misfit_opamp
Xpair  vin    vcm    gsrc asrc csrc v1 n1 vout n2 p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b azr azr_b vdd vss pair
Xadc   vout   p2     p2_b p1   p1_b vdd vss adcload
Xro1   v1     azr    azr_b vss vdd ro1 vdd vss misfit_readout
Xro2   vout   azr    azr_b vss vdd ro2 vdd vss misfit_readout
Cwib1  ibias1 vss    10f
Cwib2  ibias2 vss    10f
Cwit1  itrim1 vss    10f
Cwit2  itrim2 vss    10f
.ends config

* ---- Supplies and azr --------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vref  vref  0 0.9
Vin   vins  0 0.9
Vazr  azrs  0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vazrb azrbs 0 pwl(0 0 100n 0 101n {vdd})
Razr  azrs  azr   50
Razrb azrbs azr_b 50

* ---- Steps -------------------------------------------------------------------------
* A transfer's step drives the left plates of the capacitors that carry it (G and
* A for OA1, C for OA2) through the 1 kOhm source impedance of the specification
* and their own left-plate switches, 14/32 and 9/25 of 0.5 V at the output.
Vg    gs    0 pwl(0 0.9 200n 0.9 201n 1.4714 400n 1.4714 401n 0.3286 600n 0.3286 601n 1.4714)
Rg    gs    g1t   1k
Vc    cs    0 pwl(0 0.9 200n 0.9 201n 1.5944 400n 1.5944 401n 0.2056 600n 0.2056 601n 1.5944)
Rc    cs    c2t   1k

* The op-amp that holds never steps in the filter, since its inputs stay at vcm.
* It takes the step as a follower on its non-inverting input, through 1 kOhm, and
* its input then spans 0.65 V to 1.15 V, beyond the common-mode range that the
* tail allows at slow_cold. Its time is printed on its own (follower_settle_ns).
Vh    hs    0 pwl(0 0.9 200n 0.9 201n 0.65 400n 0.65 401n 1.15 600n 1.15 601n 0.65)
Rh1   hs    h1    1k
Rh2   hs    h2    1k

* ---- Configurations ----------------------------------------------------------------
* Left plates that carry no step stay on their own switches, vcm and vout.
* Phases in the order p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b
*     vref vins vcm  v1   vout  gsrc  asrc  csrc  inp1  inp2  p1  p1b p2  p2b p1d     p2d
xoa1t vref vins cm1t v11t vo1t  g1t   g1t   cm1t  cm1t  cm1t  0   vdd vdd 0   0   vdd vdd 0   azr azr_b vdd 0 config
xoa2t vref vins cm2t v12t vo2t  cm2t  vo2t  c2t   cm2t  cm2t  vdd 0   0   vdd vdd 0   0   vdd azr azr_b vdd 0 config
xoa1h vref vins cm1h v11h vo1h  cm1h  vo1h  cm1h  h1    cm1h  vdd 0   0   vdd vdd 0   0   vdd azr azr_b vdd 0 config
xoa2h vref vins cm2h v12h vo2h  cm2h  vo2h  cm2h  cm2h  h2    0   vdd vdd 0   0   vdd vdd 0   azr azr_b vdd 0 config

.options klu

.control
* A step limit of 0.5 ns moves the settling times by under 0.1 ns against 0.2 ns,
* at half the CPU time.
save v11t vo2t v11h vo2h
tran 0.1n 800n 0 0.5n

* ---- Settling, 0.5 mV band about the value 190 ns after the step --------------
foreach node v11t vo2t
  meas tran vup find v($node) at=590n
  let errup = abs(v($node) - vup)
  meas tran tup when errup=0.5m cross=last from=401n to=595n
  let sup = (tup - 401n)*1e9
  echo "settle_ns = $&sup"
  meas tran vdown find v($node) at=790n
  let errdown = abs(v($node) - vdown)
  meas tran tdown when errdown=0.5m cross=last from=601n to=795n
  let sdown = (tdown - 601n)*1e9
  echo "settle_ns = $&sdown"
end

* ---- Followers ---------------------------------------------------------------
foreach node v11h vo2h
  meas tran vup find v($node) at=590n
  let errup = abs(v($node) - vup)
  meas tran tup when errup=0.5m cross=last from=401n to=595n
  let sup = (tup - 401n)*1e9
  echo "follower_settle_ns = $&sup"
  meas tran vdown find v($node) at=790n
  let errdown = abs(v($node) - vdown)
  meas tran tdown when errdown=0.5m cross=last from=601n to=795n
  let sdown = (tdown - 601n)*1e9
  echo "follower_settle_ns = $&sdown"
end
.endc
.end
