# Bench run times

CPU time of every run of the sign-off benches, each deck rerun alone with ngspice on one thread from the run folders of one `signoff run signoff/alacortexamp.toml` of the first cut. A whole `signoff run` took 1 min 46 s wall and 7 min 39 s of CPU on 8 cores, planted faults included.

| Bench | Runs | CPU total (s) | Longest run (s) |
|---|---|---|---|
| calibrate | 11 (3 corners, 8 samples) | 236 | 24 (slow_cold) |
| function | 3 | 94 | 35 (fast_hot) |
| thd | 1 | 37 | 37 (tt) |
| psrr | 3 | 11 | 6 (slow_cold) |
| stability | 6 | 23 | 5 (slow_cold, code 15) |
| startup | 6 | 8 | 2 (fast_hot, 1 ms ramp) |

The logic bench (Verilator build and Icarus) takes about 15 s and the flow about 60 s wall. The longest deck, function, keeps large steps during its 150 ms tone because the clock burst ends after 40 cycles.
