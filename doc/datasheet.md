# MISFIT datasheet

MISFIT is a single-ended switched-capacitor second-order low-pass filter on SKY130 for the anti-alias stage ahead of the delta-sigma ADC of a motor-current sense channel. It is a Fleischer-Laker biquad clocked at 5 MHz, with a Butterworth pole pair at 250 kHz, and it runs from 1.62 V to 1.98 V over -40 °C to 125 °C. After every reset a successive-approximation search trims the offsets of both op-amps in parallel. During the search each op-amp runs open-loop with its inputs shorted and acts as its own comparator, read against the level at which it sat in unity gain.

## 1. Description

Two integrators are built around one two-stage Miller op-amp design (misfit_opamp), each with its own 5-bit current trim DAC in its first-stage load. Integrator 1 transfers charge in p2 and holds in p1, integrator 2 transfers in p1 and holds in p2. With both outputs sampled at the end of p1 the transfer function is

    H(z) = C·G·z / ( D(B+F)·z² − (D(2B+F) − A·C)·z + D·B ),   H(1) = G/A.

The capacitors are arrays of identical 150 fF cap_mim_m3_1 units, each its own instance. The unit counts are G = 7, A = 7, D = 32, C = 9, F = 9 and B = 16, which give f0 = 249.7 kHz and Q = 0.703 with v1 peaking at 1.03 times vout, computed from the ideal H(z) of these counts. The right plates switch on the early phases and the left plates on the delayed ones, so only the right-plate switches put charge into an integrator, and that charge does not depend on the signal.

```
 vcm 0.9 V ──(1 kΩ, off-chip)──┬── 5 pF MIM decoupling
                               │
 vin ──[G]──► int 1 (D, OA1) ──v1──[C]──► int 2 (B, OA2) ──┬──► vout ──► ADC sampling cap, 1 pF, in p2
          ▲                                  ▲    │        │
          └───────────────[A]────────────────┼────┴──[F]───┤ (F damps int 2)
                                             └─────────────┘
 clk ──► misfit_clkgen ──► p1 p1d p2 p2d and complements (all low while cal)
 misfit_bias ──► tail currents to OA1, OA2 ; vcm/R_T unit currents to both trim DACs
 OA1, OA2 outputs ──► readouts, NANDs gated by shorted, two inverters ──► cmp1_n, cmp2_n ──► misfit_cal
 misfit_cal ──► trim1[4:0], trim2[4:0], cal, azr, shorted, done
```

A constant-gm beta multiplier (misfit_bias) biases both op-amps and supplies the trim DACs with a unit current of vcm/R_T, so the trim step follows R_B/R_T and holds over corners. A two-phase non-overlap generator of kit cells (misfit_clkgen) derives p1, p2, their delayed copies and their complements from one clock and holds every phase low while cal is high. Each op-amp output has an auto-zeroed readout (misfit_readout) that feeds the calibration logic (rtl/misfit_cal.sv) through a NAND gated by shorted.

## 2. Pins

The pins of the analog top level misfit are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| vin | in | Signal input, 0.9 V common mode, 0.6 Vpp full scale |
| vout | out | Filter output, valid in p2, drives the ADC's 1 pF sampling capacitor |
| vcm | in | 0.9 V reference through its source impedance (1 kΩ), decoupled on chip by 5 pF |
| clk | in | 5 MHz clock |
| trim1[4:0], trim2[4:0] | in | Trim codes of OA1 and OA2 from misfit_cal, offset binary, mid-code 10000 |
| cal | in | High while the calibration runs: every phase low, trim DAC half unit steered |
| azr | in | Both op-amps in unity gain, integrating capacitors discharged |
| shorted | in | Both op-amps open-loop with their inputs at vcm, readouts enabled |
| cmp1_n, cmp2_n | out | Comparator readouts, low when the op-amp output rises from its azr level, high while shorted is low |
| vdd, vss | supply | 1.62 V to 1.98 V |

The calibration logic misfit_cal has the ports in the following table.

