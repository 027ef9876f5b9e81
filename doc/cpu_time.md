# CPU time of a whole run

The table below is generated: `python3 -m misfit.cputime build/signoff/misfit` printed it from the whole `signoff run signoff/misfit.toml` that `.ci/run` made on a clean clone of commit 415d023 on 2026-12-26 (signoff 1.6c, 8 cores, the op-amps and trim DACs extracted). Each ngspice run is one process on one thread, and the time from a run's deck to its last log line is taken for its CPU time. A command bench (model, noise, cal_logic, cal_flow) is timed from its command line to its log. The machine was loaded with about 8 runs on its 8 cores throughout, so these times are wall times under full load and may overstate the CPU time of a run alone (in design runs a cal run alone took about 360 s, and a model run alone 209 s to 215 s of CPU time at each corner). The noise bench runs its two decks side by side, and the flow runs on two threads, so their CPU time is up to twice the time given.

| Bench | Runs | Median (s) | Longest (s) | Total (min) |
|---|---|---|---|---|
| cal | 24 | 769 | 894 | 312.2 |
| opamp_loop | 60 | 41 | 52 | 40.8 |
| filter_tone | 3 | 499 | 515 | 24.7 |
| cal_powerup | 2 | 636 | 641 | 21.2 |
| opamp_step | 12 | 60 | 68 | 12.2 |
| model | 3 | 220 | 225 | 10.9 |
| opamp_compare | 24 | 21 | 26 | 8.7 |
| bias_start | 81 | 4 | 11 | 8.0 |
| trim_range | 27 | 8 | 10 | 3.6 |
| cal_flow | 1 | 82 | 82 | 1.4 |
| noise | 3 | 11 | 12 | 0.5 |
| clkgen | 4 | 4 | 4 | 0.3 |
| bias_supply | 3 | 5 | 5 | 0.2 |
| opamp_headroom | 9 | 1 | 1 | 0.1 |
| cal_logic | 1 | 5 | 5 | 0.1 |
| cosim_smoke | 1 | 1 | 1 | 0.0 |
| tgate_vg_ron | 3 | 0 | 0 | 0.0 |
| tgate_ron | 3 | 0 | 0 | 0.0 |
| all | 264 | | | 444.9 |

The whole of `.ci/run` (pip, build, pytest, the two sign-off runs with their planted faults, and the pending list) took 3973 s of wall time on 8 cores, against the 30 minutes aimed at. The spec check of misfit took 3823 s of it. These benches exceed their CPU budgets in the architecture's section 5: cal (up to 894 s against 5 minutes), opamp_loop (up to 52 s against 15 s), filter_tone (up to 515 s against 4 minutes) and opamp_step (up to 68 s against 30 s). They grew when the benches took the loads of misfit_biquad, the bench ADC and the extracted op-amps, and the mismatch and temperature rows multiplied the op-amp runs. Shortening them is left open. The model bench (up to 225 s), the noise bench (12 s), the logic bench (5 s) and the flow (82 s) are within their budgets of 5 minutes, 1 minute, 1 minute and 5 minutes.
