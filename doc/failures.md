# MISFIT design failures

Each note gives what failed, where it was seen, the cause, and the fix or the row that now lists it.

Every figure is from the schematic unless a note says extracted. The figure of a failure comes from the design run of the bench and corner in its first line, one `signoff sim signoff/misfit.toml BENCH --corner CORNER` (or the deck that the line names). In sections 1 to 4, a figure after a fix that names its row, the bias start-up times, the filter_tone run time and the calibration figures come from the whole sign-off run of 2026-12-25 on commit c97e35c. Section 5 holds the failures met while the first cut's review was worked off; its figures come from the design runs that each note names. The trim reference loop's 66.5 deg comes from the loop-break AC deck of its design run, which is not part of CI.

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
The nulling resistor now follows 1/gm6 through a replica (section 5), 76.5 deg there in the loaded bench (row phase_margin_temps).

**Wrong comparator decision at -0.2 mV.**
Seen at slow_cold in opamp_compare.
The op-amp leaves azr at vcm, 0.9 V, and must fall to the NAND threshold, about 0.2 V lower at 1.62 V, while its dominant pole (A0 over GBW, about 16 us) lets it move only about 0.2 V in 20 cycles.
misfit_readout now compares against the op-amp's own azr level, 0 wrong decisions in 8 samples at each corner and at ss 125 C and ff -40 C (row compare_errors).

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
The cause given first, an uneven split that the dummies cannot cancel, was not borne out by later runs. The NMOS of each right-plate gate turns off after its PMOS (p_b leads p), so the charge splits differently on the two edges of a plate (section 5).
The right-plate switches are one PMOS each (misfit_tgate_vg), and the figure was also read off the bench ADC's own edge (row injection).

**OA1 residual of 0.97 mV.**
Seen at slow_cold, mismatch sample 7, in cal, against 0.85 mV.
The LSB decision is biased by the readout threshold, the same cause as the wrong decision in opamp_compare.
misfit_readout, 0.49 mV worst over 8 samples at slow_cold in a design run of cal (row residual).

## 5. Review of the first cut

**Phase margin of 32 deg to 48 deg with Rz·gm6 near 1.**
Seen at tt and fast_hot in opamp_loop, with the replica-biased nulling device first sized for Rz·gm6 of 1.2 to 1.4.
With 1.3 mS of gm6 the second-stage pole sits at 0.7 to 2 times the unity-gain frequency.
Rz·gm6 is set to about 3.4, so the nulling zero sits near that pole.

**Replica current source out of saturation.**
Seen at fast_hot, 125 C, in a DC deck of the replica (-120 mV of headroom).
Xz and Xr3 picked up 0.18 V of body effect with their bodies on vss.
Each stands in its own isolated p-well with its body on its source side, and Xcp and Xrg were widened.

**Rz·gm6 spread from 2.6 to 3.9.**
Seen across corners in the same DC deck.
A single wide Xz did not match the narrow Xr3.
Xz is 14 fingers of Xr3's width, 3.2 to 3.6.

**Open-loop gain of 69.3 dB.**
Seen at ss, 125 C in opamp_loop.
Xc2 fell into triode (VDS of 0.11 V) once Xcm was widened.
Xcm at 0.6 times Xcp, 110 mV of margin on Xc2.

**opamp_loop took 22 s to 32 s of CPU.**
Seen at slow_cold, -40 C, with ten configurations.
The bleed devices were off with their gates at 1.4 V, and gmin stepping failed.
Bleed gates at vdd, KLU, 20 points a decade.

**Gain error of 0.10 dB at tt.**
Seen at tt in filter_tone.
The bench ADC opened its sampling switch and closed its reset switch on the same clock edge, and the gain was read at the onset of the kick that followed. With the ADC reset and sampled apart, the gain read at its sampling instant is 0.006 dB from the ideal.
The bench ADC samples on its bottom plate, opened 15 ns before p2 ends, and its held value is read (row gain).

