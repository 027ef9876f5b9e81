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
* The sampler follows clk low, which holds p2, and is reset to vcm while clk is
* high, so every p2 takes a full charge from vout. Its edges share the clock's
* breakpoints to keep the step count down.
Vsmp smps 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
Rsmp smps smp 50
Vsmb smbs 0 pulse({vdd} 0 100n 1n 1n 99n 200n)
Rsmb smbs smb 50
Vrst rsts 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
Rrst rsts rst 50
Vrsb rsbs 0 pulse({vdd} 0 0 1n 1n 99n 200n)
Rrsb rsbs rsb 50
Xsmp vout adc smp smb vdd 0 misfit_tgate
Xrst adc  vcm rst rsb vdd 0 misfit_tgate
XCadc1 adc 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCadc2 adc 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ---- Run -----------------------------------------------------------------------
* KLU takes about a third off the run time of this netlist of many small devices.
.options klu
* Both integrators start at balance with D and B empty. Without it the operating
* point of the open integrators takes minutes to converge at slow_cold.
.ic v(xdut.v1)=0.9 v(vout)=0.9 v(xdut.xcore.vg1)=0.9 v(xdut.xcore.vg2)=0.9
+ v(xdut.xcore.n1)=0.9 v(xdut.xcore.n2)=0.9
.save v(vin) v(vout) v(vcm) v(vdd) v(xdut.p1) v(xdut.p2) i(Vdd)
.control
set wr_singlescale
set wr_vecnames
tran 10n 40.05u
meas tran idd avg i(Vdd) from=20.05u to=40.05u
let power_mw = -idd * v(vdd)[0] * 1000
print power_mw
wrdata tone.txt v(vin) v(vout) v(vcm) v(xdut.p1) v(xdut.p2)
.endc
.end
