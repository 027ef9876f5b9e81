# MISFIT datasheet

MISFIT is a single-ended switched-capacitor second-order low-pass filter on SKY130 for the anti-alias stage ahead of the delta-sigma ADC of a motor-current sense channel. It is a Fleischer-Laker biquad clocked at 5 MHz, with a Butterworth pole pair at 250 kHz, specified for 1.62 V to 1.98 V and -40 °C to 125 °C. Section 3 states which points of that range the figures of section 5 cover. After every reset a successive-approximation search trims the offsets of both op-amps in parallel. During the search each op-amp runs open-loop with its inputs shorted and acts as its own comparator, read against the level at which it sat in unity gain.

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

MISFIT is specified for the conditions in the following table.

| Condition | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 °C to 125 °C |
| Clock | 5 MHz, 50 % duty |
| Input | 0.6 Vpp around vcm, through 1 kΩ |
| Load | 1 pF ADC sampling capacitor in p2, bottom-plate sampled |
| vcm source | 0.9 V through at most 1 kΩ, decoupled on chip by 5 pF (5 ns), the value at which every bench runs; a larger source impedance was not run and is outside the specified conditions |

The figures of section 5 come from simulations at a few points of this range, and a figure holds only at the points where its row ran. The statement below is generated with the table of section 5 and lists those points, the corner crossings that ran outside CI and the rows that were not measured or missed.

<!-- coverage: generated by python3 -m misfit.datasheet -->
The figures of section 5 come from the CI run on f7da532, a whole sign-off run of the configurations misfit and opamp. Its corners are given in the following table, and the Conditions of each row name those that the row ran at.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 °C | typical | typical |
| slow_cold | ss | 1.62 V | -40 °C | high | high |
| fast_hot | ff | 1.98 V | 125 °C | low | low |

The combinations of process, supply and temperature that the runs reached are given in the following table, with the number of rows that ran at each in the sign-off run and the crossings that ran there.

| Process | Supply | Temperature | Sign-off run | Crossings |
|---|---|---|---|---|
| tt | 1.8 V | -40 °C | tt at -40 °C, 8 rows | not run |
| tt | 1.8 V | 27 °C | tt, 51 rows | not run |
| tt | 1.8 V | 125 °C | tt at 125 °C, 8 rows | not run |
| ss | 1.62 V | -40 °C | slow_cold, 48 rows | slow_passives_low (passives low), slow_cold_cap_high (resistor low, capacitor high) |
| ss | 1.62 V | 27 °C | slow_cold at 27 °C, 5 rows | not run |
| ss | 1.62 V | 125 °C | slow_cold at 125 °C, 8 rows | slow_hot (passives high), slow_hot_res_high (resistor high, capacitor low), slow_hot_cap_high (resistor low, capacitor high) |
| ss | 1.98 V | -40 °C | not run | slow_cold_high_vdd (passives high) |
| ss | 1.98 V | 125 °C | not run | not run |
| ff | 1.62 V | -40 °C | not run | not run |
| ff | 1.62 V | 125 °C | not run | fast_hot_low_vdd (passives low) |
| ff | 1.98 V | -40 °C | fast_hot at -40 °C, 9 rows | fast_cold (passives low), fast_cold_res_high (resistor high, capacitor low) |
| ff | 1.98 V | 27 °C | fast_hot at 27 °C, 5 rows | not run |
| ff | 1.98 V | 125 °C | fast_hot, 47 rows | fast_passives_high (passives high), fast_hot_res_high (resistor high, capacitor low), fast_hot_cap_high (resistor low, capacitor high) |

Only these points were run, each with the passive corners that its corner or crossing names, so the figures show the range of 1.62 V to 1.98 V and -40 °C to 125 °C at these points alone. No run used the sf and fs process corners.

The short benches opamp_step, opamp_loop, trim_range, bias_start, tgate_ron, tgate_vg_ron, bias_supply, opamp_headroom, opamp_compare and clkgen also ran at the 12 crossings of the Corner crossings record, outside CI, on commit 34c1172 (2026-12-26). 4 of their 24 rows missed there: settle (83.35 ns at slow_cold_high_vdd), ron_vg (4.570 kOhm at slow_cold_high_vdd), open_loop_gain (67.83 dB at fast_hot_low_vdd) and vds_margin (-11.45 mV at slow_hot_cap_high). The benches cal, cal_powerup, cosim_smoke, filter_tone, model and noise ran at the sign-off corners alone.
<!-- end of coverage -->