| Port | Direction | Description |
|---|---|---|
| clk | in | 5 MHz clock, the filter's own |
| rst_n | in | Asynchronous reset, active low, released synchronously |
| cmp1_n, cmp2_n | in | Readouts of OA1 and OA2, each through a two-flop synchroniser |
| trim1[4:0], trim2[4:0] | out | Trim codes, 10000 in reset |
| cal, azr, shorted | out | Calibration controls to misfit |
| done | out | High once the search has ended, until the next reset |

## 3. Operating conditions

Every figure of section 5 holds over the conditions in the following table.

| Condition | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 °C to 125 °C |
| Clock | 5 MHz, 50 % duty |
| Input | 0.6 Vpp around vcm, through 1 kΩ |
| Load | 1 pF ADC sampling capacitor in p2, bottom-plate sampled |
| Sign-off corners | tt (1.8 V, 27 °C); slow_cold (ss, 1.62 V, -40 °C, resistors and capacitors high); fast_hot (ff, 1.98 V, 125 °C, resistors and capacitors low) |

## 4. Calibration sequence

While rst_n is low the filter runs with both trims at mid-code. On release cal rises, the phases stop and azr holds for 40 cycles while the bias settles. Each of the five bits, MSB first, then takes 32 cycles, as the following table shows.

| Cycles | azr | shorted | Action |
|---|---|---|---|
| 0 to 7 | 1 | 0 | unity gain, D and B discharged, readouts auto-zeroed |
| 8 | 0 | 0 | idle |
| 9 to 30 | 0 | 1 | op-amps open-loop, readouts enabled |
| 31 | 0 | 0 | idle, the bit is taken from the synchroniser |

A final azr interval of 9 cycles follows with cal already low, so the phases run while both integrators are still shorted and every capacitor resamples. done rises 209 cycles after release, and the whole filter on transistors (extracted op-amps) counted 212 cycles from the release of rst_n to done in every sample of the CI run named in section 5 (row cal_cycles). Only the residual of OA1 reaches the output at DC, as vout = (G/A)·vin + (1 + G/A)·Vos1, while the offset of OA2 only shifts v1.

## 5. Electrical characteristics

The table below gives every row of the specification and of the design review with its smallest, typical and largest figure over the three corners, their temperatures and the mismatch samples. Typ is the figure at tt where the row has one value there. Source says what was simulated. "extracted op-amp" means that the drawn op-amp with its trim DAC is simulated from its extracted netlist (capacitance only) and every other block from its schematic with junction areas and estimated wire loads. "model" is the equation model of section 7 with its parameters from simulations of the extracted op-amp at the same corner. The noise figure is an estimate from .noise and kT/C, not a periodic noise analysis, because ngspice has none and its devices are silent in transient.

<!-- characteristics: generated by python3 -m misfit.datasheet -->
Generated from the values of the CI run on 1a9739a.

