cosim_smoke: calibration logic under d_cosim against a fixed comparator
* ------------------------------------------------------------------------------
* cosim_smoke.sp    Calibration logic co-simulation smoke test
* ------------------------------------------------------------------------------

* ---- Supply, clock and reset ----------------------------------------------------
Vdd   vdd  0 {vdd}
Vclk  clks 0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
Rclk  clks clk 50
Vrst  rsts 0 PWL(0 0 1.2u 0 1.201u {vdd})
Rrst  rsts rst_n 1k
Vhalf half 0 {vddd/2}

* ---- Comparator stand-in ---------------------------------------------------------
* cmp_n is 1 while the code is at or below its target, as an op-amp would give.
* NAND of bits 4 and 3 marks codes up to 10111, NOR of bits 4 and 3 codes up to 00111.
Xcmp1 t1_4 t1_3 0 0 vdd vdd cmp1_n sky130_fd_sc_hd__nand2_1
Xcmp2 t2_4 t2_3 0 0 vdd vdd cmp2_n sky130_fd_sc_hd__nor2_1

* ---- Calibration logic -----------------------------------------------------------
Ain [clk rst_n cmp1_n cmp2_n] [dclk drst dcmp1 dcmp2] sense
Acal [dclk drst dcmp1 dcmp2]
+    [d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0 dcal dazr dshorted ddone] logic
Aout [d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0 dcal dazr dshorted ddone]
+    [t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0 cal azr shorted done] drive

.model sense adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/misfit_cal.vvp"] delay=100p)
.model drive dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* ---- Run and figures -------------------------------------------------------------
* Crossing times come from vector minima, so a done that never rises gives a
* count far above the limit instead of a stale measurement. cal_cycles counts the
* clk rising edges from the release of rst_n to the one that raises done, so it
* holds the two edges of the reset synchroniser and the step out of reset.
.control
save half rst_n done t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0
tran 5n 46u
let threshold  = v(half)[0]
let last       = length(time) - 1
let t_rel      = vecmin(time + 1 * (v(rst_n) lt threshold))
let t_done     = vecmin(time + 1 * (v(done) lt threshold))
let cal_cycles = ceil((t_done - t_rel) / 200n)
let code1 = 16 * (v(t1_4)[last] gt threshold) + 8 * (v(t1_3)[last] gt threshold) + 4 * (v(t1_2)[last] gt threshold) + 2 * (v(t1_1)[last] gt threshold) + (v(t1_0)[last] gt threshold)
let code2 = 16 * (v(t2_4)[last] gt threshold) + 8 * (v(t2_3)[last] gt threshold) + 4 * (v(t2_2)[last] gt threshold) + 2 * (v(t2_1)[last] gt threshold) + (v(t2_0)[last] gt threshold)
print code1 code2 cal_cycles
.endc
.end