## 4. Calibration sequence

While rst_n is low the filter runs with both trims at mid-code. The release of rst_n passes a two-flop synchroniser, and one idle cycle follows. cal then rises, the clock generator holds every phase low, and azr holds for 40 cycles while the bias settles. Each of the five bits, MSB first, then takes 32 cycles, as the following table shows.

| Cycles | azr | shorted | Action |
|---|---|---|---|
| 0 to 7 | 1 | 0 | unity gain, D and B discharged, readouts auto-zeroed |
| 8 | 0 | 0 | idle |
| 9 to 30 | 0 | 1 | op-amps open-loop, readouts enabled |
| 31 | 0 | 0 | idle, the bit is taken from the synchroniser |

After the last bit cal falls, and a final interval of 8 azr cycles and 1 idle cycle follows, so the phases run while both integrators are still shorted and every capacitor resamples. done rises at its end, 2 + 1 + 40 + 5 × 32 + 9 = 212 clock cycles after rst_n is released. Row cal_cycles of section 5 gives the count on the whole filter. Only the residual of OA1 reaches the output at DC, as vout = (G/A)·vin + (1 + G/A)·Vos1, while the offset of OA2 only shifts v1.

## 5. Electrical characteristics

The table below gives every row of the two sign-off configurations, misfit (the whole filter and its blocks) and opamp (the drawn op-amp alone), from the whole sign-off run that its first line names. Its columns are described in the following table.

| Column | Content |
|---|---|
| Parameter | What the row measures, in the words of its configuration |
| Row | The row's name, followed by its configuration where both configurations have a row of that name |
| Conditions | The corners of the row, then the temperatures, supplies or bench parameters (tramp, the supply ramp time) that it sweeps at each corner, then the fixed-seed mismatch samples at each corner |
| Min, Max | The least and greatest figure over every corner, condition and sample, and over every configuration that the bench prints (each phase of an op-amp loop, for example) |
| Typ | The figure at tt at nominal supply and temperature without mismatch, or the range of such figures where the bench prints several. A dash means that the row took only mismatch samples at tt, or did not run there |
| Limit | The limit of the specification or the design review, with stretch rows marked |
| Status | The row judged against its limit and the pending list, as described below |
| Source | What was simulated, as described below |

Figures that count cycles, codes or errors are printed as integers. A figure that misses its limit by less than the fourth digit is printed with as many more digits as show on which side it lies. Every status is computed from the figures of the run, the limit and the pending list, in the words of the following table.

| Status | Meaning |
|---|---|
| met | Every figure lies within the limit. |
| missed at ... | The figure with the least margin lies outside the limit, at the corner, condition and sample named. A binding row missed with no pending key fails CI. |
| out of reach at ... | Missed, and recorded as out of reach after three attempts. |
| stretch | The row is a stretch row, which is printed and gates nothing. |
| pending (key) | The keys of the pending list that hold the row, with the reason and the attempts made. |
| reported | The row has no limit. |
| not measured | The run gave no figure for the row, because its bench failed or did not run. |

The sources are given in the following table. signoff's own values table words every row of the misfit configuration "schematic", because blocks other than the op-amp have no layout, so the Source column is taken instead from the blocks that each bench holds and from the layout keys of each configuration.

| Source | What was simulated |
|---|---|
| extracted op-amp | The drawn op-amp with its trim DAC from its extracted layout (capacitance only), and every other block from its schematic with junction areas and estimated wire loads |
| schematic | Every block from its schematic with junction areas and estimated wire loads |
| model | The equation model of section 7, with its parameters from runs of the extracted op-amp at the same corner |
| .noise estimate | .noise of every phase configuration, folded, with kT/C of the switched capacitors. It is an estimate, not a periodic noise analysis, because ngspice has none and its devices are silent in transient |
| RTL in Icarus | The calibration logic's SystemVerilog in Icarus |
| synthesised netlist in Icarus | The gate-level netlist of the stock flow's synthesis, with the kit's cell models, in Icarus |
| routed logic | The routed calibration logic of the stock OpenROAD flow, timed at its slow and fast Liberty corners with a 5 % derate |
| drawn layout | The bounding box of the drawn layout |

The row phase_margin appears twice. The misfit row holds the op-amp in every phase configuration of the filter's benches, and the opamp row holds the drawn op-amp in its own configuration, each at the conditions that its row gives.