| Parameter | Row | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Op-amp settling to 0.1% of a 0.5 V step, loaded as in the integrator (transistors; extracted once drawn) | settle | 25.66 |  | 105.5 | ns | ≤ 80 | extracted op-amp |
| Op-amp loop phase margin with the integrator's feedback and load, in every phase (transistors; extracted once drawn) | phase_margin | 60.14 |  | 82.33 | deg | ≥ 55 | extracted op-amp |
| Trim DAC range referred to the op-amp input, the smaller of the two directions | trim_range | 16.91 | 17.65 | 18.19 | mV | ≥ 15 | extracted op-amp |
| Whole filter, 100 kHz 0.6 Vpp tone over 200 clock cycles: gain error against the ideal response of its capacitor ratios, typical corner (transistors) | gain_typical | 0.00009 | 0.00009 | 0.00009 | dB | ≤ 0.3 | extracted op-amp |
| Whole filter, 100 kHz 0.6 Vpp tone over 200 clock cycles: gain error against the ideal response of its capacitor ratios, every corner (transistors) | gain | 0.00009 | 0.00009 | 0.00732 | dB | ≤ 0.3 | extracted op-amp |
| Supply power of the whole filter while it filters the tone (transistors) | power | 1.315 | 1.315 | 1.315 | mW | ≤ 3 | extracted op-amp |
| Filter output offset after the start-up trim, every fixed-seed mismatch sample at every corner (transistors) | offset_trimmed | 0.02320 |  | 1.176 | mV | ≤ 4 | extracted op-amp |
| Clock cycles from reset release to the end of calibration (transistors with the calibration logic) | cal_cycles | 212 |  | 212 | cycles | ≤ 256 | extracted op-amp |
| Filter output offset before trim, reported (transistors) | offset_untrimmed | 0.01010 |  | 5.879 | mV | reported | extracted op-amp |
| Bias within 2% of its final current after the supply crosses 1.62 V, for supply ramps of 1 us and 100 us (transistors) | bias_startup | 0 |  | 2.077 | us | ≤ 5 | extracted op-amp |
| Model's 100 kHz gain against the transistors' at the same corner | model_gain | 0.00156 | 0.00355 | 0.00355 | dB | ≤ 0.1 | model |
| Output noise integrated to 2.5 MHz: an estimate from .noise and kT/C, not a periodic noise analysis | noise | 216.8 | 225.7 | 302.6 | uVrms | ≤ 150 | .noise estimate |
| Model SNDR for a 0.6 Vpp 100 kHz tone | sndr | 57.37 | 59.98 | 60.50 | dB | ≥ 60 | model |
| Self-checking bench of the calibration logic against its model: failed checks | logic_bench | 0 | 0 | 0 |  | ≤ 0 | RTL |
| Reset test in Icarus: outputs unknown after reset | logic_reset | 0 | 0 | 0 |  | ≤ 0 | RTL |
| Calibration logic after the stock OpenROAD flow: worst setup slack at slow and fast corners | logic_setup_slack | 4.400 | 4.400 | 4.400 | ns | ≥ 0 | routed logic |
| Calibration logic after the stock OpenROAD flow: worst hold slack at slow and fast corners | logic_hold_slack | 0.1180 | 0.1180 | 0.1180 | ns | ≥ 0 | routed logic |
| Calibration logic after the stock OpenROAD flow: routing violations | logic_route | 0 | 0 | 0 |  | ≤ 0 | routed logic |
| Area of the drawn op-amp with its trim DAC | opamp_area | 14271 |  | 14271 | um2 | reported | layout |
| Output offset after a trim whose reset is released at the supply's 1.62 V crossing (transistors) | offset_powerup | 0.4760 | 0.4760 | 0.5202 | mV | ≤ 4 | extracted op-amp |
| Switch on-resistance over 0.5 V to 1.3 V, sized at slow_cold (transistors) | ron | 0.5609 | 0.8383 | 2.741 | kOhm | ≤ 3 | schematic |
| Right-plate switch on-resistance at 0.9 V, sized at slow_cold (transistors) | ron_vg | 1.196 | 1.470 | 2.581 | kOhm | ≤ 3 | schematic |
| Change of every bias output current from 1.62 V to 1.98 V (transistors) | bias_sensitivity | 0.4056 | 0.7002 | 1.455 | %/V | ≤ 4 | extracted op-amp |
| Start-up branch current once the bias core runs (transistors) | startup_current | 0.1570 | 0.2717 | 0.4126 | uA | ≤ 1 | extracted op-amp |
| Trim LSB referred to the op-amp input, low bound, so 15 codes above mid-code reach 16 mV (transistors) | trim_lsb_low | 1.124 | 1.172 | 1.209 | mV | ≥ 1.07 | extracted op-amp |
| Trim LSB referred to the op-amp input, high bound, for the residual budget (transistors) | trim_lsb_high | 1.124 | 1.172 | 1.209 | mV | ≤ 1.3 | extracted op-amp |
| Largest error of one trim code step against the mean LSB, over all 32 codes (transistors) | trim_dnl | 0.1078 | 0.1275 | 0.1350 | LSB | ≤ 0.5 | extracted op-amp |
| Trim code steps that move the offset the wrong way, over all 32 codes (transistors) | trim_monotonic | 0 | 0 | 0 |  | ≤ 0 | extracted op-amp |
| Op-amp unity-gain frequency with the OA1 transfer load, typical corner (transistors) | gbw_typical | 52.92 | 52.92 | 52.92 | MHz | ≥ 55 | extracted op-amp |
| Op-amp unity-gain frequency with the OA1 transfer load, every corner (transistors) | gbw | 44.43 | 52.92 | 70.46 | MHz | ≥ 44 | extracted op-amp |
| Op-amp DC open-loop gain (transistors) | open_loop_gain | 72.15 | 76.48 | 76.48 | dB | ≥ 70 | extracted op-amp |
| Least VDS - VDSAT over the op-amp's tail, input pair, cascodes, mirror, second stage and its sink at 0.9 V common mode (transistors) | vds_margin | 82.38 |  | 153.4 | mV | ≥ 50 | extracted op-amp |
| Op-amp supply current with its bias and trim inputs and the nulling replica, at 0.9 V common mode (transistors) | opamp_supply | 341.2 | 341.2 | 341.2 | uA | ≤ 350 | extracted op-amp |
| Op-amp settling to 0.1% of a 0.5 V step as a follower in its hold configuration, its input stepped from 0.65 V to 1.15 V, beyond the common mode of the filter, reported (transistors) | follower_settle | 40.15 |  | 88.65 | ns | reported | extracted op-amp |
| VSD - VDSAT of the current source that feeds the gate of the nulling device, reported (transistors) | replica_headroom | 0.4430 | 85.23 | 175.0 | mV | reported | extracted op-amp |
| Nulling resistance times the second stage's transconductance, reported (transistors) | nulling_ratio | 2.733 | 3.007 | 3.636 |  | reported | extracted op-amp |
| Frequency where the phase of the op-amp's own gain (loop gain over the transfer to its differential input) with the OA1 transfer load reaches -135 deg, over its unity-gain frequency, reported (transistors) | pole_ratio | 1.817 | 2.476 | 3.863 |  | reported | extracted op-amp |
| Wrong comparator decisions of an op-amp with its switches, D and readout chain at +-0.2 mV residual (transistors) | compare_errors | 0 |  | 0 |  | ≤ 0 | extracted op-amp |
| Smallest non-overlap between the two sides of the clock phases (transistors) | nonoverlap | 2.572 | 3.542 | 6.276 | ns | ≥ 2 | schematic |
| Smallest clock phase width at half supply (transistors) | phase_width | 88.95 | 94.14 | 95.67 | ns | ≥ 88 | schematic |
| Slowest 10 % to 90 % phase edge into the switch loads (transistors) | phase_edge | 0.2770 | 0.3203 | 0.5528 | ns | ≤ 1 | schematic |
| Smallest fall of a delayed phase after its early phase (transistors) | phase_delay | 1.487 | 1.865 | 4.239 | ns | ≥ 1 | schematic |
| Final code of the search against a comparator that reads high up to code 10111 | smoke_code1 | 23 | 23 | 23 |  | 23 to 23 | schematic |
| Final code of the search against a comparator that reads high up to code 00111 | smoke_code2 | 7 | 7 | 7 |  | 7 to 7 | schematic |
| Smallest non-overlap at ff, 1.98 V and -40 C (transistors) | nonoverlap_fast_cold | 2.236 |  | 2.236 | ns | ≥ 2 | schematic |
| Op-amp loop phase margin in every configuration at -40 C, 27 C and 125 C, every corner (transistors) | phase_margin_temps | 55.71 |  | 87.18 | deg | ≥ 55 | extracted op-amp |
| Op-amp settling to 0.1% of a 0.5 V step in both transfers at -40 C, 27 C and 125 C, every corner (transistors) | settle_temps | 24.00 |  | 105.5 | ns | ≤ 80 | extracted op-amp |
| Op-amp unity-gain frequency with the OA1 transfer load at -40 C, 27 C and 125 C, every corner (transistors) | gbw_temps | 42.25 |  | 70.46 | MHz | ≥ 44 | extracted op-amp |
| Op-amp DC open-loop gain at -40 C, 27 C and 125 C, every corner (transistors) | open_loop_gain_temps | 72.15 |  | 77.36 | dB | ≥ 70 | extracted op-amp |
| Op-amp loop phase margin in every configuration with fixed-seed mismatch, at both ends of the temperature range, so that the nulling replica's mismatch against X6 and Xz is covered (transistors) | phase_margin_mismatch | 49.29 |  | 89.56 | deg | ≥ 55 | extracted op-amp |
| Trim DAC range referred to the op-amp input, the smaller of the two directions, with fixed-seed mismatch (transistors) | trim_range_mismatch | 16.20 |  | 19.10 | mV | ≥ 15 | extracted op-amp |
| Trim LSB referred to the op-amp input with fixed-seed mismatch, within the bounds of trim_lsb_low and trim_lsb_high (transistors) | trim_lsb_mismatch | 1.084 |  | 1.274 | mV | 1.07 to 1.3 | extracted op-amp |
| Largest error of one trim code step against the mean LSB with fixed-seed mismatch (transistors) | trim_dnl_mismatch | 0.1077 |  | 0.4332 | LSB | ≤ 0.5 | extracted op-amp |
| Trim code steps that move the offset the wrong way with fixed-seed mismatch (transistors) | trim_monotonic_mismatch | 0 |  | 0 |  | ≤ 0 | extracted op-amp |
| Bias within 2% of its final current after the supply crosses 1.62 V, 1 us and 100 us ramps, with fixed-seed mismatch (transistors) | bias_startup_mismatch | 0 |  | 2.122 | us | ≤ 5 | extracted op-amp |
| Start-up branch current once the bias core runs, with fixed-seed mismatch (transistors) | startup_current_mismatch | 0.1556 |  | 0.4141 | uA | ≤ 1 | extracted op-amp |
| OA1 input offset left after the trim, read in the final azr interval (transistors) | residual | 0.00530 |  | 0.6308 | mV | ≤ 0.85 | extracted op-amp |
| Output offset less twice the OA1 residual, mostly charge injected into vg1 (transistors) | injection | 0.00130 |  | 0.4540 | mV | ≤ 1 | extracted op-amp |
| Extracted op-amp loop phase margin with the integrator's feedback, switches and load, in every phase, from -40 C to 125 C at each corner | phase_margin | 56.02 |  | 87.18 | deg | ≥ 55 | extracted |

