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

Run outside CI: `signoff sim bench/dev/crossings.toml calibrate startup --corner slow_cold_high,fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives --samples 0`. The configuration takes cells, benches and options from the sign-off one and adds these four corners.

| Crossing | Code | fH before (code 8) | fH after | Gain at 20 Hz | fL | Start-up, 10 us ramp |
|---|---|---|---|---|---|---|
| ss, 1.32 V, 0 C, passives wcs | 15 | 167.8 Hz | 211.6 Hz | 46.41 dB | 0.70 Hz | 53.2 us |
| ff, 1.08 V, 70 C, passives bcs | 1 | 238.0 Hz | 178.1 Hz | 46.07 dB | 4.68 Hz | 48.1 us |
| ss, 1.08 V, 0 C, passives bcs | 3 | 246.0 Hz | 199.4 Hz | 46.31 dB | 0.79 Hz | 49.2 us |
| ff, 1.32 V, 70 C, passives wcs | 14 | 163.1 Hz | 201.7 Hz | 46.24 dB | 3.74 Hz | 53.9 us |

Every crossing calibrates inside 176 to 224 Hz, and the passives against the transistors land near 200 Hz. The supply moves the trip point of the sensor, though. At 1.32 V the search settles higher than at 1.08 V with the same devices (code 15 against 12 at slow and cold, code 1 against 4 at fast and hot), so the two supply-and-process crossings use the ends of the code range and come out at 211.6 and 178.1 Hz. dV and VTH both follow the supply, so the ratio holds, and the cause is still to be found (the replica's tanh compression grows with dV, and the integrator's window moves with vmid). fL at fast and hot misses 2 Hz as it does at fast_hot.
