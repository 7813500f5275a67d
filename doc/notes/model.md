# Channel model

The channel model (model/channel.va) is a small-signal Verilog-A model that OpenVAF compiles and ngspice loads as an OSDI device. It holds stage 1 as a transconductor in its feedback loop, stage 2 and the buffer as fixed gains with their poles, and the sensor's trip rule, from which it finds its own calibrated code. Every parameter comes from block simulations at the corner being modelled, and none is a committed constant apart from the clock period. The model bench (`python3 -m alacortexamp.model bench`, a command bench of signoff/alacortexamp.toml) runs those block simulations, runs the model at all 16 codes, runs the whole channel on transistors at the same codes and prints the worst disagreement in fH.

## Equations

The model is continuous-time only. Each stage is a pair of internal nodes written as KCL equations with `ddt`, which OpenVAF compiles and ngspice runs correctly in .op, .ac and .tran (tests/test_model.py compares the model's .ac response with the same equations in Python to 0.1%, and the recording below compares a transient with them).

| Part | Transfer |
|---|---|
| stage 1 | H1 = −gain1 · sτ1/(1 + sτ1) · 1/(1 + s/ωH1), with ωH1 = Gm(code)·(β + 1/A0)/CL_eff and τ1 = 1/(2π·fl1) |
| stage 2 | H2 = −gain2 · sτ2/(1 + sτ2) · 1/(1 + s/(2π·fh2)) |
| buffer | Hb = gain_buffer/(1 + s/(2π·fh_buffer)) |
| sensor | a trial at code k trips when gm_rep_unit·(16 + k)·dv·(T/2)/c_s > vth |

ωH1 is the closed-loop pole of a single-pole OTA in a loop of feedback factor β. The 1/A0 term is the OTA's own output conductance, which raises the pole by about 2% (A0β is about 46). The calibrated code is the largest code that does not trip, or 0 when every code trips, which is the result of the SAR search for a trip that rises with the code. The model takes the code from four pins at logic levels (threshold vdd/2), or from its own trip rule when the model card sets `calibrated=1`. A pin `code_used` carries the code in use as a voltage.

In the sensor rule the replica's Gm is proportional to its tail units (16 + code), and the ramp is Gm·ΔV·(T/2)/C_S, so the model's code rests on one fitted transconductance per unit.

## Parameters and their block simulations

Each deck is written into the run folder, includes the corner's header and the netlist that signoff gives the bench, and so simulates ota_fc and stage1_feedback extracted. Every deck runs with gear integration, the default reltol and `optran 1 1 1 0 0 0`, so a failed operating point stops the bench.

| Parameter | Deck | How it is taken |
|---|---|---|
| gm_code0 to gm_code15 | ota: ota_fc on ibias1 of the bias block, output held at vref | \|i(vhold)\| at 10 Hz for 1 V at the inverting input, 16 codes in one session |
| a0 | ota | median over the codes of Gm/Go, with Go from 1 V on the held output |
| beta, cl_eff | stage1: ota_fc and stage1_feedback, loop opened at the OTA output as bench/stability.sp opens it, stage 2, buffer and ADC capacitor as load, code 8 | at 200 Hz, β = v(sum1)/v(out1) and CL_eff = Im(−i(vinject1)/v(out1))/ω |
| gain1, fl1 | stage1, second pass with the injection off and the electrode driven | gain at 20 Hz and the low half-power point of out1 |
| gain2, fl2, fh2 | stage2: stage 2 with the buffer and 2 pF, driven at its input from a source at vdd/2 | gain at 20 Hz and both half-power points of out2 |
| gain_buffer, fh_buffer | stage2 | out/out2 at 20 Hz and its 3 dB point |
| gm_rep_unit | sensor: bias block with sensor_en high and the sensor held in reset | the replica's output current at each code flows through the closed reset switch into a 0 V source on vreset, and is fitted as gm_rep_unit·dv·(16 + code) |
| dv, vth | sensor | v(quarter_p) − v(quarter_n) and v(vmid) − v(vreset) at code 8 |
| c_s | sensor | Im of the current of that source over ω for 1 V at 1 kHz, so C_S includes the comparator input and the wiring on the integrator node |

The replica current is not quite proportional to 16 + code, and the fit leaves 4.0 to 4.7% at its worst code. The bench prints it (replica_fit_pct) and the code that the per-code currents would give (sensor_code_per_code_current).

The channel on transistors is ip/channel.spice in the calibrate bench's hookup (bench/hookup.inc) with acmode = 1, so the logic is replaced by DC sources on the interface inverters, as in calibrate's small-signal passes. The deck sets each code by `alterparam code_ac` and a reset and runs an .ac (20 points a decade, 0.05 Hz to 20 kHz) at each, with the calibrate bench's solver settings. Each .ac finds its own operating point by gmin stepping, which starts from zero every time (stage 1 notes, "Gmin path on the mismatch samples"). The first version walked the codes from 8 up and down with a supply continuation and an op before each .ac, on the belief that each op started from the last. That took 51 operating points a corner, about 15 CPU-minutes at tt once itl2 was raised to 1000, against 16 now. fH on both sides is the upper half-power point about the peak (measure.ac_figures), as in the calibrate bench, and both sides use the same frequency points. Interpolation between points at 20 a decade reads fH about 0.15% low, alike on both sides.

### Run time

Every deck of the bench runs at once, each in its own single-threaded ngspice process: the OTA deck and the channel in four parts of four codes, the sensor in two parts of eight, and the two stage decks (alacortexamp/model.run_decks). The OTA, stage 1 and stage 2 decks find no operating point of their own, since each .ac finds its own. At tt, alone on the 8 cores and with ngspice's step factor of 10, one `signoff sim signoff/alacortexamp.toml model --corner tt` took 669 s of wall time at d0d7f6f with the decks one after another (the OTA deck's 48 operating points 157 s of it, the channel 330 s), and 165 s with the decks at once (832 s of CPU, the processes slowing each other; the model.py of 0eb7968 on the options of d0d7f6f). fh_error_pct moved from 0.6826 to 0.6812% with the channel deck taken through bench/hookup.inc, whose code sources are set by parameter.