**Held gain 0.065 dB high.**
Seen at tt in filter_tone with the ADC value read after its top plate opened.
The top plate's signal-dependent injection split between the capacitor and its bottom plate's parasitics.
The held value is read 1 ns after the bottom plate opens, while the top plate still follows vout.

**Injection of 2.13 mV at fast_hot.**
Seen at fast_hot in a whole-filter bench at rest (vin at vcm, nominal devices), against the 1.0 mV budget.
Each right-plate gate's NMOS turns off after its PMOS, so the charge splits differently on the two edges of r1. A gate balanced at 1.8 V (11.9/0.15 um NMOS beside 6.2/0.35 um PMOS) still gave 1.62 mV, and vcm kicks were ruled out with an ideal vcm on the r1 switch.
The right-plate switches are one PMOS-LVT each (misfit_tgate_vg, 10/0.35 um, 2.58 kOhm at slow_cold): 0.32 mV at fast_hot, 0.09 mV at tt, 0.02 mV at slow_cold, 0.17 mV at ss, 1.62 V, 125 C and 0.08 mV at ff, 1.98 V, -40 C, read 1 ns before the ADC's edge.

**Injection of 1.28 mV to 1.60 mV in cal after that fix.**
Seen at fast_hot in cal, 8 samples.
The bench ADC's bottom-plate gate feeds through its capacitor onto vout, and vout was read during that edge.
vout is read 1 ns before the ADC's bottom plate opens, 0.25 mV to 0.54 mV on the same waveforms (row injection).

**Offset 0.8 mV high from the simulator's tolerance.**
Seen at fast_hot in the whole-filter bench at rest, with the first-cut switches (4.00 mV at the default tolerance, 3.19 mV at reltol = 1e-4).
ngspice's default reltol allows 0.9 mV of error at 0.9 V.
Open. The benches keep the default tolerance to stay within their CPU budgets, so offsets carry this error.

**Readout drew 74 nA with cal low.**
Seen at fast_hot in a copy of opamp_compare with en held low.
A 0.15 um header leaked about 0.2 uA.
Header of 1/0.5 um, 0.14 nA.

**Settling of 105.9 ns.**
Seen at slow_cold, -40 C, in opamp_step, OA1 transfer, with the extracted op-amp, once the bench drove the step through the left-plate switches.
The 10 um PMOS-only right-plate switch Xr1g current-limits near 40 uA when the 1.14 V plate step pulls r1 to -0.13 V, so v1 ramps for about 40 ns. C samples v1 into vcm meanwhile, and its charging current through the 1 kOhm source lifts vcm by about 24 mV. OA1 follows that kick on its non-inverting input, and the overshoot and the vcm recovery take another 40 ns to fall inside 0.5 mV.
Open, listed in signoff/pending. Recorded attempts, all at slow_cold with the extracted op-amp: 14 um and 16 um switches gave 87.7 ns and 81.9 ns, 20 um 74.1 ns and then 85.5 ns once the trim DAC's units were widened (the tail hovers within 0.1 mV of the band edge, so the time jumps), 24 um 87.8 ns, 30 um 85.9 ns, and a second 10 um switch beside each of Xr1g and Xr2g 88.6 ns. A 100 kOhm and 2 pF filter on the op-amps' non-inverting inputs integrated the vcm kick and gave 152 ns. The 20 um switches also raised the injected offset at fast_hot from 0.25-0.54 mV to 1.30-1.70 mV (8 samples), so the 10 um switch stays. Below 80 ns needs a faster op-amp (more gm1 at the same phase margin) or a quieter reference than 1 kOhm and 5 pF.

**Follower steps of 88.7 ns.**
Seen at slow_cold in opamp_step, OA2 hold, with its 0.5 V step on the non-inverting input, extracted op-amp.
At 0.65 V of input the tail sits at 60 mV in triode, and the cascode bias (vgc) then takes about 40 ns to follow the tail back up through its 1.4 uA branch. In the filter an op-amp that holds keeps its inputs at vcm and never steps.
The follower steps are printed apart (follower_settle, reported), and the settle rows judge the two transfers.