The rows below give the range of each figure at each corner, over its configurations, temperatures and samples.

| Row | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| model_gain | 0.00355 | 0.00156 | 0.00206 | dB |
| sndr | 59.98 | 60.50 | 57.37 | dB |
| noise | 225.7 | 216.8 | 302.6 | uVrms |
| gain | 0.00009 | 0.00732 | 0.00376 | dB |
| gbw | 52.92 | 44.43 | 70.46 | MHz |
| phase_margin | 62.81 to 80.92 | 69.81 to 82.33 | 60.14 to 80.84 | deg |
| settle | 35.66 to 60.11 | 48.60 to 105.5 | 25.66 to 56.74 | ns |
| offset_trimmed | 0.02320 to 1.176 | 0.09340 to 0.7379 | 0.09850 to 1.086 | mV |
<!-- end of characteristics -->

Rows that are missed stand in signoff/pending with their reasons and the attempts made, and the README's results table gives each row's worst corner.

## 6. Typical curves

The response of the whole filter on transistors at tt is plotted against the equation model and the ideal H(z) of its capacitor units in the figure below. Each transistor point is one run of the filter with a 0.6 Vpp tone, and the gain is fitted from vin at the end of p1 and vout as the ADC holds it. The model takes its parameters from the model bench run named in the figure's title, and both use the extracted op-amps.

