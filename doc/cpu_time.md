# CPU time of a whole run

The table below is generated: `python3 -m misfit.cputime build/signoff/misfit` printed it from the whole `signoff run signoff/misfit.toml` that `.ci/run` made on a clean clone of commit 1a9739a on 2026-12-26 (signoff 1.6c, 8 cores, the op-amps and trim DACs extracted). Each ngspice run is one process on one thread, and the time from a run's deck to its last log line is taken for its CPU time. A command bench (model, noise, cal_logic, cal_flow) is timed from its command line to its log. The machine was loaded with about 8 runs on its 8 cores throughout, so these times are wall times under full load and may overstate the CPU time of a run alone (a cal run of commit c000447 with three other runs beside it took 609 s, and in design runs a model run alone took 209 s to 215 s of CPU time at each corner). The noise bench runs its two decks side by side, and the flow runs on two threads, so their CPU time is up to twice the time given.

| Bench | Runs | Median (s) | Longest (s) | Total (min) |
|---|---|---|---|---|
| cal | 24 | 975 | 1135 | 395.5 |
| opamp_loop | 60 | 47 | 60 | 48.2 |
| cal_powerup | 2 | 947 | 961 | 31.6 |
| filter_tone | 3 | 542 | 544 | 26.5 |
| model | 3 | 300 | 309 | 14.9 |
| opamp_step | 12 | 72 | 81 | 14.3 |
| bias_start | 81 | 6 | 17 | 10.3 |
| opamp_compare | 24 | 21 | 24 | 8.6 |
| trim_range | 27 | 10 | 13 | 4.6 |
| cal_flow | 1 | 98 | 98 | 1.6 |
| noise | 3 | 14 | 14 | 0.7 |
| bias_supply | 3 | 6 | 7 | 0.3 |
| clkgen | 4 | 4 | 5 | 0.3 |
| opamp_headroom | 9 | 1 | 1 | 0.1 |
| cal_logic | 1 | 6 | 6 | 0.1 |
| cosim_smoke | 1 | 1 | 1 | 0.0 |
| tgate_ron | 3 | 0 | 0 | 0.0 |
| tgate_vg_ron | 3 | 0 | 0 | 0.0 |
| all | 264 | | | 557.7 |

The whole of `.ci/run` (pip, build, pytest, the two sign-off runs with their planted faults, and the pending list) took 4368 s of wall time on 8 cores, against the 30 minutes aimed at. The spec check of misfit took 4192 s of it, against 4760 s in the run of commit c000447, because the two cal_powerup runs now start with the first of the design review's rows instead of last. These benches exceed their CPU budgets in the architecture's section 5: cal (up to 1135 s against 5 minutes), opamp_loop (up to 60 s against 15 s), filter_tone (up to 544 s against 4 minutes) and opamp_step (up to 81 s against 30 s). They grew when the benches took the loads of misfit_biquad, the bench ADC and the extracted op-amps, and the mismatch and temperature rows multiplied the op-amp runs. A cal run is 275 clock cycles of two extracted op-amps, and simulator options did not shorten it (MISFIT design failures, section 7). Shortening them is left open. The noise bench (14 s), the logic bench (6 s) and the flow (98 s) are within their budgets of 1 minute, 1 minute and 5 minutes. The model bench took up to 309 s under this load against its 5 minutes, and 209 s to 215 s alone.