**GBW of 34 MHz to 55 MHz.**
Seen at every corner in opamp_loop once the op-amp's gain was read with the OA1 transfer network as its load.
The extraction divided the loop gain by the transfer to the inverting input alone, while C carries v1 into vcm, the op-amp's other input, at about -13 dB at the crossover.
Divided by the differential transfer, 57.4 MHz at tt against 57.9 MHz from a direct open-loop AC. On the extracted op-amp tt reads 53.0 MHz against the 55 MHz budget (row gbw_typical, listed in signoff/pending).

**Extracted phase margin of 50.4 deg.**
Seen at fast_hot, -40 C, in the op-amp's own configuration (OA2 in azr with p2 high), with Xz at 18 fingers.
The drawn output and first-stage nodes carry several times their estimated wire loads, and the heavily loaded OA2 configurations want a larger Rz.
Xz at 14 fingers, 56.7 deg extracted. The lightly loaded configurations then lose margin under mismatch, 49.5 deg to 50.0 deg at fast_hot, 125 C (row phase_margin_mismatch, listed in signoff/pending).

**Trim DNL of 0.54 LSB under mismatch.**
Seen at slow_cold in trim_range with 8 mismatch samples (row trim_dnl_mismatch), sample 3, with unit fingers of 1/4 um, extracted trim DAC.
The MSB step sums the errors of 31 units against 16, and 4 um2 units spread about 2 % in current.
The units are 2/4 um, 0.45 LSB at worst over the 24 samples. The LSB itself still spreads over 1.3 mV at fast_hot in 4 of 24 samples (row trim_lsb_mismatch, next note).

**Trim LSB of up to 1.342 mV under mismatch.**
Seen at fast_hot in trim_range with 8 mismatch samples (row trim_lsb_mismatch), sample 8, extracted op-amp and trim DAC, against 1.3 mV, in the CI runs up to commit c000447; 4 of 24 samples were over.
Over the corners and samples the LSB ran from 1.144 mV to 1.342 mV, a spread of 17 % in a window of 21 % (1.07 mV to 1.3 mV), but its middle sat 5 % above the window's.
R_T grows from 37 to 39 units of R_B's resistor, and the LSB runs from 1.084 mV to 1.275 mV over the 24 samples of the same seeds (design run `signoff sim signoff/misfit.toml trim_range --corner tt,slow_cold,fast_hot` on commit 08ec4e1 with R_T at 39 units).

**GBW of 43.97 MHz at slow_cold.**
Seen at slow_cold in opamp_loop, extracted op-amp, once the wider DAC units were drawn, against 44 MHz (44.37 MHz before).
The cause was not isolated. Only the DAC units and the drawing around them had changed.
Miller capacitor from 27.4 um to 27.2 um square, 44.35 MHz, and the extracted margin at fast_hot, -40 C falls from 56.6 deg to 56.1 deg.

**Tail-width fault not caught.**
Seen in the whole sign-off run of commit b4137cc: the planted fault opamp_tail_width left gbw at 44.35 MHz at slow_cold, as without it.
The patch narrows Xtail in the schematic, but the filter's benches simulate the extracted layout, which the fault check did not redraw.
The fault entry rebuilds the layout (make layout) before its run, and gbw falls to 10.8 MHz at slow_cold (design run, extracted op-amp).

**Rows missed at the corner crossings.**
Seen in `make crossings` on the committed design, extracted op-amp (doc/crossings.md): settle 128.8 ns at ss, 1.98 V, -40 C; phase margin 52.9 deg at ff, 1.98 V, 125 C with high passives; right-plate switch 3.55 kOhm at ss, 1.98 V, -40 C; GBW 42.3 MHz at ss, 1.62 V, 125 C; open-loop gain 68.4 dB at ff, 1.62 V, 125 C.
The settle case is the one above at a higher supply, and the switch's body at vdd raises its threshold when vdd rises. The causes of the other three were analysed later (next note).
Open, each listed in signoff/pending.

