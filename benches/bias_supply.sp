* bias_supply: bias currents against supply
* ------------------------------------------------------------------------------
* bias_supply.sp    Bias output currents over the supply range
* ------------------------------------------------------------------------------

.csparam vdd_corner={vdd}

* ---- Supply and reference ----------------------------------------------------
Vdd    vdd    0 dc {vdd} pwl(0 0 1u {vdd})
Vcmsrc vcmsrc 0 dc 0.9 ac 1 pwl(0 0 {0.9e-6/vdd} 0.9)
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
save v(xbias.sense) v(vcm)

* ---- Supply sweep ------------------------------------------------------------
* Points 0, 1 and 2 are 1.62 V, 1.80 V and 1.98 V, which covers the corner supply.
dc Vdd 1.62 1.98 0.18
let out1 = abs(@m.xbias.xo1c.msky130_fd_pr__pfet_01v8_lvt[id])
let out2 = abs(@m.xbias.xo2c.msky130_fd_pr__pfet_01v8_lvt[id])
let out3 = abs(@m.xbias.xu1c.msky130_fd_pr__pfet_01v8_lvt[id])
let out4 = abs(@m.xbias.xu2c.msky130_fd_pr__pfet_01v8_lvt[id])
let point = floor((vdd_corner - 1.62)/0.18 + 0.5)

* ---- Sensitivity -------------------------------------------------------------
let sens = vector(4)
let sens[0] = abs(out1[2] - out1[0])/0.36/out1[point]*100
let sens[1] = abs(out2[2] - out2[0])/0.36/out2[point]*100
let sens[2] = abs(out3[2] - out3[0])/0.36/out3[point]*100
let sens[3] = abs(out4[2] - out4[0])/0.36/out4[point]*100
let sens_pct_per_v = vecmax(sens)
let ibias_ua = out1[point]*1e6
let itrim_ua = out3[point]*1e6

* ---- Check against a transient -----------------------------------------------
* A sweep can rest in the zero-current state. The currents after a supply ramp
* must agree with the sweep at the corner supply, or the sensitivity is voided.
tran 10n 20u 0 50n
let last = length(time) - 1
let settled1 = abs(@m.xbias.xo1c.msky130_fd_pr__pfet_01v8_lvt[id][last])
let settled3 = abs(@m.xbias.xu1c.msky130_fd_pr__pfet_01v8_lvt[id][last])
let dc_tran_pct = 100*abs(settled1 - dc1.ibias_ua*1e-6)/settled1
let trim_check = 100*abs(settled3 - dc1.itrim_ua*1e-6)/settled3
if trim_check > dc_tran_pct
  let dc_tran_pct = trim_check
end
let sens_pct_per_v = dc1.sens_pct_per_v
if dc_tran_pct > 1
  let sens_pct_per_v = 1000
end
let ibias_ua = dc1.ibias_ua
let itrim_ua = dc1.itrim_ua
print sens_pct_per_v ibias_ua itrim_ua dc_tran_pct

* ---- Trim loop peaking -------------------------------------------------------
* Closed-loop response from vcm to the top of R_T. Peaking of 1 dB or less
* means a phase margin above about 55 deg. A dead loop reads as 100 dB.
ac dec 20 1k 100meg
let loop = v(xbias.sense)/v(vcm)
let loop_peak_db = vecmax(db(loop))
if abs(loop[0]) < 0.9
  let loop_peak_db = 100
end
print loop_peak_db
.endc
.end
