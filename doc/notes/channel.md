# Channel integration

The channel top (`ip/channel.spice`) wires the five blocks, and `bench/hookup.inc` adds the supply, the reference through 2 kOhm, the electrode (5 kOhm and 100 nF in series, 1 TOhm faradaic leakage), the ADC's 2 pF, the clock and reset through 1 kOhm with 20 ns edges, and the logic through d_cosim with one kit inverter on every line.

## Failures met and their fixes

- Asynchronous reset at time zero. Verilator sees no falling edge on a reset that is low from the start, so the search began from code 0. The benches start the clock while rst_n is still low, and the cosimulation hookup shows the reset state while rst_n is low, as the asynchronous reset does in silicon.
- Logic outputs at the first step. d_cosim holds every output at zero until its first step, so at 1 ns every line switched at once and one mismatch sample stopped with "timestep too small" in the beta multiplier. Each dac_bridge now has its line's reset level as its undefined level, so the operating point already holds the reset state.
- Small-signal passes after the transient. The operating point of an .ac recomputes with the logic in reset. The hookup's `acmode` puts the latched levels on the inverter inputs, and calibrate reads `code_ac` back from the bias block's code pins.
- ngspice control language. `>` inside a `let` expression is an output redirect (it wrote files named `vhalf`), so the decks compare with `gt`. A vector named `done` made `meas ... when v(done)=...` fail, so the flag is `done_end`. Vectors of one plot are gone after `reset`, so the latched code crosses to the small-signal passes in shell variables.
- Start-up bench. Trapezoidal integration rang from point to point on ibias1 at slow_cold (95.7 and 103.5 nA on alternate steps), so the settling time read as the run's length. The bench runs with gear integration.
- Pseudo-resistor distortion. With single-element pseudo-resistors the thd bench gave 1.13% at tt (stage 1 output 0.42%). Each element conducts exponentially once its output side rises a few UT above the summing node. A linear 200 GOhm in their place gave 0.13%. Stage 2, with the largest swing, was moved to a two-element pseudo-resistor first (0.28%), then stage 1 too (0.11%, see the stage 1 notes).

## Crossings

Run outside CI by `make datasheet`: `signoff sim bench/dev/crossings.toml calibrate --corner CROSSINGS --samples 0`, where the list of crossings is `CROSSINGS` in alacortexamp/datasheet.py. The configuration takes cells, benches and options from the sign-off one and adds the corners. The figures below are from that run on the sources of 491ec0c, with stage 1 extracted. The datasheet prints the same run.

| Crossing | Code | fH before (code 8) | fH after | Gain at 20 Hz | fL | Noise | Stage 2 drop |
|---|---|---|---|---|---|---|---|
| ss, 1.32 V, 0 C, passives wcs | 11 | 172.6 Hz | 191.6 Hz | 46.60 dB | 0.31 Hz | 4.37 uV | 6.1 mV |
| ss, 1.08 V, 70 C, passives wcs | 12 | 171.4 Hz | 196.3 Hz | 46.47 dB | 0.27 Hz | 4.87 uV | −2.3 mV |
| ss, 1.32 V, 70 C, passives wcs | 12 | 171.9 Hz | 196.9 Hz | 46.52 dB | 0.27 Hz | 4.86 uV | 2.8 mV |
| ff, 1.08 V, 70 C, passives bcs | 3 | 239.3 Hz | 197.7 Hz | 46.49 dB | 1.38 Hz | 5.81 uV | 5.7 mV |
| ff, 1.08 V, 0 C, passives bcs | 3 | 250.6 Hz | 204.2 Hz | 46.64 dB | 1.31 Hz | 5.38 uV | −12.1 mV |
| ff, 1.32 V, 0 C, passives bcs | 2 | 252.7 Hz | 196.2 Hz | 46.67 dB | 1.21 Hz | 5.19 uV | −10.8 mV |
| tt, 1.2 V, 0 C | 7 | 206.7 Hz | 199.6 Hz | 46.61 dB | 0.60 Hz | 4.64 uV | −8.0 mV |
| tt, 1.2 V, 70 C | 7 | 205.3 Hz | 198.0 Hz | 46.52 dB | 0.53 Hz | 5.14 uV | 8.8 mV |
| ss, 1.08 V, 0 C, passives bcs | 3 | 251.4 Hz | 204.4 Hz | 46.55 dB | 0.34 Hz | 4.53 uV | 17.9 mV |
| ff, 1.32 V, 70 C, passives wcs | 12 | 165.5 Hz | 190.3 Hz | 46.55 dB | 1.21 Hz | 5.44 uV | 4.7 mV |

Every crossing calibrates inside 176 to 224 Hz, converges at its operating point and keeps gain, fL, noise and the stage 2 drop within their limits. The worst noise is at ff, 1.08 V, 70 C (5.81 uV), where the input device's gate current rises at the low supply and the DC path's sink with it (stage 1 notes, "Noise budget"). The two crossings that once failed, slow transistors at 70 C (stage 2 lost its loop) and fast transistors at 70 C and 1.08 V (noise 6.20 uV), are judged in CI by rows of our own at the slow_cold and fast_hot corners with temperature or supply moved. The start-up with a supply dip was run at the two supply crossings by its own bench (bias notes).

The first cut's crossings, for comparison: codes 15, 1, 3 and 14, with fH after calibration of 211.6, 178.1, 199.4 and 201.7 Hz and fL of up to 4.68 Hz at ff, 1.08 V.