**Passives that move apart.**
Seen in `make crossings` on commit aef4af6, extracted op-amp, which added six crossings with the resistor and the MIM capacitor at opposite corners, and again on commit 683a69f with the figures below (doc/crossings.md).
The constant-gm bias sets every op-amp current by its poly resistor, so GBW goes as 1/(R_B Cc). At ss, 1.62 V, 125 C it reads 50.7 MHz with the resistor alone high, 53.0 MHz with the capacitor alone high and 42.25 MHz with both high, and at slow_cold the temperature takes only 4.6 % from -40 C to 125 C.
A high resistor at ff, 1.98 V, 125 C cuts the op-amp's supply current from 489 uA to 337 uA. The current source that feeds the nulling device's gate (Xrg) falls 23 mV into triode, Rz gm6 rises from 3.6 to 4.2, and the azr configurations xazr and xaz1p1 keep 47.9 deg and 48.3 deg of margin and OA1's hold 53.8 deg (phase_margin, 55 deg).
A low resistor with a high capacitor at ss, 1.62 V, 125 C raises the supply current from 344 uA to 502 uA, and the first stage's output-side cascode Xc2 sits 29.5 mV into triode (vds_margin, 50 mV), with 69.1 dB of open-loop gain.
At ff, 125 C the open-loop gain falls from 72.1 dB at 1.98 V to 68.4 dB at 1.62 V, because the short cascode Xc2 and the second stage X6 keep only 152 mV and 254 mV over VDSAT there, against 509 mV and 622 mV.
The usual remedy in a switched-capacitor filter is a bias whose resistor is itself a switched capacitor, so that gm follows the clock and a MIM capacitor and GBW follows a ratio of capacitors. It was not tried, because it changes the bias and the drawn op-amp, so each case is left open and listed in signoff/pending.

## 6. Model, noise and logic

The figures of this section come from the design runs of the model bench that each note names, `signoff sim signoff/misfit.toml model --corner CORNER`, with the extracted op-amp.

**Model bench stopped on an unknown subcircuit.**
Seen at tt in the model bench's whole-filter run.
The netlist that signoff hands a command holds the listed blocks and the kit cells that they use, but not the buffers and inverters that misfit itself instantiates.
The model copies the missing kit cells from the kit's standard-cell netlist into its run folder before the filter runs.

**Settling time constant read in the slew.**
Seen at tt in the model bench on a copy with the planted tail-width fault: tau of 6.3 ns for the OA1 transfer, against 12.6 ns without the fault.
tau was read between 10 % and 1 % of the step, which the slow slew of that op-amp had not left.
tau is read between 1 % and 0.1 %, the tail that sets the error at the end of a phase: 23.7 ns with the fault and 4.3 ns without.

**Slew rate read on the step's edge.**
Seen at every corner in the model bench: 168 V/us to 211 V/us for the OA2 transfer.
The largest slope between two simulator points is the feedthrough of the step's edge through the capacitors.
The slope is taken over 2 ns: 97 V/us to 116 V/us for OA2, 12.5 V/us to 53 V/us for OA1.

**Output noise of 226 uVrms and model SNDR of 57.4 dB to 60.5 dB.**
Seen at every corner in the noise bench and the model bench, against 150 uVrms and 60 dB (stretch rows).
OA2's noise while it holds, integrated to 10 beta GBW at its output, is 173 uVrms to 233 uVrms, and the input pair's fingers lead its .noise contributions.
At the other temperature end of each corner (design runs with `--at temp=125` on slow_cold and `--at temp=-40` on fast_hot) the noise is 279 uVrms and 211 uVrms, SNDR 58.2 dB and 60.5 dB, and model_gain 0.0018 dB and 0.0036 dB.
Open, listed in signoff/pending.

**Three attempts at the output noise.**
Design runs of noise, opamp_loop and opamp_step (and the model bench for SNDR) at tt on the schematic, on copies of commit c000447 with the op-amp and the bias's trim outputs resized; none of these sizes is committed. The schematic reads 253 uVrms and 59.04 dB SNDR at tt before any change (226 uVrms and 59.97 dB with the extracted op-amps).
The op-amp crosses over above its nulling zero, since gm1 (Rz - 1/gm6) is about 1.45, so its GBW goes as gm1 (Rz - 1/gm6) gm6 / CL and not as gm1 / Cc.

