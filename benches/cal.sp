cal: start-up trim of the whole filter
* ------------------------------------------------------------------------------
* cal.sp    Offset before and after the start-up trim
* ------------------------------------------------------------------------------
.include ../ip/misfit_biquad.spice
.include ../ip/misfit.spice

* ---- Supply and references -----------------------------------------------------
Vdd  vdd  0 {vdd}
Vcm  vcms 0 0.9
Rcm  vcms vcm 1k
Rin  vcms vin 1k

* ---- Clock and reset -----------------------------------------------------------
* Reset is released at a falling clock edge, half a cycle before the logic sees it.
Vclk clks 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
Rclk clks clk 50
Vrst rsts 0 pwl(0 0 6.5u 0 6.501u {vdd})
Rrst rsts rst 50

* ---- Calibration logic (Icarus) ------------------------------------------------
* One threshold on every bridge, so that a level near it reads 0 or 1 as a
* synchroniser would resolve it.
Aadc [clk rst cmp1_n cmp2_n] [dclk drst dcmp1 dcmp2] sense
.model sense adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
Acal [dclk drst dcmp1 dcmp2] [d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0 dcal dazr dshorted ddone] logic
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/misfit_cal.vvp"] delay=100p)
Adac [d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0 dcal dazr dshorted ddone]
+ [t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0 cal azr shorted done] drive
.model drive dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n)

Xdut vin vout vcm clk t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0 cal azr shorted
+ cmp1_n cmp2_n vdd 0 misfit

* ---- ADC sampling capacitor, 1 pF in p2 ----------------------------------------
.include adc_load.inc
Xadc vout adct adcb smp bot vdd 0 adc_load

* ---- Run -----------------------------------------------------------------------
* KLU takes about a third off the run time of this netlist of many small devices.
.options klu
* 32 reset cycles, 212 to done (with the synchronisers) and 30 of filtering.
* Both integrators start at balance with D and B empty, because their open
* operating point leaves tens of mV that the reset cycles would not clear.
.ic v(xdut.v1)=0.9 v(vout)=0.9 v(xdut.xcore.vg1)=0.9 v(xdut.xcore.vg2)=0.9
+ v(xdut.xcore.n1)=0.9 v(xdut.xcore.n2)=0.9
.save v(vout) v(vcm) v(xdut.v1) v(xdut.p1) v(xdut.p2) v(done) v(rst) v(bot) v(smp)
.control
set wr_singlescale
set wr_vecnames
tran 10n 55u
wrdata cal.txt v(vout) v(vcm) v(xdut.p1) v(xdut.p2) v(done) v(rst) v(xdut.v1) v(bot) v(smp)
.endc
.end