## Agreement

From the model bench in `.ci/run` on a clean clone of 0eb7968 (run folders build/signoff/alacortexamp/spec/model/C), stage 1 extracted. The figures are those of the earlier runs with ngspice's step factor of 10 to the digits shown.

| Corner | fh_error_pct (worst code) | Model code | Logic's code (calibrate) | Model fH after calibration | Transistor fH at the model's code | fH at code 8, model / transistors |
|---|---|---|---|---|---|---|
| tt | 0.68% (15) | 7 | 6 | 202.2 Hz | 201.3 Hz | 209.6 / 208.5 Hz |
| slow_cold | 0.90% (15) | 12 | 12 | 200.8 Hz | 199.3 Hz | 174.9 / 173.7 Hz |
| fast_hot | 0.33% (15) | 3 | 3 | 202.4 Hz | 202.3 Hz | 244.6 / 244.1 Hz |

The model reads from 0.05% low (fast_hot, code 0) to 0.90% high (slow_cold, code 15), and the error grows slowly with the code at every corner. We have not split this residue between its possible causes (the OTA's second poles, the resistive part of the load and the Gm of an output held at vref rather than at its operating point).

The model's sensor agrees with the logic at slow_cold and fast_hot and settles one code higher at tt. At tt its ramp at code 7 is 2.1% below VTH and at code 8 2.2% above, while in the transient the channel trips at code 7. So the transient trial trips with at least 2.1% less ramp than the model needs. The static replica current leaves out what happens during the trial (the charge step at the falling int_rst, the output moving from vreset to vmid, the comparator's offset and its kickback at the cmp_clk edge), and we have not separated these. The code from the per-code currents (sensor_code_per_code_current) equals the model's at tt and slow_cold, and is one lower at fast_hot (2 against 3), where the proportional rule agrees with the logic.

Stage 1 alone, closed-loop at code 8 (stage1_fh_hz), gives 208.8, 174.0 and 244.0 Hz at tt, slow_cold and fast_hot, which shows that stage 2 and the buffer move the channel's fH by under 0.2%.

### After the fold margin of ota_fc