| Attempt | Change | Noise (uVrms) | Least PM (deg) | GBW (MHz) | Op-amp supply (uA) |
|---|---|---|---|---|---|
| None | | 253.0 | 62.4 | 71.7 | 347 |
| 1 | first stage, mirror and trim current 1.5x, Cc 2.25 pF | 266.2 | 28.5 | 114.2 | 393 |
| 2 | the same 2x, Cc 3 pF, Rz from 3.09 kOhm to 1.97 kOhm | 209.6 | 65.5 | 74.7 | 439 |
| 3 | attempt 2 with X6 twice as wide, a 3 um mirror and Cc 4 pF | 180.5 | 69.7 | 43.9 | 439 |

Attempt 1 only widened the band that the noise is integrated over. Attempt 2 keeps the loop response and lowers the first stage's share as expected, and its SNDR in the model is 60.6 dB at tt, but its op-amp current is past the design review's budget of 350 uA (row opamp_supply) and it was not run at the other corners. Attempt 3 misses gbw and gbw_typical, and its open-loop gain at 125 C is 67.5 dB. In attempt 2 the second stage gives about 96 uVrms at OA2's output, led by its sink X7, and without any first-stage noise the total would still be about 144 uVrms, so 150 uVrms is out of reach by the first stage, and the second stage's own share falls only with lower GBW.
Open, listed in signoff/pending with these figures.

**Response sweep stopped at 1 MHz.**
Seen at tt in `make response` on commit a1d2b29: "7 samples are too few for a sine fit".
The sweep fitted one period of each tone plus two samples, which is 7 samples at 1 MHz and fewer above.
Each tone is fitted over at least 25 samples.

**Datasheet printed 59.965 dB as 60.0 dB.**
Seen in the datasheet table generated from the CI run on 415d023, row sndr at tt, against its 60 dB limit.
Three significant digits rounded a missed figure onto its limit.
Four significant digits, and counts as integers (59.97 dB).

## 7. Continuous integration

**CI ended in Error 1 after 5160 s.**
Seen in the CI run on commit c000447: `make test` printed signoff/pending and stopped with Error 1, so one of the two sign-off runs ended in neither SIGNOFF PASS nor SIGNOFF OPEN. The part of the output that CI keeps does not name the failed check.
The whole-filter benches cal, cal_powerup and filter_tone carried `minutes = 20`, a time-out below signoff's default of 30 minutes. In the CI run of the same commit on this machine (4944 s in all) their runs took up to 1016 s, 951 s and 541 s, and the longest cal run had taken 894 s in the run of commit 415d023, so the same runs vary by 14 % between two whole runs on one machine. A cal run past its 1200 s is taken for the cause, since every other figure was identical in three whole runs on this machine (commits 415d023, 769400e and c000447); the output that CI keeps can't confirm it.
The three benches take signoff's default time-out of 30 minutes. In the CI run of commit 1a9739a on this machine the longest cal run then took 1135 s.

**Cal runs not shortened by simulator options.**
Seen on a copy of the cal run of tt, sample 2, from the CI run of commit c000447, run alone with `/usr/bin/time` and `rusage all`: 603 s of analysis for 85,693 time points, 22 % of them rejected, at 3.8 Newton iterations each.
Most points fall within a few nanoseconds of the clock edges, where the kit cells of the clock generator switch, so the run's length is set by its 275 clock cycles (32 reset, 212 calibration and 30 filtering) on two extracted op-amps. An absolute current tolerance of 1e-10 A saved 5 %, a truncation-error factor of 14 saved nothing, and Gear integration was stopped at 27 us of the run when the default had reached 37 us, so the bench keeps the simulator's defaults with KLU.