<!-- characteristics: generated by python3 -m misfit.datasheet -->
Generated from the values of the CI run on f7da532.

| Parameter | Row | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|---|
| Op-amp settling to 0.1% of a 0.5 V step, loaded as in the integrator (transistors; extracted once drawn) | settle | tt, slow_cold, fast_hot | 21.02 | 28.99 to 49.94 | 76.23 | ns | ≤ 80 | met | extracted op-amp |
| Op-amp loop phase margin with the integrator's feedback and load, in every phase (transistors; extracted once drawn) | phase_margin (misfit) | tt, slow_cold, fast_hot | 65.08 | 71.17 to 87.82 | 95.73 | deg | ≥ 55 | met | extracted op-amp |
| Trim DAC range referred to the op-amp input, the smaller of the two directions | trim_range | tt, slow_cold, fast_hot | 17.32 | 17.72 | 17.94 | mV | ≥ 15 | met | extracted op-amp |
| Whole filter, 100 kHz 0.6 Vpp tone over 200 clock cycles: gain error against the ideal response of its capacitor ratios, typical corner (transistors) | gain_typical | tt | 0.00086 | 0.00086 | 0.00086 | dB | ≤ 0.3 | met | extracted op-amp |
| Whole filter, 100 kHz 0.6 Vpp tone over 200 clock cycles: gain error against the ideal response of its capacitor ratios, every corner (transistors) | gain | tt, slow_cold, fast_hot | 0.00086 | 0.00086 | 0.00602 | dB | ≤ 0.3 | met | extracted op-amp |
| Supply power of the whole filter while it filters the tone (transistors) | power | tt | 2.220 | 2.220 | 2.220 | mW | ≤ 3 | met | extracted op-amp |
| Filter output offset after the start-up trim, every fixed-seed mismatch sample at every corner (transistors) | offset_trimmed | tt, slow_cold, fast_hot; 8 samples each | 0.02700 | – | 1.577 | mV | ≤ 4 | met | extracted op-amp |
| Clock cycles from reset release to the end of calibration (transistors with the calibration logic) | cal_cycles | tt, slow_cold, fast_hot; 8 samples each | 212 | – | 212 | cycles | ≤ 256 | met | extracted op-amp |
| Filter output offset before trim, reported (transistors) | offset_untrimmed | tt, slow_cold, fast_hot; 8 samples each | 0.02840 | – | 9.428 | mV | none | reported | extracted op-amp |
| Bias within 2% of its final current after the supply crosses 1.62 V, for supply ramps of 1 us and 100 us (transistors) | bias_startup | tt, slow_cold, fast_hot; tramp 1u, 100u | 0 | 0 to 1.727 | 2.068 | us | ≤ 5 | met | extracted op-amp |
| Model's 100 kHz gain against the transistors' at the same corner | model_gain | tt, slow_cold, fast_hot | 0.00117 | 0.00355 | 0.00939 | dB | ≤ 0.1 | met | model |
| Output noise integrated to 2.5 MHz: an estimate from .noise and kT/C, not a periodic noise analysis | noise | tt, slow_cold, fast_hot | 226.4 | 226.4 | 293.6 | uVrms | ≤ 150, stretch | missed at fast_hot, stretch, pending (noise_stretch) | .noise estimate |
| Model SNDR for a 0.6 Vpp 100 kHz tone | sndr | tt, slow_cold, fast_hot | 57.01 | 59.28 | 59.28 | dB | ≥ 60, stretch | missed at fast_hot, stretch, pending (sndr_stretch) | model |
| Self-checking bench of the calibration logic against its model: failed checks | logic_bench | no analog corner | 0 | 0 | 0 |  | ≤ 0 | met | RTL in Icarus |
| Reset test in Icarus: outputs unknown after reset | logic_reset | no analog corner | 0 | 0 | 0 |  | ≤ 0 | met | synthesised netlist in Icarus |
| Calibration logic after the stock OpenROAD flow: worst setup slack at slow and fast corners | logic_setup_slack | no analog corner | 4.400 | 4.400 | 4.400 | ns | ≥ 0 | met | routed logic |
| Calibration logic after the stock OpenROAD flow: worst hold slack at slow and fast corners | logic_hold_slack | no analog corner | 0.1180 | 0.1180 | 0.1180 | ns | ≥ 0 | met | routed logic |
| Calibration logic after the stock OpenROAD flow: routing violations | logic_route | no analog corner | 0 | 0 | 0 |  | ≤ 0 | met | routed logic |
| Area of the drawn op-amp with its trim DAC | opamp_area | bounding box | 19929 | 19929 | 19929 | um2 | none | reported | drawn layout |
| Output offset after a trim whose reset is released at the supply's 1.62 V crossing (transistors) | offset_powerup | tt, slow_cold | 1.005 | 1.005 | 1.120 | mV | ≤ 4 | met | extracted op-amp |
| Switch on-resistance over 0.5 V to 1.3 V, sized at slow_cold (transistors) | ron | tt, slow_cold, fast_hot | 0.4779 | 0.6978 | 2.353 | kOhm | ≤ 3 | met | schematic |
| Right-plate switch on-resistance from 0.85 V to 0.95 V with its clamp off, as on the vcm side, sized at slow_cold (transistors) | ron_vg | tt, slow_cold, fast_hot | 0.9552 | 1.266 | 2.865 | kOhm | ≤ 3 | met | schematic |
| Change of every bias output current from 1.62 V to 1.98 V (transistors) | bias_sensitivity | tt, slow_cold, fast_hot | 0.4057 | 0.7002 | 1.455 | %/V | ≤ 4 | met | extracted op-amp |
| Start-up branch current once the bias core runs (transistors) | startup_current | tt, slow_cold, fast_hot | 0.1570 | 0.2717 | 0.4126 | uA | ≤ 1 | met | extracted op-amp |
| Trim LSB referred to the op-amp input, low bound, so 15 codes above mid-code reach 16 mV (transistors) | trim_lsb_low | tt, slow_cold, fast_hot | 1.154 | 1.178 | 1.190 | mV | ≥ 1.07 | met | extracted op-amp |
| Trim LSB referred to the op-amp input, high bound, for the residual budget (transistors) | trim_lsb_high | tt, slow_cold, fast_hot | 1.154 | 1.178 | 1.190 | mV | ≤ 1.3 | met | extracted op-amp |
| Largest error of one trim code step against the mean LSB, over all 32 codes (transistors) | trim_dnl | tt, slow_cold, fast_hot | 0.03947 | 0.1242 | 0.1751 | LSB | ≤ 0.5 | met | extracted op-amp |
| Trim code steps that move the offset the wrong way, over all 32 codes (transistors) | trim_monotonic | tt, slow_cold, fast_hot | 0 | 0 | 0 |  | ≤ 0 | met | extracted op-amp |
| Op-amp unity-gain frequency with the OA1 transfer load, typical corner (transistors) | gbw_typical | tt | 69.57 | 69.57 | 69.57 | MHz | ≥ 55 | met | extracted op-amp |
| Op-amp unity-gain frequency with the OA1 transfer load, every corner (transistors) | gbw | tt, slow_cold, fast_hot | 60.00 | 69.57 | 87.30 | MHz | ≥ 44 | met | extracted op-amp |
| Op-amp DC open-loop gain (transistors) | open_loop_gain | tt, slow_cold, fast_hot | 71.49 | 74.35 | 74.35 | dB | ≥ 70 | met | extracted op-amp |
| Least VDS - VDSAT over the op-amp's tail, input pair, cascodes, mirror, second stage and its sink at 0.9 V common mode (transistors) | vds_margin | tt, slow_cold, fast_hot; -40, 125 °C | 86.83 | – | 133.9 | mV | ≥ 50 | met | extracted op-amp |
| Op-amp supply current with its bias and trim inputs and the nulling replica, at 0.9 V common mode (transistors) | opamp_supply | tt | 592.0 | 592.0 | 592.0 | uA | ≤ 350 | missed at tt, pending (misfit:spec:opamp_supply) | extracted op-amp |
| Op-amp settling to 0.1% of a 0.5 V step as a follower in its hold configuration, its input stepped from 0.65 V to 1.15 V, beyond the common mode of the filter, reported (transistors) | follower_settle | tt, slow_cold, fast_hot | 18.28 | 24.43 to 46.76 | 71.27 | ns | none | reported | extracted op-amp |
| VSD - VDSAT of the current source that feeds the gate of the nulling device, reported (transistors) | replica_headroom | tt, slow_cold, fast_hot | 9.221 | 109.8 | 209.1 | mV | none | reported | extracted op-amp |
| Nulling resistance times the second stage's transconductance, reported (transistors) | nulling_ratio | tt, slow_cold, fast_hot | 3.554 | 3.554 | 3.756 |  | none | reported | extracted op-amp |
| Frequency where the phase of the op-amp's own gain (loop gain over the transfer to its differential input) with the OA1 transfer load reaches -135 deg, over its unity-gain frequency, reported (transistors) | pole_ratio | tt, slow_cold, fast_hot | 2.115 | 3.125 | 4.371 |  | none | reported | extracted op-amp |
| Wrong comparator decisions of an op-amp with its switches, D and readout chain at +-0.2 mV residual (transistors) | compare_errors | tt, slow_cold, fast_hot; 8 samples each | 0 | – | 0 |  | ≤ 0 | met | extracted op-amp |
| Smallest non-overlap between the two sides of the clock phases (transistors) | nonoverlap | tt, slow_cold, fast_hot | 2.596 | 3.598 | 6.358 | ns | ≥ 2 | met | schematic |
| Smallest clock phase width at half supply (transistors) | phase_width | tt, slow_cold, fast_hot | 88.88 | 94.16 | 95.62 | ns | ≥ 88 | met | schematic |
| Slowest 10 % to 90 % phase edge into the switch loads (transistors) | phase_edge | tt, slow_cold, fast_hot | 0.3089 | 0.3380 | 0.5869 | ns | ≤ 1 | met | schematic |
| Smallest fall of a delayed phase after its early phase (transistors) | phase_delay | tt, slow_cold, fast_hot | 1.475 | 1.906 | 4.247 | ns | ≥ 1 | met | schematic |
| Final code of the search against a comparator that reads high up to code 10111 | smoke_code1 | tt | 23 | 23 | 23 |  | 23 to 23 | met | RTL in Icarus |
| Final code of the search against a comparator that reads high up to code 00111 | smoke_code2 | tt | 7 | 7 | 7 |  | 7 to 7 | met | RTL in Icarus |
| Smallest non-overlap at ff, 1.98 V and -40 C (transistors) | nonoverlap_fast_cold | fast_hot; -40 °C | 2.274 | – | 2.274 | ns | ≥ 2 | met | schematic |
| Op-amp loop phase margin in every configuration at -40 C, 27 C and 125 C, every corner (transistors) | phase_margin_temps | tt, slow_cold, fast_hot; -40, 27, 125 °C | 64.22 | 71.17 to 87.82 | 95.73 | deg | ≥ 55 | met | extracted op-amp |
| Op-amp settling to 0.1% of a 0.5 V step in both transfers at -40 C, 27 C and 125 C, every corner (transistors) | settle_temps | tt, slow_cold, fast_hot; -40, 27, 125 °C | 20.17 | 28.99 to 49.94 | 76.23 | ns | ≤ 80 | met | extracted op-amp |
| Op-amp settling to 0.1% of a 0.5 V step in both transfers, through every switch of the path, with 10 ns of margin on the settle row, at both ends of the temperature range (transistors) | settle_margin | tt, slow_cold, fast_hot; -40, 125 °C | 20.32 | – | 76.23 | ns | ≤ 70 | missed at slow_cold temp=-40, pending (misfit:spec:settle_margin) | extracted op-amp |
| Op-amp unity-gain frequency with the OA1 transfer load at -40 C, 27 C and 125 C, every corner (transistors) | gbw_temps | tt, slow_cold, fast_hot; -40, 27, 125 °C | 53.30 | 69.57 | 93.01 | MHz | ≥ 44 | met | extracted op-amp |
| Op-amp DC open-loop gain at -40 C, 27 C and 125 C, every corner (transistors) | open_loop_gain_temps | tt, slow_cold, fast_hot; -40, 27, 125 °C | 71.49 | 74.35 | 75.12 | dB | ≥ 70 | met | extracted op-amp |
| Op-amp loop phase margin in every configuration with fixed-seed mismatch, at both ends of the temperature range, so that the nulling replica's mismatch against X6 and Xz is covered (transistors) | phase_margin_mismatch | tt, slow_cold, fast_hot; -40, 125 °C; 8 samples each | 63.19 | – | 99.55 | deg | ≥ 55 | met | extracted op-amp |
| Trim DAC range referred to the op-amp input, the smaller of the two directions, with fixed-seed mismatch (transistors) | trim_range_mismatch | tt, slow_cold, fast_hot; 8 samples each | 16.94 | – | 18.89 | mV | ≥ 15 | met | extracted op-amp |
| Trim LSB referred to the op-amp input with fixed-seed mismatch, within the bounds of trim_lsb_low and trim_lsb_high (transistors) | trim_lsb_mismatch | tt, slow_cold, fast_hot; 8 samples each | 1.127 | – | 1.254 | mV | 1.07 to 1.3 | met | extracted op-amp |
| Largest error of one trim code step against the mean LSB with fixed-seed mismatch (transistors) | trim_dnl_mismatch | tt, slow_cold, fast_hot; 8 samples each | 0.06157 | – | 0.3257 | LSB | ≤ 0.5 | met | extracted op-amp |
| Trim code steps that move the offset the wrong way with fixed-seed mismatch (transistors) | trim_monotonic_mismatch | tt, slow_cold, fast_hot; 8 samples each | 0 | – | 0 |  | ≤ 0 | met | extracted op-amp |
| Bias within 2% of its final current after the supply crosses 1.62 V, 1 us and 100 us ramps, with fixed-seed mismatch (transistors) | bias_startup_mismatch | tt, slow_cold, fast_hot; tramp 1u, 100u; 8 samples each | 0 | – | 2.108 | us | ≤ 5 | met | extracted op-amp |
| Start-up branch current once the bias core runs, with fixed-seed mismatch (transistors) | startup_current_mismatch | tt, slow_cold, fast_hot; 8 samples each | 0.1556 | – | 0.4141 | uA | ≤ 1 | met | extracted op-amp |
| Model's unsettled part of a 0.5 V output step at the end of a transfer phase, worst of both integrators and both directions, from the slew, time constant and lead-in of the step runs and the phase time of the clock generator (model) | settle_error | tt, slow_cold, fast_hot | 0.00000 | 0.00001 | 0.02271 | % | ≤ 0.1 | met | model |
| Calibration logic after the stock OpenROAD flow: nets that break the antenna rule at the route step's final check | logic_antenna | no analog corner | 0 | 0 | 0 |  | ≤ 0 | met | routed logic |
| OA1 input offset left after the trim, read in the final azr interval (transistors) | residual | tt, slow_cold, fast_hot; 8 samples each | 0.03380 | – | 0.5691 | mV | ≤ 0.85 | met | extracted op-amp |
| Output offset less twice the OA1 residual, mostly charge injected into vg1 (transistors) | injection | tt, slow_cold, fast_hot; 8 samples each | 0.00890 | – | 0.4988 | mV | ≤ 1 | met | extracted op-amp |
| Extracted op-amp loop phase margin with the integrator's feedback, switches and load, in every phase, from -40 C to 125 C at each corner | phase_margin (opamp) | tt, slow_cold, fast_hot; -40, 27, 125 °C | 64.22 | 71.17 to 87.82 | 95.73 | deg | ≥ 55 | met | extracted op-amp |