![Frequency response](response.png)

The output offset of every mismatch sample of the cal bench, before and after the start-up trim, is plotted in the figure below (whole filter on transistors with the extracted op-amps and the calibration logic co-simulated).

![Output offset before and after trim](offset.png)

## 7. Equation model

misfit/model.py steps both integrators period by period. Each transfer aims at the value that charge conservation on its virtual ground gives with the op-amp's finite gain and residual offset, slews towards it and then settles with one time constant over the phase time that the clock generator leaves. kT/C of every switched capacitor, each op-amp's sampled noise in its transfer and OA2's noise while it holds are drawn with a fixed seed, and capacitor mismatch comes from the kit's MIM area coefficient and the unit size. The model bench (`python3 -m misfit.model bench`) takes A0 and GBW from an open-loop run with the OA1 transfer load, the slew rate and settling time constant of both transfers from 0.5 V steps, the trim LSB from the follower at every code and each op-amp's sampled noise from the noise bench's .noise runs, all at the corner of the run. It then runs the whole filter on transistors with a 100 kHz tone over 77 periods and compares the model's gain over the same window (row model_gain). Its SNDR (row sndr) comes from 8192 model periods of a 0.6 Vpp tone at 100.7 kHz, the nearest coherent frequency, with noise and slew.

## 8. Blocks

