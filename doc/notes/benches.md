# Bench run times

CPU time of every run of the sign-off benches, with stage 1 extracted. Each deck was rerun alone with ngspice on one thread from the run folders of one `.ci/run` on a clean clone of the second stage 1 (function and thd from `signoff sim` runs of their present decks, which dropped reltol = 1e-4). That `.ci/run` took 6 min of wall time on 8 cores, layout build, tests, the three sign-off configurations and the planted faults included. The models configuration's spec check took 237 s of it.

| Bench | Runs | CPU total (s) | Longest run (s) |
|---|---|---|---|
| calibrate | 13 (3 corners, 2 supply ends, 8 samples), 11 timed | 514 | 82 (tt, sample 6) |
| function | 3 | 180 | 61 (fast_hot) |
| thd | 1 | 83 | 83 (tt) |
| stability | 6 | 56 | 10 (slow_cold, code 0) |
| psrr | 3 | 19 | 7 (slow_cold) |
| startup | 12 (two ramps, with and without the dip) | 21 | 3 (slow_cold, dip, 1 ms ramp) |
| model | 3 | 443 | 159 (slow_cold) |

Samples 3, 6 and 7 of calibrate stop at their small-signal operating point after the whole transient (stage 1 notes). The reruns of samples 3 and 7 gave no time, because they stopped at once, which we did not look into, so the total holds the other 11 runs. The first cut's calibrate took 24 s at most. The second design's runs take about twice as long, mostly in the transient with the larger OTA and the servo.

The logic bench (Verilator build and Icarus) takes about 15 s and the flow about 60 s wall. `make layout` takes about 50 s, most of it in KLayout drawing each PCell size once.

The model bench's times are the user time of its `signoff sim` run at each corner (block decks, the Verilog-A model and the channel at 16 codes, Python included). Of each run, the block decks and the model take about 35 s and the channel deck the rest. The planted fault model_ibias reruns the whole bench at the three corners, which adds about as much again to a `.ci/run`.

## After the gmin-path fix and the model

`.ci/run` on a clean clone of the commit that added the datasheet and the flow's stretch row, with an empty HOME, took 1979 s of wall time on 8 cores, over the 30 minutes that CI aims at. The models configuration's spec check took 875 s and its planted faults 1026 s. The itl2 = 1000 option that the extracted mismatch samples need makes each small-signal operating point of the channel take about 20 s of CPU, and the model bench finds 16 of them at each corner, so one `signoff sim ... model --corner tt` took 540 s of user time (against 147 s before the option). The model_ibias fault reruns the model bench at the three corners, two at a time, which is most of the faults' time. A shorter path to the channel's operating point, or fewer codes on transistors in the fault's run, is the next step to bring CI back under 30 minutes. The table above predates the option and is not rerun.


## After the step factor and the model bench's parts

`.ci/run` on a clean clone of 0eb7968 with an empty HOME took 731 s of wall time on 8 cores (exit 0): the models configuration's spec check 335 s and its planted faults 96 s, the checks of the two analog configurations 10 s and 33 s, and the build, the tests and the installs the rest. A second `.ci/run` on a clean clone of 0fe66f3, on the same machine with its apt and pip packages already installed, took 481 s (spec check 292 s, faults 96 s). Two changes brought it from 1979 s:
- The gmin stepping's factor is held at 1.1 (stage 1 notes, "Step factor"). With ngspice's factor of 10 most Newton iterations of an operating point went to steps that failed after all 1000 of itl2; an op of the channel at tt now takes about 5 s of CPU against 25 s.
- The model bench runs its block decks and the channel at once, in parts of four codes (model notes, "Run time"), and its OTA and stage decks find no operating point of their own. Alone on the machine, `signoff sim signoff/alacortexamp.toml model --corner tt` took 165 s of wall time with the step factor of 10 (669 s before).

The table at the top predates both changes and the itl2 option, and is not rerun.

A failure met on the way: a dev deck that echoed `$&out1_mean_$k` inside a foreach loop stopped with "no such variable", because ngspice reads the name up to the second `$`. The per-period figures of the tone now come from the function bench's stages.dat and `python3 -m alacortexamp.measure stages`, in Python.
