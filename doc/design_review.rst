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
     - The logic's self-checking bench (not built yet, listed in
       signoff/pending); cal shows the sequence on transistors.
   * - DR8
     - An adc_bridge with two thresholds gives UNKNOWN near the threshold,
       which Icarus carries into a trim bit.
     - major
     - Two kit inverters after each NAND readout, and single-threshold
       bridges.
     - cosim_smoke and cal use in_low = in_high; the case with an unknown
       comparator level waits for the logic bench (listed).
   * - DR9
     - The noise estimate left out each op-amp's sampled thermal noise,
       which alone is about 110 uVrms with Cc = 1 pF.
     - major
     - Cc about 1.5 pF, Cu = 150 fF, noise integrated to 10 beta GBW and
       folded, op-amp terms in the model.
     - The noise bench and the model (not built yet, listed).
   * - DR10
     - Planted faults rerun their row at every corner, so faults on the long
       benches would take a whole run to about 45 minutes.
     - major
     - Faults aim at short benches only.
     - The two circuit faults sit on bias_start and opamp_step; CPU time of
       a whole run is recorded in doc/cpu_time.md.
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
     - doc/cpu_time.md.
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
     - Not built yet. The configuration is listed in signoff/pending
       (azr_with_phases).
     - opamp_loop, once the two configurations are added.