### 8.1 Op-amp

The op-amp is a two-stage Miller design. Its devices are given in the following table, with sizes from ip/misfit_opamp.spice (W and L in µm). The currents and resistance in the notes are the design values that the schematic's comments give at tt, not figures of a sign-off run.

| Device | Role | W / L | Note |
|---|---|---|---|
| Xbias | reference diode | 16 / 4 | 10 µA from misfit_bias |
| Xtail | tail | 128 / 4 | 80 µA |
| X1, X2 | input pair, nfet_01v8_lvt | 45 / 1.5 | gm/Id near 16 |
| Xc1, Xc2 | first-stage cascodes | 20 / 0.5 | see section 10 |
| X3, X4 | PMOS mirror load | 24 / 1.5 | |
| X6 | second stage | 42 / 0.7 | |
| X7, X7c | second-stage sink and cascode | 352.8 / 4, 48 / 0.5 | about 218 µA |
| Xz | nulling resistor, NMOS in triode | 9.8 / 0.7, 14 fingers | about 2.8 kΩ at tt |
| Xr1, Xr3, Xrs, Xrg | replica that biases Xz | | Rz tracks 1/gm of X6 |
| Xcc | Miller capacitor, MIM | 27.2 × 27.2 | 1.5 pF |
| Xdac | trim DAC | | section 8.2 |

The nulling resistor Xz is an NMOS in triode whose gate sits one replica VGS above a copy of the first-stage output. Xr1 copies the second stage at its current density, Xr3 is two fingers of Xz, and Xrg feeds Xr3 from a long PMOS source. Rz·gm6 therefore holds over process, supply and temperature, and the nulling zero sits near the second-stage pole.

### 8.2 Trim DAC

The trim DAC steers binary-weighted sinks built of 2 µm unit fingers between the two load branches, so the first stage's common-mode current never changes. Wide and narrow devices differed by up to 30 % in current per width in a design run of the trim DAC on the schematic, so every sink and the reference use the same finger. Code k gives an input-referred offset of (2k − 31)·LSB/2, and a half unit steered by cal re-centres the residual after the search to ±LSB/2. An LSB of 1.07 mV to 1.3 mV gives 15 codes of at least 16 mV above mid-code.

### 8.3 Bias

The bias is a K = 4 beta multiplier on an nfet_01v8_lvt core with R_B of res_high_po, cascoded on both sides for supply rejection, with a start-up branch that draws under 1 µA once the core runs. A small OTA forces vcm across R_T, a chain of 39 of R_B's unit resistors, and mirrors the result as the trim unit current. The LSB therefore follows R_B/R_T, and 39 units put its spread over corners and mismatch in the middle of the 1.07 mV to 1.3 mV window.