The range of the main rows at each corner, over their conditions and samples, is given in the following table.

| Row | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| gain | 0.00086 | 0.00602 | 0.00306 | dB |
| settle | 28.99 to 49.94 | 41.87 to 76.23 | 21.02 to 40.12 | ns |
| phase_margin (misfit) | 71.17 to 87.82 | 83.28 to 95.73 | 65.08 to 84.43 | deg |
| gbw | 69.57 | 60.00 | 87.30 | MHz |
| offset_trimmed | 0.04840 to 1.012 | 0.1814 to 1.298 | 0.02700 to 1.577 | mV |
| model_gain | 0.00355 | 0.00117 | 0.00939 | dB |
| noise | 226.4 | 228.8 | 293.6 | uVrms |
| sndr | 59.28 | 59.21 | 57.01 | dB |
<!-- end of characteristics -->

The pending list (signoff/pending) gives the reason and the attempts made for every pending row.

## 6. Typical curves

The response of the whole filter on transistors at tt is plotted against the equation model and the ideal H(z) of its capacitor units in the figure below. Each transistor point is one run of the filter with a 0.6 Vpp tone, and the gain is fitted from vin at the end of p1 and vout as the ADC holds it. The model takes its parameters from the model bench run named in the figure's title, and both use the extracted op-amps.

