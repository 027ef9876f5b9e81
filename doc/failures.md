# MISFIT design failures

Each note gives what failed, where it was seen, the cause, and the fix or the row that now lists it.

Every figure is from the schematic. The figure of a failure comes from the design run of the bench and corner in its first line, one `signoff sim signoff/misfit.toml BENCH --corner CORNER` (or the deck that the line names). A figure after a fix that names its row, the bias start-up times, the filter_tone run time and the open calibration figures come from the whole sign-off run of 2026-12-25 on commit c97e35c, whose table is in the README, section 1. The trim reference loop's 66.5 deg comes from the loop-break AC deck of its design run, which is not part of CI.

## 1. Op-amp

**Open-loop gain of 53 dB to 60 dB.**
Seen at tt in an open-loop deck of the first op-amp.
Channel lengths of 0.35 um to 1 um left gm·ro too low in both stages.
Longer devices gave 70.9 dB at tt but 68.1 dB at fast_hot, and NMOS cascodes over the input pair now give 70.8 dB to 74.0 dB (row open_loop_gain).

**Unstable at fast_hot, loop phase -187 deg.**
Seen at fast_hot in a loop-gain deck.
The NMOS nulling resistor starved when the first-stage output rose to 1.34 V.
The nulling resistor is an NMOS and a PMOS in parallel, gated to the rails.

**Tian loop gain did not match a direct open-loop run.**
Seen at tt in opamp_loop.
The voltage and current injections ran in one AC pass and coupled through the shared vcm and bias.
Two AC passes with alter, and every configuration has its own bias and vcm filter.

**Capacitive configurations railed at DC.**
Seen at tt in opamp_loop.
The inverting input had no DC path.
A long NMOS (0.42/20 um) from the inverting input to the output sets the operating point in those configurations.

**Phase margin of 47 deg in azr, later 21 deg to 31 deg with light loads.**
Seen at tt in opamp_loop.
The input gate capacitance with the azr switch first, then a faster mirror or a wider second stage that pulled the nulling zero below crossover.
Input pair at 45/1.5 um, mirror at 24/1.5 um, second stage at 42/0.7 um and the nulling pair near 2 kOhm, 63.2 deg worst (row phase_margin).

**GBW of 42.1 MHz.**
Seen at slow_cold in opamp_loop with the first op-amp.
gm1 falls with the constant-gm bias at the high resistor corner while Cc rises with the cap corner.
Cascoded first stage with a short mirror, 45.7 MHz at slow_cold (row gbw).

**Trim DNL of up to 1.73 LSB.**
Seen at slow_cold in trim_range with all 32 codes.
Sinks of W = 1 um carried about 30 % less current per width than the W = 16 um MSB device.
Every sink is built of W = 1 um unit fingers, 0.07 LSB to 0.21 LSB (row trim_dnl).

**Phase margin of 27.5 deg in azr.**
Seen at ss, 1.62 V and 125 C in opamp_loop, outside the three corners.
Both nulling devices are weak when hot at 1.62 V, so Rz reaches 4.3 kOhm and its zero falls below crossover with light loads.
Open, listed as row phase_margin_slow_hot.

**Wrong comparator decision at -0.2 mV.**
Seen at slow_cold in opamp_compare.
The op-amp leaves azr at vcm, 0.9 V, and must fall to the NAND threshold, about 0.2 V lower at 1.62 V, while its dominant pole (A0 over GBW, about 16 us) lets it move only about 0.2 V in 20 cycles.
Open, listed as row compare_errors.

## 2. Bias

**Core held near zero current, 6.6 us start at tt with the 1 us ramp.**
Seen at tt in bias_start.
The start-up kick tied vbp to vbn only, so the NMOS cascodes stayed off.
The kick pulls vbp to vcn and grounds vcp, 1.7 us at tt.

**Supply sensitivity of 24 %/V.**
Seen at tt in a DC supply sweep.
Plain mirrors, then the core NMOS in triode once cascodes were added, because vcn sat too low.
Cascodes on both sides with a weak vcn diode, 0.4 %/V to 1.5 %/V over the corners (row bias_sensitivity).

**Trim reference loop at 46.5 deg.**
Seen at fast_hot in a loop-break AC deck.
Right-half-plane zero of the OTA's Miller capacitor.
About 50 kOhm of unit resistors in series with it, 66.5 deg.

**Start-up of 4.7 us to 5.6 us at slow_cold.**
Seen at slow_cold with mismatch in bias_start.
Larger trim mirrors for matching put about 4 pF on the OTA's output, which its 1 uA tail slews slowly.
Trim mirror back to 8/4 um and the kick device widened, about 2.1 us.

## 3. Switch and clocks

**Switch of 6.3 kOhm.**
Seen at slow_cold in tgate_ron.
The first gate (2/0.15 um and 4/0.35 um) was sized at tt.
Resized to 5/0.15 um and 9/0.35 um, 2.74 kOhm (row ron).

**Non-overlap of 1.97 ns.**
Seen at ff, 1.98 V and -40 C in clkgen, with seven and four delay cells a side.
Long-channel delay cells are fastest at the fast, cold crossing.
More delay cells first, then the chains were replaced (next note).

**Whole filter over ten minutes of CPU for 200 cycles.**
Seen at tt in filter_tone.
A 0.5 ns print step capped every time step at 0.5 ns, and the clock generator's delay chains held 378 of the filter's 648 transistors.
Print step of 10 ns, KLU, and delays made of an inverter into a MIM load squared by two inverters, about 200 transistors in the clock generator.

**Operating point of four minutes and more.**
Seen at slow_cold in filter_tone, which then ran past its ten-minute limit.
With both integrators open at DC, ngspice searched a long time for a state with the outputs near a rail.
The deck starts both integrator outputs at 0.9 V with .ic, and the run takes under 3 minutes.

**Phase edge of 1.03 ns.**
Seen at slow_cold in clkgen.
A 2 ns step limit in the bench left two points on a sub-ns edge, which read it twice as slow.
Step limit of 0.5 ns in the bench, 0.55 ns at slow_cold (row phase_edge).

## 4. Calibration

**Untrimmed offset read tens of mV off in cal.**
Seen at tt in cal.
The bench's DC operating point left charge on D and B (vg1, vg2 and the floating plates n1 and n2) that 20 reset cycles did not clear, so the reset window read it as offset.
cal starts those nodes and both outputs at 0.9 V and runs 32 reset cycles, reading the last 12. cal_powerup, which ramps the supply from 0 V with no initial condition, stays the power-up case (row offset_powerup, 1.50 mV at slow_cold).

**Injection of 1.69 mV to 2.29 mV.**
Seen at tt in cal, and up to 1.28 mV at fast_hot, against the 1.0 mV budget; slow_cold reads 0.46 mV to 0.66 mV.
The right-plate switches' turn-off charge splits unevenly between vg1 and the floating plate node, which the half-size dummies cannot cancel over a cycle.
Open, listed as row injection.

**OA1 residual of 0.97 mV.**
Seen at slow_cold, mismatch sample 7, in cal, against 0.85 mV.
The LSB decision is biased by the readout threshold, the same cause as the wrong decision in opamp_compare.
Open, listed as row residual.