### 8.4 Switches

Every switch on a left plate and in the calibration paths is misfit_tgate (NMOS-LVT 5/0.15 µm beside PMOS-LVT 9/0.35 µm). The four right-plate switches are misfit_tgate_vg, one PMOS-LVT of 10/0.35 µm. Both terminals of a right-plate switch sit at vcm, so the PMOS alone conducts at every corner, and a single device injects the same charge on both edges of a plate.

### 8.5 Clock generator

The clock generator is built of kit cells. Each side waits for the other side's delayed phase, an inverter into a MIM capacitor sets the non-overlap, and a NAND lets a phase turn off at once. en is retimed on the falling clock edge, so a change of cal never cuts or starts a phase early.

### 8.6 Readout

misfit_readout couples its op-amp's output through 100 fF into a self-biased long-channel inverter, which an auto-zero switch shorts while azr is high. During shorted the inverter amplifies the output's departure from its own azr level, and a second inverter restores the polarity. A header powers the block only while cal is high, and the auto-zero switch stays closed while cal is low, so the block draws no current while the filter runs.

### 8.7 Calibration logic

misfit_cal is synthesised on sky130_fd_sc_hd and taken through the kit's stock OpenROAD flow by flow/run.sh, with the slow and fast Liberty corners and a 5 % derate. Its self-checking testbench and reset test run in Icarus (rows logic_bench and logic_reset), and the flow's slack and routing violations are rows logic_setup_slack, logic_hold_slack and logic_route.

## 9. Layout and area

The op-amp with its trim DAC is drawn by layout/opamp.py from the kit's layers with klayout.db. It reads every device size from the schematics, splits each transistor into fingers that add up to its width, puts the input pair in ABBA over BAAB with dummies, matches the mirror load alike, places the DAC's unit sinks and its reference in one common-centroid array with dummies, and draws the Miller capacitor as one MIM. The layout passes the kit's KLayout DRC deck and Magic's rules with no error and matches its schematic in Netgen (signoff/opamp.toml). Its bounding box is given as row opamp_area in section 5. The other blocks are not drawn.

![Op-amp layout](opamp_layout.png)

The picture is made by `$PYTHON_EXE layout/plot.py build/layout/misfit_opamp.gds doc/opamp_layout.png 1000` from the GDS that `make layout` writes for commit b4137cc, whose layout is unchanged since.

## 10. Deviations from the specification's wording

The specification asks for a two-stage Miller op-amp. The first stage carries NMOS cascodes (Xc1, Xc2) over the input pair, which that wording does not list. Without them the open-loop gain was 68.1 dB at fast_hot against 70 dB, in a design run of the first op-amp on the schematic (doc/failures.md, section 1). Their gate sits one diode drop above the tail, so the input pair's drain follows the common mode, and the smallest VDS − VDSAT of the signal-path devices is held at 50 mV or more (row vds_margin).

## 11. Accuracy of the figures

The benches keep ngspice's default tolerance (reltol = 1e-3) to hold their CPU time. It allows about 0.9 mV of error on a node at 0.9 V, and a design run of the whole filter at rest, on the schematic, read its output offset 0.8 mV higher at that tolerance than at reltol = 1e-4, at fast_hot with the first-cut switches. Offset figures therefore carry an error of that order. The model's agreement row compares the model with one transistor run at each corner and is no proof of the model elsewhere. The noise figure is an estimate, as section 5 says.

Some things were not run. No periodic noise analysis was made, and SNDR comes from the model alone, because a record long enough for it is far beyond a transistor run in CI. The model bench and the noise bench take no mismatch samples. Only the op-amp with its trim DAC is drawn, so the switches, capacitor arrays, bias, clock generator and readouts are schematics with estimated wire loads, and the routed calibration logic is not simulated with the analog blocks. The corner crossings of doc/crossings.md cover only the short benches, and they run outside CI.
