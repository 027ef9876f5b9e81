# MISFIT design failures

Each note gives what failed, where it was seen, the cause, and the fix or the row that now lists it. Figures are from schematic runs.

## 1. Op-amp

**Open-loop gain of 53 dB to 60 dB.**
Seen at tt in an open-loop deck of the op-amp.
Channel lengths of 0.35 um to 1 um left gm·ro too low in both stages.
Longer devices (input 1.5 um, load 2.5 um, sink 4 um, second stage 1 um) give 70.9 dB at tt; slow_cold and fast_hot stay below 70 dB (row open_loop_gain).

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

**Phase margin of 47 deg in azr.**
Seen at tt in opamp_loop.
The input gate capacitance (W·L = 173 um²) made a pole with the azr switch's on-resistance.
Input pair cut to 45/1.5 um and the nulling pair set to 1.7 um, 59.3 deg worst at tt.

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

**Phase edge of 1.03 ns.**
Seen at slow_cold in clkgen.
A 2 ns step limit in the bench left two points on a sub-ns edge, which read it twice as slow.
Step limit of 0.5 ns in the bench, 0.55 ns at slow_cold (row phase_edge).