![Frequency response](response.png)

The output offset of every mismatch sample of the cal bench, before and after the start-up trim, is plotted in the figure below (whole filter on transistors with the extracted op-amps and the calibration logic co-simulated).

![Output offset before and after trim](offset.png)

## 7. Equation model

misfit/model.py steps both integrators period by period. Each transfer aims at the value that charge conservation on its virtual ground gives with the op-amp's finite gain and residual offset, and reaches it after a lead-in delay, a slew and an exponential settling, all three read from the step runs. The integrating capacitor keeps (1 − β) of an unsettled error once its op-amp re-settles in hold, with β = D/(D+G+A) for OA1 and (B+F)/(B+F+C) for OA2, while C samples v1 during OA1's transfer and carries all of it. kT/C of every switched capacitor and each op-amp's sampled noise are drawn with a fixed seed, and OA2's noise while it holds reaches both the ADC and A. Capacitor mismatch comes from the kit's MIM area coefficient and the unit size. The model bench (`python3 -m misfit.model bench`) takes A0 and GBW from an open-loop run with the OA1 transfer load, the slew, time constant and lead-in of both transfers from 0.5 V steps, the trim LSB from the follower at every code and each op-amp's sampled noise from the noise bench's .noise runs, all at the corner of the run. It then runs the whole filter on transistors with a 100 kHz tone and compares the model's gain over the same window (row model_gain). It prints the unsettled part of a 0.5 V step at the end of a transfer phase (row settle_error, at most 0.1 % of the step), which a weakened op-amp moves, and its SNDR (row sndr) comes from 8192 model periods of a 0.6 Vpp tone at 100.7 kHz, the nearest coherent frequency.

