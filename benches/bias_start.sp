* bias_start: bias start-up on a supply ramp
* ------------------------------------------------------------------------------
* bias_start.sp    Bias start-up time after a supply ramp
* ------------------------------------------------------------------------------

.param tramp=1e-6
.option reltol=1e-4
.csparam tcross={tramp*1.62/vdd}
.csparam tstop={tramp+30e-6}

* ---- Supply and reference ----------------------------------------------------
Vdd    vdd    0 pwl(0 0 {tramp} {vdd})
Vcmsrc vcmsrc 0 pwl(0 0 {tramp*0.9/vdd} 0.9)
Rcm    vcmsrc vcm 1k
Xdec   vcm    0   sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF, as on the chip

* ---- Bias --------------------------------------------------------------------
Xbias vcm ibias1 ibias2 itrim1 itrim2 vdd 0 misfit_bias

* ---- Loads -------------------------------------------------------------------
* Both op-amps run as followers of vcm with their trim at mid-code 10000.
Xoa1 vcm out1 out1 ibias1 itrim1 vdd 0 0 0 0 0 vdd 0 misfit_opamp
Xoa2 vcm out2 out2 ibias2 itrim2 vdd 0 0 0 0 0 vdd 0 misfit_opamp

.control
save @m.xbias.xo1c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xo2c.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbias.xu1c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xu2c.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbias.xs1.msky130_fd_pr__pfet_01v8[id]
tran 10n $&tstop 0 50n

* ---- Output currents ---------------------------------------------------------
let out1 = abs(@m.xbias.xo1c.msky130_fd_pr__pfet_01v8_lvt[id])
let out2 = abs(@m.xbias.xo2c.msky130_fd_pr__pfet_01v8_lvt[id])
let out3 = abs(@m.xbias.xu1c.msky130_fd_pr__pfet_01v8_lvt[id])
let out4 = abs(@m.xbias.xu2c.msky130_fd_pr__pfet_01v8_lvt[id])
let last = length(time) - 1
let final1 = out1[last]
let final2 = out2[last]
let final3 = out3[last]
let final4 = out4[last]

* ---- Settling to 2 % ---------------------------------------------------------
* Each error starts positive at zero current and ends negative, so its last
* crossing is the entry time. A dead output skips the measures and fails.
if (final1 < 1e-7) | (final2 < 1e-7) | (final3 < 1e-7) | (final4 < 1e-7)
  let start_us = 1000
else
  let err1 = abs(out1 - final1) - 0.02*final1
  let err2 = abs(out2 - final2) - 0.02*final2
  let err3 = abs(out3 - final3) - 0.02*final3
  let err4 = abs(out4 - final4) - 0.02*final4
  meas tran enter1 when err1=0 cross=last
  meas tran enter2 when err2=0 cross=last
  meas tran enter3 when err3=0 cross=last
  meas tran enter4 when err4=0 cross=last
  let latest = enter1
  if enter2 > latest
    let latest = enter2
  end
  if enter3 > latest
    let latest = enter3
  end
  if enter4 > latest
    let latest = enter4
  end
  let start_us = (latest - tcross)*1e6
  if start_us < 0
    let start_us = 0
  end
end

let startup_ua = abs(@m.xbias.xs1.msky130_fd_pr__pfet_01v8[id][last])*1e6
let ibias1_ua = final1*1e6
let ibias2_ua = final2*1e6
let itrim1_ua = final3*1e6
let itrim2_ua = final4*1e6
print start_us startup_ua ibias1_ua ibias2_ua itrim1_ua itrim2_ua
.endc
.end
