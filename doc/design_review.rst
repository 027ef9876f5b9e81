.. ------------------------------------------------------------------------------
.. design_review.rst    Review findings of the MISFIT plan
.. ------------------------------------------------------------------------------

=====================
MISFIT design review
=====================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked by hand from the kit's model files, and
one figure (DR1) was checked by a DC run of a switch. The table below gives each
finding with the test or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A transmission gate at 0.9 V with rail bodies is about three times
       weaker at slow_cold than at tt, so a switch sized at tt slows the
       transfers and pulls f0 down.
     - major
     - Every switch is sized at slow_cold, to at most 3 kOhm over 0.5 V to
       1.3 V (one cell serves both the op-amp side and the left plates).
     - tgate_ron at every corner and at ss, 1.62 V, 125 C (row ron);
       filter_tone at slow_cold.
   * - DR2
     - A plain beta multiplier moves by about 4 lambda per volt, so with the
       100 us ramp at fast_hot it is still 2 % to 3 % low 5 us after the
       1.62 V crossing.
     - blocker
     - Output currents change by at most 4 %/V from 1.62 V to 1.98 V, and the
       start time counts from the source's 1.62 V instant.
     - bias_supply prints sens_pct_per_v at every corner (row
       bias_sensitivity); bias_start at fast_hot with the 100 us ramp.
   * - DR3
     - Offset-binary code k gives (2k - 31) LSB/2, so only 15 codes lie above
       mid-code and a 0.97 mV LSB reaches 14.55 mV.
     - blocker
     - LSB of at least 1.07 mV at every corner.
     - trim_range measured from code 16, with lsb_mv (row trim_lsb).
   * - DR4
     - With a constant-gm bias the LSB = 2 Iu/gm1 follows I/gm of the input
       pair and spreads about 2.1 times over corners.
     - major
     - The trim unit current is vcm/R_T from an OTA in misfit_bias, with R_T
       matched to R_B, so the LSB follows R_B/R_T.
     - trim_range prints lsb_mv at all three corners (row trim_lsb).
   * - DR5
     - Charge injected into vg1 is not seen by the search and reaches about
       1.3 mV at the output, 4.3 mV in total at fast_hot.
     - blocker
     - Half-size dummies on the opposite phase on the op-amp-side switches,
       Cu = 150 fF, injection budget 1.0 mV.
     - cal prints residual1_mv, residual2_mv and injection_mv at every
       corner; offset_trimmed at fast_hot.
   * - DR6
     - The compare path through D and the shorted switch divides the
       decision ramp by 1 + gm1 R_on D / Cc.
     - major
     - An isolation switch between vg and the inverting input opens during
       shorted, and separate switches tie the input and vg to vcm.
     - opamp_compare at +-0.2 mV residual at every corner (row
       compare_errors); cal at slow_cold.
   * - DR7
     - The first bit timing left no idle cycle and ignored the two-flop
       synchroniser.
     - major
     - Each bit is 8 azr, 1 idle, 22 shorted and 1 idle, with 20 cycles
       counted for the decision.
     - The logic's self-checking bench checks the sequence cycle by cycle
       (row logic_bench); cal shows it on transistors.
   * - DR8
     - An adc_bridge with two thresholds gives UNKNOWN near the threshold,
       which Icarus carries into a trim bit.
     - major
     - Two kit inverters after each NAND readout, and single-threshold
       bridges.
     - cosim_smoke and cal use in_low = in_high; the logic bench drives an
       unknown comparator level into every bit of both op-amps (row
       logic_bench).
   * - DR9
     - The noise estimate left out each op-amp's sampled thermal noise,
       which alone is about 110 uVrms with Cc = 1 pF.
     - major
     - Cc about 1.5 pF, Cu = 150 fF, noise integrated to 10 beta GBW and
       folded, op-amp terms in the model.
     - The noise bench (row noise, each op-amp's sampled noise per phase)
       and the model, which takes those variances (rows model_gain, sndr).
   * - DR10
     - Planted faults rerun their row at every corner, so faults on the long
       benches would take a whole run to about 45 minutes.
     - major
     - Faults aim at short benches only.
     - The two circuit faults sit on bias_start and opamp_step; the CPU time
       of a whole run is recorded in the document of that name.
   * - DR11
     - GBW of 50 MHz at tt falls to 40.3 MHz at slow_cold, against the
       40 MHz that settling needs.
     - minor
     - GBW of at least 55 MHz at tt and 44 MHz at slow_cold.
     - opamp_loop prints gbw_mhz (rows gbw_typical and gbw); settle at
       slow_cold.

2. Second reading of the plan
=============================

A second reading of the plan and the specification, without simulation,
found the case below. It held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PU1
     - Reset released at the supply's 1.62 V crossing starts the search while
       the bias (up to 5 us) is still settling. At slow_cold the MSB is then
       taken from an output that has not reached the NAND threshold, and no
       later bit undoes it.
     - major
     - misfit_cal holds azr for 40 cycles after release before the first
       bit. The search takes 209 cycles.
     - cal_powerup releases reset at the 1.62 V crossing of a 1 us supply
       ramp (row offset_powerup). The whole sign-off run of 2026-12-25 on
       commit c97e35c read 1.20 mV at tt and 1.50 mV at slow_cold on the
       schematic, with 212 cycles from release to done.

3. Review of the changed plan
=============================

The changes above (the 40-cycle hold, the 209-cycle search, the cal_powerup
run, shared right-plate switches for G and A and for C and F, and bus names
written trim4 to trim0) were reviewed by one reviewer who had only the
specification and the changed plan, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The phases stop for calibration with C and F holding their last
       sample of v1. At power-up v1 may sit near 0 V, and C dumps that stale
       sample into integrator 2 at the first p1, so 2.7 mV remain after 20
       run cycles.
     - major
     - cal falls at the start of the final azr interval, so the clocks run
       for 8 cycles while both integrators are still shorted and every
       capacitor resamples. This also puts the DAC's half unit in its final
       place while the residuals are read. cal_powerup runs 50 cycles after
       done and measures over the last 20.
     - cal_powerup at tt and slow_cold; cal prints each op-amp's residual
       from the final azr interval.
   * - R2
     - A reversed trim bus keeps codes 0 and 31, so a range test on those
       codes alone passes it.
     - minor
     - Bus bits are named with a separator (trim1_4 to trim1_0), and
       trim_range steps through all 32 codes.
     - trim_range prints the largest step error in LSB (row trim_dnl).
   * - R3
     - The total CPU estimate did not include cal_powerup or the longer cal
       run.
     - minor
     - CPU time per bench is recorded from a whole run.
     - CPU time of a whole run.
   * - R4
     - At slow_cold the supply ends at exactly 1.62 V and never crosses it,
       so a release taken from the chip's supply node is undefined.
     - minor
     - Release is scheduled from the source waveform, at ramp time x
       1.62 V / vdd, moved a quarter period from the clock edges.
     - cal_powerup prints its cal_cycles at both corners.

4. Review of the changes made during design
===========================================

Three changes made during design were reviewed in the same way, by one
reviewer who had only the specification and the changed plan: cal falls at
the start of the final azr interval (the fix of R1), misfit_biquad gains the
ports v1 (the output of OA1, which the readout in misfit needs), azr_b and
shorted_b, and the cal bench runs fewer reset and run cycles to hold its CPU
time. No fault was found in the changes themselves. The findings below are
about what surrounds them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With 20 reset cycles, the mean over the last 12 reads the untrimmed
       offset about 4 % high, because the biquad's poles (radius 0.8) have
       not settled from the balanced start.
     - minor
     - The cal bench runs 32 reset cycles and reads the last 12, which
       leaves under 0.4 % of the reading.
     - cal prints offset_untrimmed_mv (a reported row).
   * - S2
     - The plan's bench table still gave 40 reset and 40 run cycles for cal.
     - minor
     - The cal bench runs 32 reset cycles, 212 cycles to done and 30 run
       cycles, starting with D and B empty, and reads 12 cycles in each
       window.
     - benches/cal.sp.
   * - S3
     - While the phases run in the final azr interval, each op-amp in azr
       also sees G and A (or C and F) on its inverting input through the
       azr switch, a configuration the loop bench does not hold. A hand
       estimate gives about 9 deg less margin than unity feedback at low
       switch resistance.
     - minor
     - Each op-amp's azr loop is run with the phases at p1 and at p2.
     - opamp_loop, configurations xaz1p1, xaz1p2, xaz2p1 and xaz2p2 (row
       phase_margin).

5. Review of the first cut
==========================

The first cut (every block at transistor level, the schematic, all three
corners) was read as a netlist and as waveforms, its whole sign-off run was
repeated on a clean clone, and the op-amp benches were run at crossings inside
the specified ranges. The findings and their fixes are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FC1
     - The loop phase margin is 47.5 deg at tt, 1.8 V, 125 C and 27.5 deg
       at ss, 1.62 V, 125 C in azr, because the nulling pair, gated to the
       rails, follows the first-stage output level and the temperature
       instead of 1/gm of the second stage.
     - blocker
     - The nulling resistor is one NMOS-LVT Xz in triode, whose gate a
       replica stack sets one VGS above a copy of the first-stage output,
       so Rz follows 1/gm6. Xz and its replica Xr3 stand in isolated
       p-wells. A cascode over the second-stage sink keeps the output
       swing off ibias.
     - opamp_loop at -40, 27 and 125 C at each corner in the op-amp's own
       configuration (the locked row of the drawn op-amp); rows
       phase_margin_temps, settle_temps, gbw_temps and open_loop_gain_temps
       at the same temperatures in the filter's configurations, and the
       reported pole_ratio, all with the extracted op-amp.
   * - FC2
     - opamp_loop and opamp_step tied the capacitors straight to the
       inverting input. The isolation switch alone takes the transfer
       margin at slow_cold from 68.3 deg to 60.9 deg.
     - major
     - Both benches hold two op-amps with the cells, capacitors and wire
       loads of misfit_biquad, the readouts, the ADC input and their own
       misfit_bias, in ten loop configurations. The settling step drives
       the left plates through 1 kOhm and bypasses only that plate's
       left-plate switch. The settle row then fails at slow_cold, where
       the right-plate switch current-limits and C's charging current
       kicks vcm (listed in signoff/pending, with the attempts in
       MISFIT design failures, section 5). A follower step in the hold configurations spans
       0.65 V to 1.15 V at the input, beyond the tail's common-mode range
       at slow_cold, so it is reported apart.
     - opamp_loop and opamp_step (rows settle and settle_temps on the
       transfers, follower_settle reported).
   * - FC3
     - The NAND readout trips about 0.2 V below the level at which the
       op-amp leaves azr, so -0.2 mV is decided wrongly at slow_cold and
       the OA1 residual reached 0.97 mV.
     - major
     - misfit_readout, a non-inverting auto-zeroed inverter behind
       100 fF, between each op-amp output and its NAND.
     - opamp_compare at +-0.2 mV with 8 mismatch samples at every corner
       (row compare_errors) and once at each crossing; row residual.
   * - FC4
     - The output offset less twice the OA1 residual reached 2.29 mV
       against the 1.0 mV budget.
     - major
     - The four right-plate switches are one PMOS-LVT each
       (misfit_tgate_vg), the dummies are gone, and the output offset is
       read before the bench ADC's own edge. The cause was the turn-off
       order of the gate's two devices, not their charge balance.
     - Row injection on the cal bench at every corner.
   * - FC5
     - The kit's cell netlists carry no junction areas, so the clock
       generator, readouts and buffers ran without drain junctions.
     - major
     - An estimated junction capacitance on every kit-cell output, typed
       by ip/cell_loads.py from the kit's cell netlist.
     - The clock rows at every corner and at ff, 1.98 V, -40 C.
   * - FC6
     - The gain error was 0.10 dB at tt and 0.11 dB at fast_hot, where
       finite gain and settling predict a few hundredths.
     - major
     - The bench ADC resets in p1 and samples on its bottom plate in p2,
       15 ns before p2 ends, and the gain is read from its held value. At
       tt the transistors then match the ideal within 0.006 dB.
     - Rows gain_typical and gain; filter_tone prints vout_creep_mv and
       adc_hold_err_db.
   * - FC7
     - The first stage has NMOS cascodes that the op-amp of the
       specification does not list, and they take headroom from the
       input pair.
     - minor
     - Kept, because without them A0 was 68.1 dB at fast_hot. The
       smallest VDS - VDSAT of the signal-path devices is printed, and
       the datasheet, once written, names the cascodes as a deviation.
     - Row vds_margin at -40 C and 125 C at every corner.

6. Review of the changed plan
=============================

The fixes above changed the blocks (a nulling resistor biased by a replica
stack, a new readout block misfit_readout, a new right-plate switch
misfit_tgate_vg), the benches and the budgets. The changed plan was reviewed
before design work by one reviewer who had only the specification and the
changed plan, by hand calculation and single-device DC runs. The findings and
their fixes are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - An auto-zeroed inverter in front of the NAND and its two inverters
       makes four inversions, so cmp_n rises when the op-amp output
       rises. Every decision is then reversed, and an OA1 offset of +3 mV
       leaves about 19 mV, or 38 mV at the output.
     - blocker
     - misfit_readout is non-inverting, with a second inverter inside it.
     - opamp_compare checks the sign after the whole chain; cal.
   * - F2
     - Feeding the replica's node g from a PMOS mirror of the replica
       diode leaves that mirror 0.08 V to 0.16 V against a VDSAT of
       0.52 V at fast_hot, and Rz·gm6 then spans 1.6 to 5.7 over corners.
     - major
     - g is fed from its own PMOS source with a VDSAT of at most about
       0.14 V, biased inside the op-amp, with long channels.
     - opamp_headroom prints the source's headroom and Rz·gm6; opamp_loop
       at -40, 27 and 125 C.
   * - F3
     - A gate balanced at 1.8 V is unbalanced at the crossings by 2.4 fC
       to 5.5 fC, because the NMOS charge follows vdd and the PMOS charge
       does not.
     - major
     - The charge balance was dropped. A PMOS-only right-plate switch has
       no turn-off order, and its charge cancels between the two
       identical switches of a plate.
     - Injection at the crossings, recorded in MISFIT design failures.
   * - F4
     - The plan added two injection terms that have opposite signs. The
       net charge per cycle of the two switches on r1 is Q·(alpha - beta).
     - minor
     - The analysis was rewritten with the measured mechanisms (see FC4).
     - Covered by the injection runs.
   * - F5
     - Reading the gain from a held value after top-plate sampling puts
       the bench switch's signal-dependent injection into the figure,
       about 0.12 dB at tt.
     - major
     - The bench ADC samples on its bottom plate, opened 15 ns before p2
       ends, and its held value is read 1 ns later, before the top plate
       opens.
     - filter_tone prints adc_hold_err_db; tests of the gain script with a
       held sine of known gain error.
   * - F6
     - The plan gave two counts of opamp_loop configurations, and its
       section 4 holds every phase low during calibration, so an azr
       configuration with the phases running looked impossible.
     - minor
     - The clocks run in the final azr interval (the fix of R1), so the
       four configurations stay, with ten in all.
     - opamp_loop.

7. Review of the drawn op-amp, the model, the logic and the datasheet
=====================================================================

The landed design (op-amp and trim DAC drawn and extracted, model, logic bench
and flow, datasheet) was read as netlists, layout, code and documents, the
settling bench was rerun at slow_cold with its plate and reference nodes saved,
and the folded extraction was tried through signoff. The revised plan that
followed was read by one reviewer who had only the specification and the
plan. The findings and their fixes are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - A 0.5 V step of OA1 throws the shared right plate of G and A to
       -0.13 V at slow_cold, where the PMOS-only right-plate switch
       saturates near 48 uA and v1 ramps for 60 ns (settle 105.5 ns).
     - blocker
     - misfit_tgate_vg carries a minimum NMOS clamp beside its
       14/0.35 um PMOS, driven in the vg-side switch only, so a plate
       that a step drives below vg is pulled back through the clamp. The
       op-amp's GBW rose to 70 MHz at tt (extracted), and opamp_step now
       drives every step through the left-plate switches.
     - Rows settle and settle_temps (met), settle_margin (70 ns at -40 C
       and 125 C, missed at slow_cold and listed in signoff/pending);
       settle at the corner crossings.
   * - RV2
     - Switches in series set a settling floor: a 6 kOhm left switch and
       a 3 kOhm right switch give C a 12 ns time constant.
     - major
     - misfit_tgate is 5/0.15 um beside 11/0.35 um, 2.35 kOhm at worst
       over 0.5 V to 1.3 V at slow_cold, and misfit_tgate_vg 2.87 kOhm at
       worst over 0.85 V to 0.95 V. One right plate for each capacitor
       was built first, as the plan gave it, and injected 4.4 mV (MISFIT
       design failures, section 8), so G and A share one plate and C and
       F another. The transfer paths then reach 8.5 ns (G and A) and
       10.9 ns (C and F) at slow_cold with every switch at its worst,
       eight time constants of a phase (section 8 of this review).
     - Rows ron and ron_vg at every corner and at the crossings; settle.
   * - RV3
     - With vcm behind 5 kOhm the gain error at tt reaches 0.26 dB.
     - major
     - The decoupling stays at 5 pF behind the 1 kOhm source (5 ns), and
       the datasheet bounds the source impedance at 1 kOhm, the value at
       which every bench of the filter runs.
     - filter_tone and opamp_step, whose vcm sources are 1 kOhm.
   * - RV4
     - Magic extracts every finger as a transistor, which made each
       whole-filter run two to four times slower, and CI took 73 minutes.
     - major
     - misfit/fold.py folds the parallel fingers of each device into one
       instance by total w and nf, never m, and the [[cell]] key
       extracted names the result. Every multi-finger device of the
       schematic carries the nf of its layout, because ngspice bins a
       device on its finger width.
     - tests/test_fold.py; the CPU time of each bench in the document of
       that name.
   * - RV5
     - The layout script had grown into a placer and router of 1,021
       lines, with out and cz through the first stage.
     - major
     - A short script draws this one floorplan by hand, with Cc between X6
       and Xz, out and cz clear of the first stage and the inputs
       shielded.
     - LVS and DRC of signoff/opamp.toml, its extracted phase margin row,
       and opamp_area.
   * - RV6
     - The nulling replica was loosely matched, and phase_margin_mismatch
       read 49.3 deg.
     - major
     - Dummies around Xz and Xr3, Xz split around Xr3, one 6/2 um finger
       for the gate-bias mirror, and Xr1 and Xr3 at twice the area.
       Rz.gm6 holds 3.55 to 3.76 over the corners and both temperature
       ends on the schematic.
     - Row phase_margin_mismatch at -40 C and 125 C at every corner;
       opamp_headroom prints rz_gm6.
   * - RV7
     - The model agreed with the transistors because neither moved; its
       settling error and noise terms were misplaced and twelve of
       fourteen mutations passed the tests.
     - major
     - Errors and noise placed by charge conservation, the model's
       end-of-phase settling error held to 0.1 % of a 0.5 V step (row
       settle_error), and 47 single-line mutation cases, each run against
       the tests.
     - The planted fault bias_output_halved_model fails settle_error;
       tests/test_model_mutations.py.
   * - RV8
     - The RTL reset test could not catch a flop left out of the reset,
       the antenna report was not read, and no case flipped the
       comparator at the sampling cycle.
     - major
     - The reset test runs on the synthesised netlist with the kit's cell
       models and rst_n low from time zero. The flow prints its antenna
       count. The bench flips each comparator at cycles 28, 29 and 30 of
       every bit.
     - Rows logic_reset (fault cal_done_reset_dropped) and logic_antenna;
       tests/test_flow.py; logic_bench (faults cal_early_decision and
       cal_late_sample).
   * - RV9
     - The datasheet claimed the whole operating range from three
       corners, had no conditions or status, and gave wrong figures.
     - major
     - The generated table gives conditions, Min, Typ, Max, limit, status
       and source for every row, and a generated statement of the corners
       and crossings that were run.
     - tests/test_datasheet.py and tests/test_crossings.py.
   * - RV10
     - Any change of the right-plate switch changes its charge split.
     - minor
     - Measured before any dummy was sized: one transmission gate for
       each capacitor injected 4.4 mV at tt, because two switches on a
       plate cancel their charge only while it is small against the
       plate. On shared plates, with the clamp driven on the vg side
       only, cal reads 0.05 mV at tt and 0.33 mV at fast_hot (extracted),
       so no dummy is needed.
     - Row injection at every corner with mismatch.

8. Review of the shared right plates
====================================

One right plate for each capacitor, as the fix of RV2 gave it, was built and
injected 4.4 mV at tt. G and A were then given one shared right plate again,
and C and F another, with a PMOS switch and an NMOS clamp driven on the vg side
only. This change was reviewed by one reviewer who had only the specification
and the changed plan, by hand calculation and single-switch runs with ideal
surroundings. The findings, and what the whole-filter runs showed of each, are
given below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - RP1
     - With each switch at its limit, the shared plates give transfer time
       constants of 8.9 ns (G and A) and 11.5 ns (C and F), which with a
       55 MHz op-amp predict 68 ns and 84 ns of settling at slow_cold.
     - blocker
     - Partly borne out. opamp_step with the extracted op-amp gives 76.3 ns
       for OA1 and 53 ns for OA2 at slow_cold, -40 C: the settle row
       (80 ns) holds, and the 70 ns of settle_margin is missed at
       slow_cold. Wider right-plate switches settle sooner but inject more
       (MISFIT design failures, section 8).
     - Rows settle, settle_temps and settle_margin (listed in
       signoff/pending); settle at the crossings.
   * - RP2
     - The kit's diode models give about 11 pA to 21 pA of net junction
       current into each switch terminal at 125 C, which would leave
       4.2 mV to 7.9 mV at the output, beyond the search.
     - blocker
     - Not borne out in the MOS models that every bench simulates: their
       own junctions leak about 13 pA per terminal at fast_hot, but the
       open LVT shorted switches on vg1 and n1 conduct it to vcm. A 1 nA
       source into vg1 moved the output offset at fast_hot by 0.22 mV in a
       scratch copy of the filter at rest, and cal reads 0.59 mV there.
     - Row offset_trimmed at fast_hot with mismatch; injection.
   * - RP3
     - A clamp tied off on the vcm side lets a 1.14 V fall of the left
       plates in p1 drive the plate near 0 V, which leaves 0.25 % to
       1.5 % of the step's charge unsampled.
     - major
     - None. Such a fall needs an input beyond the 0.6 Vpp signal range,
       and at 0.6 Vpp the reviewer's own figure is 0.24 mV at worst. A
       clamp driven on both sides turns off after its PMOS and injected
       3.0 mV at fast_hot in the whole filter.
     - Rows gain and gain_typical at 0.6 Vpp at every corner; injection.
   * - RP4
     - The right-plate switch is weakest at ss, 1.98 V, -40 C, where its
       body sits at the higher supply: 4.7 kOhm, and more at sf.
     - major
     - Listed. ron_vg reads 4.57 kOhm at that crossing (listed in
       signoff/pending), and the sf and fs corners were not run, which the
       datasheet states.
     - Row ron_vg at the crossings.