## 8. Blocks

### 8.1 Op-amp

The op-amp is a two-stage Miller design. Its devices are given in the following table, with sizes from ip/misfit_opamp.spice (total W and L in µm, and the finger count of the layout, which the schematic carries as nf because ngspice bins a device on its finger width). The currents in the notes are the design values that the schematic's comments give at tt, not figures of a sign-off run.

| Device | Role | W / L, fingers | Note |
|---|---|---|---|
| Xbias | reference diode | 16 / 4, 2 | 10 µA from misfit_bias |
| Xtail | tail | 160 / 4, 20 | 100 µA |
| X1, X2 | input pair, nfet_01v8_lvt | 28.2 / 0.75, 6 | gm/Id near 16, 21 µm² each |
| Xc1, Xc2 | first-stage cascodes | 30 / 0.5, 6 | see section 10 |
| X3, X4 | PMOS mirror load | 28.8 / 1.2, 4 | |
| X6 | second stage | 84 / 0.7, 12 | |
| X7, X7c | second-stage sink and cascode | 688 / 4, 86 and 96 / 0.5, 10 | 430 µA |
| Xz | nulling resistor, NMOS in triode | 21 / 0.7, 30 | Rz·gm6 of about 3.5 |
| Xr1, Xr3, Xrs, Xrg | replica that biases Xz | | Rz tracks 1/gm of X6 |
| Xcc | Miller capacitor, MIM | 27.2 × 27.2 | 1.5 pF |
| Xdac | trim DAC | | section 8.2 |