**The power-up runs trailed the whole run.**
Seen in the CI run of commit c000447 on this machine: the spec check took 4760 s, and its last 950 s held only the two cal_powerup runs, which began at 3806 s.
signoff starts the runs in the order of the rows, and offset_powerup was the last row of the configuration.
offset_powerup is the first row of the design review's rows, so its runs begin once the locked rows' runs have all started. The spec check of commit 1a9739a took 4192 s.

## 8. Redesign after the review of the drawn op-amp

The figures of this section come from the design runs that each note names, `signoff sim signoff/misfit.toml BENCH --corner CORNER` with `--schematic` on the op-amp schematic with estimated wire loads (the extracted net capacitances of the first layout) unless a note says extracted, and from the scratch decks that a note names.

**Schematic GBW 30 % above the extraction.**
Seen at tt in opamp_loop: 69.5 MHz on the first op-amp's schematic with estimated wire loads against 52.9 MHz extracted.
The schematic gave no nf, so ngspice binned the input pair and the mirrors on their whole width, while the extraction holds fingers of 5 um to 8 um.
Every multi-finger device of the schematic carries the nf of its layout, and the same schematic then read 54.2 MHz.

**Phase margin of 43 deg in azr after the input pair was widened.**
Seen at tt in opamp_loop with a 120 uA tail and the pair at 67.5/1.5 um.
The azr and isolation switches in series with 0.57 pF of gate put a pole near 100 MHz into the lightly loaded loops.
The pair is 28.2/0.75 um in six fingers (21 um2 each), 68 deg there.

**Phase margin of 54 deg with OA2's 2.2 pF hold load at fast_hot.**
Seen at fast_hot, -40 C, in opamp_loop, configurations xoa2h and xaz2p2.
The mirror load at L = 1.5 um put a pole near 105 MHz, and the second stage's gm was short for the load at a GBW near 100 MHz.
The mirror is at L = 1.2 um, the second stage at 430 uA, and the nulling device has 30 fingers, 63.4 deg at worst over 8 mismatch samples (extracted).

**Phase margin of 13 deg at fast_hot, 125 C.**
Seen in opamp_loop with X6 widened at the same current.
The replica Xr1 copies X6's current density, so g and Rz moved far off.
X6 keeps the density that Xr1 copies.

**Phase margin of 40 deg to 52 deg in one mismatch sample.**
Seen at fast_hot, -40 C, sample 3, in xaz1p1, with the replica at the first cut's size.
An 18 mV mismatch between the replica and X6 and Xz raised Rz by a third, since Xz runs at about 75 mV of overdrive, and the lightly loaded loop's gain then flattened above its crossover.
Xr1 and Xr3 have twice the area at the same densities and the tail is 100 uA, 63.4 deg at worst (extracted, 8 samples).

**Output offset of 5.4 mV after trim.**
Seen at tt in cal with one right plate and one pair of transmission gates (NMOS 4/0.15 um beside PMOS 14/0.35 um) for each capacitor: injection 4.36 mV.
Two identical switches on a plate cancel their charge only while that charge is small against the plate, because the channel charge of the second depends on the step that the first left. Scratch decks of the filter at rest (vin on vcm, sampled as the ADC samples) gave 3.9 mV at tt for that arrangement, 1.2 mV with PMOS-only switches of 14 um on separate plates, 0.03 mV with the same switches on shared plates, and 3.0 mV at fast_hot once a gate NMOS turned off after the PMOS on both sides.
G and A share one right plate and C and F another, the switch is a 14 um PMOS with a minimum NMOS clamp driven only on the vg side: injection 0.05 mV at tt and 0.33 mV at fast_hot in cal (extracted).

**Settling of 76.3 ns at slow_cold.**
Seen at slow_cold, -40 C, in opamp_step, OA1 transfer, extracted, against the 70 ns of row settle_margin.
The shared right plate charges 2.1 pF through one switch of up to 2.9 kOhm. One transmission gate for each capacitor gave 53 ns to 59 ns but injected 4.4 mV, and a 20 um PMOS on the shared plate injected 1.5 mV at fast_hot.
Open, listed in signoff/pending. The settle row (80 ns) is met.