In the `signoff run` of 980d0c4 (stage 1 extracted, ota_fc with its 7-unit sink diode, 4/8 µm bias units and 2/160 µm sinks, the servo's leak device and stage 2 of thin oxide) the model reads low at every code: fh_error_pct is 5.04, 4.68 and 5.46% at tt, slow_cold and fast_hot, against the limit of 8%. At code 8 the model gives 196.9, 164.7 and 230.9 Hz against 206.5, 172.0 and 242.6 Hz on the transistors, and stage 1 alone in closed loop (stage1_fh_hz) gives 206.7, 172.3 and 242.0 Hz, so the gap is in the model's stage 1 (ωH1 from Gm, β, A0 and CL_eff), not in stage 2 or the buffer. Model bench runs at tt on copies of the tree (`signoff sim signoff/alacortexamp.toml model --corner tt`) narrow it down: with 1/80 µm sinks 4.10%, and with that and stage 2 of 247d9a4 4.35%, or the servo of 247d9a4 4.09%. So most of the change came with attempt 20 of the stage 1 notes (the 7-unit sink diode and the 4/8 µm bias units), which did not move Gm at 10 Hz in the OTA deck (2.00 µS at code 8). The cause is not found; a second pole of the OTA from the larger bias gates or the sink diode's lower impedance on vbn is a guess that no run has tested. The model's code after calibration is 8, 13 and 4 against the logic's 7, 11 and 3.

## Planted fault

tests/faults/model_ibias.patch swaps the bias lines of stage 1 and the buffer in ip/channel.spice. Stage 1 then runs from the fixed buffer line (20 bias units) at every code, while the block simulations still bias ota_fc from ibias1. Under `signoff run signoff/alacortexamp.toml --only faults -j 3`, which plants the patch in a copy, the model row failed at all three corners with fh_error_pct from 42.8 to 48.2% (48.2% at slow_cold), against the limit of 8%. That run was stopped during its unpatched baseline, which reruns every row of the configuration, so its verdict on the other two faults was not read. In the `.ci/run` of 0eb7968 the fault failed the row at all three corners (42.7 to 48.2%), and startup_dead and sar_polarity were caught too. The unpatched model row is the agreement table above.

## Long runs

### Temperature

`make model-temp` runs the blocks of the model bench (without the channel on transistors) at tt, slow_cold and fast_hot, each with its supply and passive corners, at 0, 10, 20, 27, 40, 50, 60 and 70 C, and writes doc/model/temperature.csv and doc/model/temperature.png. The CSV's first line is the command. The power-up code is the model's code at 27 C, kept while the temperature moves.

| Corner (process, supply, passives) | Code at every temperature | fH after calibration at 0 / 27 / 70 C | 0 to 70 C | fH at code 8, 0 / 70 C |
|---|---|---|---|---|
| tt (tt, 1.2 V, typical) | 7 | 202.5 / 202.2 / 201.3 Hz | −0.6% | 209.9 / 208.7 Hz |
| slow_cold (ss, 1.08 V, wcs) | 12 | 200.8 / 200.8 / 200.6 Hz | −0.1% | 174.9 / 174.8 Hz |
| fast_hot (ff, 1.32 V, bcs) | 3 | 208.6 / 207.3 / 202.4 Hz | −3.0% | 255.6 / 244.6 Hz |

The code does not move with temperature at any of the three corners, so a code found at power-up at any temperature is the one that calibration would find at every other, and fH with the power-up code held equals fH after calibration at each point. fH stays between 200.6 and 208.6 Hz from 0 to 70 C, inside 176 to 224 Hz. The largest drift is at ff and 1.32 V, where OTA1's Gm at code 8 falls by 4.9% from 0 to 70 C (2.214 to 2.106 uS) while the sensor's trip point holds the same code. All 24 runs completed.

### Recording

`make model-record` runs the blocks at tt, and calibrate at tt for the channel's input-referred noise density from .noise. It then drives the calibrated model with 12 s of an electrode signal sampled at 5 kHz from seed 1 and keeps the last 10 s: a 1/f background of 50 uV rms from 1 to 200 Hz, bursts of 20, 80 or 150 Hz (120 uV peak, 0.15 s envelope) every 1.3 s, and a spike of −400 uV (5 ms) with a 150 uV slow wave every 2.6 s. Gaussian noise shaped to the .noise density is added at the electrode. ngspice has no noise in transient, so this noise is an estimate from .noise. The results are in doc/model/record.csv and doc/model/record.png.

| Figure | Value |
|---|---|
| model code, midband gain | 7, 46.36 dB |
| electrode signal from 1 to 200 Hz | 69.1 uV rms |
| noise added, 1 to 200 Hz (from .noise: 6.32 uV rms) | 7.03 uV rms |
| output | 14.4 mV rms, 86.1 mV peak |
| transient against the model's transfer function, 1 to 500 Hz | 0.35% rms |

The added noise is 11% above the .noise figure in this one draw. 1/f noise puts most of its power in the lowest bins of a 10 s record, and eight seeds give 6.1 to 7.4 uV rms. The transient runs at 20 us steps, a tenth of a sample. The comparison with the transfer function leaves out what lies below 1 Hz, where the start of the transient differs from the FFT's wrap-around, and above 500 Hz, where the transient interpolates the input linearly between samples. The output stays within ±0.1 V of its resting level, so the model's linear stages are not asked for more swing than the channel has (±0.2 V at the output).

## Run times

Before itl2 = 1000 the model bench took about 2.5 CPU-minutes a corner (137 to 159 s of user time for the whole `signoff sim` run); with itl2 = 1000 and ngspice's step factor of 10 it took 669 s at tt, and with its decks at once 165 s of wall time (section Run time above). With the step factor at 1.1 (stage 1 notes, "Step factor") the planted fault, which reruns the whole bench at each corner, took 96 s of wall time in the `.ci/run` of 0eb7968, the other two faults included. `make model-temp` and `make model-record` were rerun at 0eb7968 with these options (3 min 49 s for both); their figures moved in the last digit only.

## Failures met

- ngspice wrote a gmin-stepping note on stderr into the middle of a printed number, and the bench then missed one figure at slow_cold. The bench now writes stderr to its own file and checks both.
- The OTA's output conductance came out negative at first, because ngspice counts a source's current into its positive node. The same holds for i(vinject1), whose negative is the OTA's current into the load.