The nulling resistor Xz is an NMOS in triode whose gate sits one replica VGS above a copy of the first-stage output. Xr1 copies the second stage at its current density, Xr3 is four fingers of Xz's kind, and Xrg feeds Xr3 from a long PMOS source. Rz·gm6 therefore holds over process, supply and temperature, and the nulling zero sits near the second-stage pole of the heavily loaded configurations.

### 8.2 Trim DAC

The trim DAC steers binary-weighted sinks built of 2/6 µm unit fingers between the two load branches, so the first stage's common-mode current never changes. Wide and narrow devices differed by up to 30 % in current per width in a design run of the trim DAC on the schematic, so every sink and the reference use the same finger. Code k gives an input-referred offset of (2k − 31)·LSB/2, and a half unit steered by cal re-centres the residual after the search to ±LSB/2. An LSB of 1.07 mV to 1.3 mV gives 15 codes of at least 16 mV above mid-code.

### 8.3 Bias

The bias is a K = 4 beta multiplier on an nfet_01v8_lvt core with R_B of res_high_po, cascoded on both sides for supply rejection, with a start-up branch that draws under 1 µA once the core runs. A small OTA forces vcm across R_T, a chain of 31 of R_B's unit resistors, and mirrors the result as the trim unit current. The LSB therefore follows R_B/R_T, and 31 units put its spread over corners and mismatch inside the 1.07 mV to 1.3 mV window with the 100 µA tail.

### 8.4 Switches

