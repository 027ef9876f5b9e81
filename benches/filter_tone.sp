filter_tone: whole filter with a 100 kHz tone
* ------------------------------------------------------------------------------
* filter_tone.sp    Tone gain and supply power of the whole filter
* ------------------------------------------------------------------------------
.include ../ip/misfit_biquad.spice
.include ../ip/misfit.spice

* ---- Supply and references -----------------------------------------------------
Vdd  vdd  0 {vdd}
Vcm  vcms 0 0.9
Rcm  vcms vcm 1k

* ---- Tone, 0.6 Vpp at 100 kHz --------------------------------------------------
Vin  vins 0 sin(0.9 0.3 100k 0 0 0)
Rin  vins vin 1k

* ---- Clock, 5 MHz with 1 ns edges ----------------------------------------------
Vclk clks 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
Rclk clks clk 50

* ---- Static control: trims at mid-code, calibration idle ----------------------
Vhi  hi 0 {vdd}
Rhi  hi hid 50
Vlo  lo 0 0
Rlo  lo lod 50

Xdut vin vout vcm clk hid lod lod lod lod hid lod lod lod lod lod lod lod cmp1_n cmp2_n vdd 0 misfit

* ---- ADC sampling capacitor, 1 pF in p2 ----------------------------------------
.include adc_load.inc
Xadc vout adct adcb smp bot vdd 0 adc_load

* ---- Run -----------------------------------------------------------------------
* KLU takes about a third off the run time of this netlist of many small devices.
.options klu
* Both integrators start at balance with D and B empty. Without it the operating
* point of the open integrators takes minutes to converge at slow_cold.
.ic v(xdut.v1)=0.9 v(vout)=0.9 v(xdut.xcore.vg1)=0.9 v(xdut.xcore.vg2)=0.9
+ v(xdut.xcore.n1)=0.9 v(xdut.xcore.n2)=0.9
.save v(vin) v(vout) v(vcm) v(vdd) v(xdut.p1) v(xdut.p2) v(adct) v(adcb) v(smp) v(bot) i(Vdd)
.control
set wr_singlescale
set wr_vecnames
tran 10n 40.05u
meas tran idd avg i(Vdd) from=20.05u to=40.05u
let power_mw = -idd * v(vdd)[0] * 1000
print power_mw
wrdata tone.txt v(vin) v(vout) v(vcm) v(xdut.p1) v(xdut.p2) v(adct) v(adcb) v(smp) v(bot)
.endc
.end
