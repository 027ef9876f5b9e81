# CPU time of a whole run

The table below is generated: `python3 -m misfit.cputime build/signoff/misfit` printed it from the whole `signoff run signoff/misfit.toml` that `.ci/run` made on a clean clone of commit 988b900 on 2026-12-25 (signoff 1.6c, 8 cores, the op-amps and trim DACs extracted). Each ngspice run is one process on one thread, and the time from a run's deck to its last log line is taken for its CPU time. The machine was loaded with about 8 runs on its 8 cores throughout, so these times are wall times under full load and may overstate the CPU time of a run alone (a cal run alone took about 360 s in a design run).

| Bench | Runs | Median (s) | Longest (s) | Total (min) |
|---|---|---|---|---|
| cal | 24 | 761 | 854 | 306.4 |
| opamp_loop | 60 | 42 | 51 | 42.2 |
| cal_powerup | 2 | 770 | 812 | 25.7 |
| filter_tone | 3 | 388 | 442 | 20.2 |
| opamp_step | 12 | 64 | 68 | 12.5 |
| bias_start | 81 | 5 | 14 | 9.0 |
| opamp_compare | 24 | 21 | 23 | 8.3 |
| trim_range | 27 | 8 | 10 | 3.8 |
| clkgen | 4 | 4 | 4 | 0.3 |
| bias_supply | 3 | 5 | 5 | 0.2 |
| opamp_headroom | 9 | 1 | 1 | 0.1 |
| cosim_smoke | 1 | 1 | 1 | 0.0 |
| tgate_ron | 3 | 0 | 0 | 0.0 |
| tgate_vg_ron | 3 | 0 | 0 | 0.0 |
| all | 256 | | | 428.9 |

The whole of `.ci/run` (pip, build, pytest, the two sign-off runs with their planted faults, and the pending list) took 3965 s of wall time on 8 cores, against the 30 minutes aimed at. The spec check of misfit took 3841 s of it. These benches exceed their CPU budgets in the architecture's section 5: cal (up to 854 s against 5 minutes), opamp_loop (up to 51 s against 15 s), filter_tone (up to 442 s against 4 minutes) and opamp_step (up to 68 s against 30 s). They grew when the benches took the loads of misfit_biquad, the bench ADC and the extracted op-amps, and the mismatch and temperature rows multiplied the op-amp runs. Shortening them is left open.