**Trim DNL of 0.504 LSB under mismatch.**
Seen at fast_hot, sample 6, in trim_range with 8 mismatch samples (row trim_dnl_mismatch), extracted, once R_T fell to 31 units for the larger input pair.
The unit sinks at 2/4 um left the MSB step with too little matching margin for this draw of samples.
The DAC's current sources are 2/6 um units, 0.38 LSB to 0.41 LSB at worst over 8 samples at each corner (design runs on the schematic).

**Layout build stopped on an off-grid finger.**
Seen in `make layout` on a first op-amp schematic with the input pair at 31 um in six fingers.
5.1667 um is off the 5 nm grid.
The pair is 28.2 um in six fingers, and the script refuses an off-grid finger by name.

**Net a shorted to vss, and vss shields shorted inside the DAC.**
Seen in LVS of the redrawn op-amp (signoff/opamp.toml).
The DAC grew into the street of spines, and the left vss spine's tracks crossed it.
The DAC's ports moved inside its width, and a second vss spine stands beside the input pair.

**outr at 96 fF.**
Seen in the first extraction of the redrawn op-amp, against 64 fF in the estimated wire loads that the design was tuned with.
Long outr tracks crossed the DAC, and the cascode stubs were stretched by the DAC's height.
The DAC moved left and the first stage stands beside the street: 69.9 fF, 58.7 fF of it to ground.

**RTL reset test blind to a flop left out of the reset.**
Seen with the RTL reset test on patched copies of rtl/misfit_cal.sv with done or the phase register left out of the reset: 0 unknown outputs.
An X on rst_n takes the else branch, so every flop loads a known value before reset arrives.
The reset test runs on the synthesised netlist with the kit's cell models and rst_n low from time zero: 23 and 7026 unknown outputs on the same copies (fault cal_done_reset_dropped).

**Antenna count read twice.**
Seen in 5_2_route.json of a cal_flow design run: the route step writes its antenna count in its repair loop and again at its final check.
A reader that wants one line refuses it.
flow/figures.sh takes the final check's count, and tests/test_flow.py holds the case.

**Model settled 22 ns early.**
Seen at tt in the model bench: 37.2 ns against the step record's 59.8 ns.
The input network and the vcm kick come before the slew, and a single pole has no term for them.
A lead-in delay is read from each step's 1 % crossing and may be negative when a slow tail follows a fast start (62.6 ns against 63.6 ns).

**Model SNDR 0.6 dB above its own noise.**
Seen at tt in the model bench: 59.98 dB against 59.34 dB from the model's noise alone.
OA2's noise while it holds did not reach A, and OA1's virtual-ground noise was missing.
Both are placed by charge conservation: 59.30 dB against 59.34 dB.

**Tail-width fault could not be built.**
Seen in the CI run of commit 7129982: the faults opamp_tail_width and opamp_tail_width_model stopped in their build with "Xtail has nf = 5 and 20 drawn fingers", which signoff counts as no catch.
The hand floorplan draws the tail as ten fingers on each side of Xbias, so a tail of other fingers is refused, and a tail of narrower fingers changes Xbias too.
The circuit faults leave out one of the two mirror devices of OA1's bias output (bias_output_halved), which needs no layout: gbw reads 35.9 MHz and settle_error 0.216 % at slow_cold in design runs on a patched copy.

**Extracted phase margin not measured at slow_cold, -40 C.**
Seen in the CI run of commit 7129982, signoff/opamp.toml: two of nine opamp_loop runs ended with exit code -9, and the kernel log names ngspice runs of 3.1 GB killed for memory.
Magic's netlist holds every finger as a transistor, and nine such runs at once filled the machine.
signoff/opamp.toml simulates the folded netlist too, as signoff/misfit.toml does.

**CI stopped in make build.**
Seen in the CI run of commit 26b5eb5: `signoff extract` refused to run because signoff/opamp.toml named the folded netlist that the same step writes.
The extracted key of a configuration is read by every command on it, `signoff extract` too.
The key takes its path from an entry of [vars], which `make extract` empties with `-D folded=`.

