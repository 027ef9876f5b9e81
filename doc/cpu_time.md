# CPU time of a whole run

The table below is generated: `python3 -m misfit.cputime build/signoff/misfit` printed it from the whole `signoff run signoff/misfit.toml` that `.ci/run` made on a clean clone of commit c97e35c on 2026-12-25 (signoff 1.6c, 8 cores, the schematic). Each ngspice run is one process on one thread, and the load average read with `uptime` during the run stayed near 8 on the 8 cores, so the time from a run's deck to its last log line stands, roughly, for its CPU time.

| Bench | Runs | Median (s) | Longest (s) | Total (min) |
|---|---|---|---|---|
| cal | 24 | 240 | 279 | 95.1 |
| cal_powerup | 2 | 236 | 238 | 7.9 |
| filter_tone | 3 | 132 | 137 | 6.5 |
| opamp_step | 3 | 6 | 6 | 0.3 |
| clkgen | 4 | 4 | 5 | 0.3 |
| opamp_loop | 4 | 4 | 4 | 0.2 |
| opamp_compare | 3 | 5 | 6 | 0.2 |
| bias_start | 9 | 1 | 2 | 0.2 |
| trim_range | 3 | 2 | 3 | 0.1 |
| bias_supply | 3 | 1 | 1 | 0.1 |
| cosim_smoke | 1 | 1 | 1 | 0.0 |
| tgate_ron | 3 | 0 | 0 | 0.0 |
| all | 62 | | | 110.9 |

The whole of `.ci/run` (pip, build, pytest, the sign-off run with its 7 s of planted faults, and the pending list) took 957 s of wall time on 8 cores; the 62 ngspice runs took about 111 CPU minutes between them. Every run stays within the CPU budget of its bench in the architecture's section 5: cal at most 279 s against 5 minutes, filter_tone at most 137 s against 4 minutes, opamp_step 6 s against 30 s, opamp_loop and trim_range 4 s and 3 s against 15 s, bias_start 2 s against 30 s. cal_powerup, with no budget of its own in that table, took up to 238 s, within the cal bench's 5 minutes.
