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

The circuit is hand-written SPICE on the kit's devices and standard cells, the calibration logic is SystemVerilog, and the benches are plain ngspice decks with Python measurements. The op-amp with its trim DAC is drawn by a klayout.db script, and every bench of the filter simulates its extracted netlist. The datasheet is doc/datasheet.md.

## 1. Results

The figures below come from the whole `signoff run` of each configuration that `.ci/run` made on a clean clone of commit 1a9739a on 2026-12-26 (signoff 1.6c). In signoff/misfit.toml the op-amps and their trim DACs are the extracted layout (capacitance only), and every other block is its schematic with junction areas and estimated wire loads. The tool's own table words every models row "on the schematic" even so. The model rows come from the equation model with its parameters from simulations of the extracted op-amp at the same corner, and the noise row is an estimate from .noise and kT/C. signoff/opamp.toml holds the drawn op-amp alone, extracted. Each row gives its worst figure and where it fell. The corners are tt, slow_cold (ss, 1.62 V, -40 C, passives high) and fast_hot (ff, 1.98 V, 125 C, passives low), and rows with samples take 8 fixed-seed mismatch samples at each. The datasheet, doc/datasheet.md, gives every row with its Min, Typ and Max from the same run.

The verdicts were SIGNOFF PASS for opamp and SIGNOFF OPEN for misfit, whose missed rows all stand in signoff/pending.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| opamp: phase_margin (drawn op-amp, -40 C to 125 C) | at least 55 deg | 56.0 deg | fast_hot at -40 C | met |
| opamp: DRC, LVS, extraction | zero errors, match | passed | | met |
| settle (op-amp, 0.1 % of a 0.5 V step, both transfers) | at most 80 ns | 105.5 ns | slow_cold | missed, pending |
| settle_temps (-40 C, 27 C, 125 C) | at most 80 ns | 105.5 ns | slow_cold at -40 C | missed, pending |
| follower_settle (hold configurations, reported) | no limit | 40.1 to 88.6 ns | | measured |
| phase_margin (every phase) | at least 55 deg | 60.1 deg | fast_hot | met |
| phase_margin_temps | at least 55 deg | 55.7 deg | fast_hot at -40 C | met |
| phase_margin_mismatch (-40 C and 125 C) | at least 55 deg | 49.3 deg | fast_hot at 125 C, sample 7 | missed, pending |
| gbw_typical | at least 55 MHz | 52.9 MHz | tt | missed, pending |
| gbw (every corner) | at least 44 MHz | 44.4 MHz | slow_cold | met |
| gbw_temps | at least 44 MHz | 42.3 MHz | slow_cold at 125 C | missed, pending |
| open_loop_gain / open_loop_gain_temps | at least 70 dB | 72.1 dB | fast_hot at 125 C | met |
| vds_margin (-40 C and 125 C) | at least 50 mV | 82.4 mV | slow_cold at -40 C | met |
| opamp_supply | at most 350 uA | 341.2 uA | tt | met |
| pole_ratio, nulling_ratio, replica_headroom (reported) | no limit | 1.82 to 3.86, 2.73 to 3.64, 0.44 to 175 mV | | measured |
| trim_range | at least 15 mV | 16.9 mV | slow_cold | met |
| trim_range_mismatch | at least 15 mV | 16.2 mV | slow_cold, sample 3 | met |
| trim_lsb_low / trim_lsb_high | 1.07 to 1.3 mV | 1.124 / 1.209 mV | slow_cold / fast_hot | met |
| trim_lsb_mismatch | 1.07 to 1.3 mV | 1.084 to 1.275 mV | slow_cold, sample 1 (low end) | met |
| trim_dnl / trim_dnl_mismatch | at most 0.5 LSB | 0.135 / 0.433 LSB | fast_hot / slow_cold, sample 1 | met |
| trim_monotonic / trim_monotonic_mismatch | at most 0 | 0 | every corner and sample | met |
| gain_typical (100 kHz, 0.6 Vpp) | at most 0.3 dB | 0.00009 dB | tt | met |
| gain (every corner) | at most 0.3 dB | 0.0073 dB | slow_cold | met |
| power | at most 3 mW | 1.31 mW | tt | met |
| offset_trimmed | at most 4 mV | 1.18 mV | tt, sample 3 | met |
| cal_cycles | at most 256 | 212 | every sample | met |
| offset_untrimmed (reported) | no limit | 0.01 to 5.88 mV | over the 24 samples | measured |
| residual (OA1 after trim) | at most 0.85 mV | 0.63 mV | tt, sample 3 | met |
| injection | at most 1 mV | 0.45 mV | fast_hot, sample 3 | met |
| offset_powerup | at most 4 mV | 0.52 mV | slow_cold | met |
| compare_errors (at +-0.2 mV) | at most 0 | 0 | every sample | met |
| bias_startup / bias_startup_mismatch | at most 5 us | 2.08 / 2.12 us | slow_cold, 1 us ramp | met |
| startup_current / startup_current_mismatch | at most 1 uA | 0.41 uA | fast_hot | met |
| bias_sensitivity | at most 4 %/V | 1.45 %/V | slow_cold | met |
| ron (switch, 0.5 V to 1.3 V) | at most 3 kOhm | 2.74 kOhm | slow_cold | met |
| ron_vg (right-plate switch) | at most 3 kOhm | 2.58 kOhm | slow_cold | met |
| nonoverlap / nonoverlap_fast_cold | at least 2 ns | 2.57 / 2.24 ns | fast_hot / fast_hot at -40 C | met |
| phase_width | at least 88 ns | 88.9 ns | slow_cold | met |
| phase_edge | at most 1 ns | 0.55 ns | slow_cold | met |
| phase_delay | at least 1 ns | 1.49 ns | fast_hot | met |
| smoke_code1 / smoke_code2 (logic in Icarus) | 23 / 7 | 23 / 7 | tt | met |
| opamp_area (reported) | no limit | 14271 um2 | bounding box of misfit_opamp | measured |
| model_gain (model against transistors at 100 kHz) | at most 0.1 dB | 0.0036 dB | tt | met |
| noise (estimate from .noise and kT/C, stretch) | at most 150 uVrms | 302.6 uVrms | fast_hot | missed, pending |
| sndr (model, 0.6 Vpp at 100.7 kHz, stretch) | at least 60 dB | 57.37 dB | fast_hot | missed, pending |
| logic_bench (failed checks of the Icarus bench) | at most 0 | 0 | | met |
| logic_reset (unknown outputs after reset) | at most 0 | 0 | | met |
| logic_setup_slack / logic_hold_slack (OpenROAD, slow and fast, 5 % derate) | at least 0 ns | 4.40 / 0.118 ns | | met |
| logic_route (routing violations) | at most 0 | 0 | | met |

