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

RESULTS_TABLE

## 2. Use

Two commands install what they need (Python packages from requirements.txt) and run on a machine with the SKY130 kit under `PDK_ROOT`, ngspice with d_cosim, Icarus Verilog and signoff:

| Command | What it does |
|---|---|
| `make demo` | runs the whole filter at tt with a 100 kHz tone, prints its gain error and power, and writes build/demo/filter_tone_tt.png |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`make test` is the project's test command, and `.ci/run` calls it. The sign-off tool `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## 3. Contents

The following table lists where each part lies.

| Path | Contents |
|---|---|
| ip/ | one SPICE file a block: misfit_opamp, misfit_trimdac, misfit_bias, misfit_tgate, misfit_clkgen, and the parents misfit_biquad and misfit |
| ip/biquad_caps.py | types the capacitor arrays of misfit_biquad |
| rtl/misfit_cal.sv | the start-up search |
| benches/ | ngspice decks, the d_cosim wrapper of the logic and the gm/Id deck with its plot script |
| misfit/measure.py | gain, offset and calibration figures from the decks' waveforms |
| signoff/ | the locked limits, the configuration with the project's own rows, and the pending list |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| doc/ | design review, design failures, CPU time per bench, plots |