Every switch on a left plate and in the calibration paths is misfit_tgate (NMOS-LVT 5/0.15 µm beside PMOS-LVT 11/0.35 µm). G and A share one right plate and C and F another, and each plate has two misfit_tgate_vg switches, one to vcm and one to the virtual ground. misfit_tgate_vg is a PMOS-LVT of 14/0.35 µm with its n-well on vdd and a minimum NMOS-LVT clamp, which is driven only in the switch to the virtual ground and pulls back a plate that a large step drives below it. The two switches of a plate are the same cell, so the charge that one leaves on the plate the other leaves on the virtual ground, and the charge cancels over a cycle.

### 8.5 Clock generator

The clock generator is built of kit cells. Each side waits for the other side's delayed phase, an inverter into a MIM capacitor sets the non-overlap, and a NAND lets a phase turn off at once. en is retimed on the falling clock edge, so a change of cal never cuts or starts a phase early.

### 8.6 Readout

misfit_readout couples its op-amp's output through 100 fF into a self-biased long-channel inverter, which an auto-zero switch shorts while azr is high. During shorted the inverter amplifies the output's departure from its own azr level, and a second inverter restores the polarity. A header powers the block only while cal is high, and the auto-zero switch stays closed while cal is low, so the block draws no current while the filter runs.

### 8.7 Calibration logic

misfit_cal is synthesised on sky130_fd_sc_hd and taken through the kit's stock OpenROAD flow by flow/run.sh, with the slow and fast Liberty corners and a 5 % derate. Its self-checking testbench runs in Icarus on the RTL (row logic_bench), its reset test runs on the flow's synthesised netlist with the kit's cell models and rst_n low from time zero (row logic_reset), and the flow's slack, routing violations and antenna violations are rows logic_setup_slack, logic_hold_slack, logic_route and logic_antenna.

## 9. Layout and area

The op-amp with its trim DAC is drawn by layout/opamp.py, a hand floorplan of this one core, from the kit's layers with klayout.db. It draws every transistor with the finger count that the schematic gives, puts the input pair in ABBA over BAAB with dummies, the mirror load alike, the trim DAC's unit sources in one common-centroid array with dummies, and the nulling device split around its replica, each in its own isolated p-well. The Miller capacitor is one MIM between the second stage and the nulling device, and out and cz stay clear of the first stage. The layout passes the kit's KLayout DRC deck and Magic's rules with no error and matches its schematic in Netgen (signoff/opamp.toml). Its bounding box is given as row opamp_area in section 5. The other blocks are not drawn. Every bench of the filter simulates the extracted op-amp with the parallel fingers of each device folded into one instance by total width and finger count (misfit/fold.py), which signoff matches against the schematic and Magic's capacitance.

![Op-amp layout](opamp_layout.png)

The picture is made by `$PYTHON_EXE layout/plot.py build/layout/misfit_opamp.gds doc/opamp_layout.png 1000` from the GDS that `make layout` writes.

## 10. Deviations from the specification's wording

The specification asks for a two-stage Miller op-amp. The first stage carries NMOS cascodes (Xc1, Xc2) over the input pair, which that wording does not list. Without them the open-loop gain was 68.1 dB at fast_hot against 70 dB, in a design run of the first op-amp on the schematic (doc/failures.md, section 1). Their gate sits one diode drop above the tail, so the input pair's drain follows the common mode, and the smallest VDS − VDSAT of the signal-path devices is held at 50 mV or more (row vds_margin).

## 11. Accuracy of the figures

The benches keep ngspice's default tolerance (reltol = 1e-3) to hold their CPU time. It allows about 0.9 mV of error on a node at 0.9 V, and a design run of the whole filter at rest, on the schematic, read its output offset 0.8 mV higher at that tolerance than at reltol = 1e-4, at fast_hot with the first-cut switches. Offset figures therefore carry an error of that order. The model's agreement row compares the model with one transistor run at each corner and is no proof of the model elsewhere. The noise figure is an estimate, as section 5 says.

Some things were not run. No periodic noise analysis was made, and SNDR comes from the model alone, because a record long enough for it is far beyond a transistor run in CI. The model bench and the noise bench take no mismatch samples. Only the op-amp with its trim DAC is drawn, so the switches, capacitor arrays, bias, clock generator and readouts are schematics with estimated wire loads, and the routed calibration logic is not simulated with the analog blocks. The corner crossings cover only the short benches and run outside CI, as section 3 states.