All four planted faults (bias_startup_gate, opamp_tail_width and cal_early_decision in misfit, opamp_dac_crossed in opamp) were caught in the same runs. The short benches were also run at twelve crossings of process, supply, temperature and passives outside CI, six of them with the resistor and the capacitor at opposite corners, with six rows missed there (doc/crossings.md, run on commit 683a69f, listed in signoff/pending). A whole `.ci/run` took 73 minutes (4368 s) on 8 cores, against the 30 minutes aimed at (doc/cpu_time.md).

## 2. Use

The commands below install the Python packages of requirements.txt and run on a machine with the SKY130 kit under `PDK_ROOT`, ngspice with d_cosim, Icarus Verilog, KLayout's Python module under `$PYTHON_EXE`, Magic, Netgen and signoff:

| Command | What it does |
|---|---|
| `make demo` | runs the whole filter at tt with a 100 kHz tone, prints its gain error and power, and writes build/demo/filter_tone_tt.png |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the op-amp with its trim DAC into build/layout/ (KLayout's Python module, from `$PYTHON_EXE`) |
| `make extract` | extracts the drawn op-amp with `signoff extract` and folds each device's parallel fingers into one instance (build/extracted/misfit_opamp.folded.spice), which every bench of the filter simulates |
| `make crossings` | runs the short benches at twelve crossings of process, supply, temperature and passives outside CI and writes doc/crossings.md |
| `make response` | runs the model bench and nine tones through the whole filter at tt, and writes doc/response.csv and doc/response.png |
| `make datasheet RUN="..."` | writes the datasheet's characteristics table and offset plot from the last whole sign-off run in build/signoff |

`make test` is the project's test command, and `.ci/run` calls it. The sign-off tool `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## 3. Contents

The following table lists where each part lies.

| Path | Contents |
|---|---|
| ip/ | one SPICE file a block: misfit_opamp, misfit_trimdac, misfit_bias, misfit_tgate, misfit_tgate_vg, misfit_clkgen, misfit_readout, and the parents misfit_biquad and misfit |
| ip/biquad_caps.py | types the capacitor arrays of misfit_biquad |
| ip/cell_loads.py | types ip/cell_loads.txt, the drain-junction loads of the kit cells' outputs |
| layout/ | the klayout.db script that draws the op-amp with its trim DAC, and its plot script |
| misfit/fold.py | folds the extracted op-amp's parallel fingers by total width and finger count |
| rtl/misfit_cal.sv | the start-up search |
| benches/cal_logic/ | the logic's self-checking testbench in Icarus, the reset test on the synthesised netlist with the kit's cell models, and the command that synthesises and runs them |
| flow/ | the stock OpenROAD flow of misfit_cal (config.mk, constraint.sdc), the command that runs it, and figures.sh, which reads slack, routing and antenna counts from the flow's metrics |
| benches/ | ngspice decks, integrators.inc (the integrator network of misfit_biquad that the op-amp benches load their op-amps with), the d_cosim wrapper of the logic and the gm/Id deck with its plot script |
| misfit/measure.py | gain, offset and calibration figures from the decks' waveforms |
| misfit/crossings.py | the configuration of the corner crossings and its record in doc/crossings.md |
| misfit/model.py | the equation model of errors and noise, and its bench and response sweep |
| misfit/noise.py | the output noise estimate from .noise and kT/C |
| misfit/datasheet.py, misfit/figures.py | the datasheet's generated table and plots |
| signoff/ | the locked limits, the configurations of the filter (misfit.toml) and of the drawn op-amp (opamp.toml), and the pending list |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| misfit/cputime.py, misfit/plot.py | the CPU time table of a sign-off run, and the demo's plot |
| doc/ | datasheet, design review, design failures, corner crossings, CPU time per bench, plots (gm/Id, the drawn op-amp, response, offset) |
