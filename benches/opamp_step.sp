* opamp_step: op-amp settling in every integrator configuration
* ------------------------------------------------------------------------------
* opamp_step.sp    0.1 % settling of 0.5 V output steps
* ------------------------------------------------------------------------------

* ---- Transfer configuration --------------------------------------------------------
* A reset switch closes the loop until 100 ns. The input capacitor is then driven
* so that the output goes to 0.65 V, up to 1.15 V and back down to 0.65 V.
.subckt transfer vcm vin rst rst_b ibias itrim vdd vss nf=32 ni=14 nl=11
Xop vcm inn out ibias itrim vdd vss vss vss vss vss vdd vss misfit_opamp
Xrs out inn rst rst_b vdd vss misfit_tgate
Xf  out inn sky130_fd_pr__cap_mim_m3_1 w={sqrt(nf*75)-0.15} l={sqrt(nf*75)-0.15}
Xi  inn vin sky130_fd_pr__cap_mim_m3_1 w={sqrt(ni*75)-0.15} l={sqrt(ni*75)-0.15}
Xl  out vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(nl*75)-0.15} l={sqrt(nl*75)-0.15}
.ends transfer

* ---- Unity-feedback configuration ----------------------------------------------
* With a feedback factor of 1 no input capacitor can make the step, so the
* non-inverting input is stepped through 1 kOhm instead. Its common mode then
* moves with the output, which is harder on the tail than the filter ever is.
.subckt unity vstep ibias itrim vdd vss nl=1
Rin vstep inp 1k
Xop inp inn out ibias itrim vdd vss vss vss vss vss vdd vss misfit_opamp
Xs  out inn vdd vss vdd vss misfit_tgate
Xl  out vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(nl*75)-0.15} l={sqrt(nl*75)-0.15}
.ends unity

* ---- Supplies and vcm ------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vref vref 0 0.9
Rcm  vref vcm 1k
Xdc1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xdc2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xdc3 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xdc4 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ---- Reset and steps ---------------------------------------------------------------
Vrst  rst_s   0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vrstb rst_bs  0 pwl(0 0 100n 0 101n {vdd})
Rrst  rst_s   rst   50
Rrstb rst_bs  rst_b 50
* Input swings for a 0.5 V output step at 14/32 and 9/25
Vin1 vin1_s 0 pwl(0 0.9 200n 0.9 201n 1.4714 400n 1.4714 401n 0.3286 600n 0.3286 601n 1.4714)
Vin2 vin2_s 0 pwl(0 0.9 200n 0.9 201n 1.5944 400n 1.5944 401n 0.2056 600n 0.2056 601n 1.5944)
Rin1 vin1_s vin1 1k
Rin2 vin2_s vin2 1k
Vstep vstep 0 pwl(0 0.9 200n 0.9 201n 0.65 400n 0.65 401n 1.15 600n 1.15 601n 0.65)

* ---- Bias ----------------------------------------------------------------------
XbiasA vcm ib1 ib2 it1 it2 vdd 0 misfit_bias
XbiasB vcm ib3 ib4 it3 it4 vdd 0 misfit_bias

* ---- Configurations --------------------------------------------------------------
* The azr configuration is the OA1 hold one (feedback 1, wiring load), so it is
* not simulated twice.
Xoa1t vcm vin1 rst rst_b ib1 it1 vdd 0 transfer nf=32 ni=14 nl=11
Xoa2t vcm vin2 rst rst_b ib2 it2 vdd 0 transfer nf=25 ni=9  nl=3
Xoa1h vstep ib3 it3 vdd 0 unity nl=1
Xoa2h vstep ib4 it4 vdd 0 unity nl=15

.control
save xoa1t.out xoa2t.out xoa1h.out xoa2h.out
tran 0.1n 800n 0 0.2n

* ---- Settling, 0.5 mV band about the value 190 ns after the step --------------
foreach node xoa1t.out xoa2t.out xoa1h.out xoa2h.out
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
.endc
.end
