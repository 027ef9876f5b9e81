# MISFIT

MISFIT is a switched-capacitor second-order low-pass filter on SKY130 for the anti-alias stage ahead of the delta-sigma ADC of a motor-current sense channel. It is a Fleischer-Laker biquad clocked at 5 MHz with its Butterworth pole pair at 250 kHz, and it runs from 1.62 V to 1.98 V over -40 °C to 125 °C. After every reset a successive-approximation search trims the offsets of both op-amps in parallel, with each op-amp open-loop, its inputs shorted, acting as its own comparator.

```
 vcm 0.9 V ──(1 kΩ, off-chip)──┬── 5 pF MIM decoupling
                               │
 vin ──[G]──► int 1 (D, OA1) ──v1──[C]──► int 2 (B, OA2) ──┬──► vout ──► ADC sampling cap, 1 pF, in p2
          ▲                                  ▲    │        │
          └───────────────[A]────────────────┼────┴──[F]───┤ (F damps int 2)
                                             └─────────────┘
 clk ──► misfit_clkgen ──► p1 p1d p2 p2d and complements (all low while cal)
 misfit_bias ──► tail currents to OA1, OA2 ; vcm/R_T unit currents to both trim DACs
 OA1, OA2 outputs ──► NAND readouts (gated by shorted) + two inverters ──► cmp1_n, cmp2_n ──► misfit_cal
 misfit_cal ──► trim1[4:0], trim2[4:0], cal, azr, shorted, done
```

The circuit is hand-written SPICE on the kit's devices and standard cells, the calibration logic is SystemVerilog, and the benches are plain ngspice decks with Python measurements. The datasheet is not written yet.

## 1. Results

All figures below come from the schematic (the hand-written SPICE netlists, no layout extracted), in the one whole `signoff run signoff/misfit.toml` that `.ci/run` made on a clean clone of commit c97e35c on 2026-12-25 (signoff 1.6c, verdict SIGNOFF OPEN). Each row gives its worst figure and the corner where it fell; the corners are tt, slow_cold and fast_hot, and the cal rows take 8 fixed-seed mismatch samples at each.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| settle (op-amp, 0.1 % of a 0.5 V step) | at most 80 ns | 59.8 ns | slow_cold | met |
| phase_margin (every phase) | at least 55 deg | 63.2 deg | fast_hot | met |
| phase_margin_slow_hot (ss, 1.62 V, 125 C) | at least 55 deg | 27.5 deg | slow_cold at 125 C | missed, pending |
| trim_range | at least 15 mV | 17.3 mV | slow_cold | met |
| gain_typical (100 kHz, 0.6 Vpp) | at most 0.3 dB | 0.099 dB | tt | met |
| gain (every corner) | at most 0.3 dB | 0.113 dB | fast_hot | met |
| power | at most 3 mW | 1.35 mW | tt | met |
| offset_trimmed | at most 4 mV | 3.16 mV | tt sample 5 | met |
| cal_cycles | at most 256 | 212 | every sample | met |
| offset_untrimmed (reported) | no limit | 0.50 to 5.88 mV | range over the 24 samples | measured |
| bias_startup | at most 5 us | 2.08 us | slow_cold, 1 us ramp | met |
| ron (switch, 0.5 V to 1.3 V) | at most 3 kOhm | 2.74 kOhm | slow_cold | met |
| bias_sensitivity | at most 4 %/V | 1.45 %/V | slow_cold | met |
| startup_current | at most 1 uA | 0.41 uA | fast_hot | met |
| trim_lsb_low / trim_lsb_high | 1.07 to 1.3 mV | 1.156 / 1.250 mV | slow_cold / fast_hot | met |
| trim_dnl | at most 0.5 LSB | 0.21 LSB | fast_hot | met |
| trim_monotonic | at most 0 | 0 | every corner | met |
| gbw_typical | at least 55 MHz | 61.1 MHz | tt | met |
| gbw (every corner) | at least 44 MHz | 45.7 MHz | slow_cold | met |
| open_loop_gain | at least 70 dB | 70.8 dB | fast_hot | met |
| compare_errors (at +-0.2 mV) | at most 0 | 1 | slow_cold | missed, pending |
| nonoverlap | at least 2 ns | 2.52 ns | fast_hot | met |
| nonoverlap_fast_cold (ff, 1.98 V, -40 C) | at least 2 ns | 2.24 ns | fast_hot at -40 C | met |
| phase_width | at least 88 ns | 89.1 ns | slow_cold | met |
| phase_edge | at most 1 ns | 0.55 ns | slow_cold | met |
| phase_delay | at least 1 ns | 1.41 ns | fast_hot | met |
| smoke_code1 / smoke_code2 (logic in Icarus) | 23 / 7 | 23 / 7 | tt | met |
| residual (OA1 after trim) | at most 0.85 mV | 0.97 mV | slow_cold sample 7 | missed, pending |
| injection | at most 1 mV | 2.29 mV | tt sample 5 | missed, pending |
| offset_powerup (reset released at 1.62 V) | at most 4 mV | 1.50 mV | slow_cold | met |
| model_gain, noise, sndr, logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route, opamp_area | see the specification | not measured | | not built, pending |

Both planted faults (bias_startup_gate, opamp_tail_width) were caught in the same run. The datasheet is not written yet.

## 2. Use

The commands below install the Python packages of requirements.txt and run on a machine with the SKY130 kit under `PDK_ROOT`, ngspice with d_cosim, Icarus Verilog, KLayout's Python module under `$PYTHON_EXE`, Magic, Netgen and signoff:

| Command | What it does |
|---|---|
| `make demo` | runs the whole filter at tt with a 100 kHz tone, prints its gain error and power, and writes build/demo/filter_tone_tt.png |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the op-amp with its trim DAC into build/layout/ (KLayout's Python module, from `$PYTHON_EXE`) |
| `make crossings` | runs the short benches at six crossings of process, supply, temperature and passives outside CI and writes doc/crossings.md |

`make test` is the project's test command, and `.ci/run` calls it. The sign-off tool `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## 3. Contents

The following table lists where each part lies.

| Path | Contents |
|---|---|
| ip/ | one SPICE file a block: misfit_opamp, misfit_trimdac, misfit_bias, misfit_tgate, misfit_tgate_vg, misfit_clkgen, misfit_readout, and the parents misfit_biquad and misfit |
| ip/biquad_caps.py | types the capacitor arrays of misfit_biquad |
| ip/cell_loads.py | types ip/cell_loads.txt, the drain-junction loads of the kit cells' outputs |
| layout/ | klayout.db scripts that draw the op-amp with its trim DAC |
| rtl/misfit_cal.sv | the start-up search |
| benches/ | ngspice decks, the d_cosim wrapper of the logic and the gm/Id deck with its plot script |
| misfit/measure.py | gain, offset and calibration figures from the decks' waveforms |
| misfit/crossings.py | the configuration of the corner crossings and its record in doc/crossings.md |
| signoff/ | the locked limits, the configurations of the filter (misfit.toml) and of the drawn op-amp (opamp.toml), and the pending list |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| doc/ | datasheet, design review, design failures, corner crossings, CPU time per bench, plots |
