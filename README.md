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

The figures of the current design are in the datasheet, section 5, from the whole sign-off run that its section 3 names, and its open rows in signoff/pending.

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
