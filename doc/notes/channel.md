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

Run outside CI: `signoff sim bench/dev/crossings.toml calibrate --corner slow_cold_high,fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives --samples 0`. The configuration takes cells, benches and options from the sign-off one and adds these four corners. The figures below are from this commit, with stage 1 extracted.

| Crossing | Code | fH before (code 8) | fH after | Gain at 20 Hz | fL | Noise | Stage 2 drop |
|---|---|---|---|---|---|---|---|
| ss, 1.32 V, 0 C, passives wcs | 12 | 174.5 Hz | 200.3 Hz | 46.44 dB | 0.33 Hz | 5.68 uV | 9.6 mV |
| ff, 1.08 V, 70 C, passives bcs | 3 | 241.3 Hz | 199.0 Hz | 46.28 dB | 1.37 Hz | 8.02 uV | 15.6 mV |
| ss, 1.08 V, 0 C, passives bcs | 1 | 254.0 Hz | 186.7 Hz | 46.37 dB | 0.31 Hz | 5.87 uV | 8.0 mV |
| ff, 1.32 V, 70 C, passives wcs | 12 | 166.3 Hz | 191.6 Hz | 46.34 dB | 1.21 Hz | 7.48 uV | 17.8 mV |

Every crossing calibrates inside 176 to 224 Hz, converges at its operating point and keeps fL and the stage 2 drop within their limits. The two supply-and-process crossings now land on the same codes as their corners (12 and 3), since the sensor's trip point no longer follows the supply (sensor notes). Noise misses 6 uV at the two fast crossings, as it does at fast_hot. Only calibrate was run at the crossings this time. The start-up with a supply dip was run at the two supply crossings by its own bench (bias notes).

The first cut's crossings, for comparison: codes 15, 1, 3 and 14, with fH after calibration of 211.6, 178.1, 199.4 and 201.7 Hz and fL of up to 4.68 Hz at ff, 1.08 V.
