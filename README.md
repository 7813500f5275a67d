# alacortexamp

alacortexamp is an electrocorticogram recording channel for IHP SG13G2 at 1.2 V. It amplifies the signal of a capacitively coupled cortical-surface electrode by 46 dB and limits it to a high cut-off of 200 Hz, which it calibrates at every power-up with a 4-bit bias code found by a successive-approximation search. It is meant for a multi-channel implant that multiplexes its channels into one ADC, and drives that ADC's 2 pF sampling capacitor.

```
 electrode    C1 400 pF   C2 4 pF + pseudo-R + DC servo   C1b 4.5 pF  C2b 2 pF + pseudo-R
 (Rs, Cs) ----||-----+----||----+                       +----||----+----||----+
                     |          |                       |          |          |
                     +--[-  OTA1  ]--+-- out1 ----------+     +--[-  OTA2 ]---+-- out2 --[PMOS SF]-- out (2 pF)
              VREF -----[+ fold. casc.]  |  CL 10 pF         VREF2 --[+  5T  ]
                          Gm(code)       |
 DC servo: out1 -> pseudo-R into an integrator -> NMOS sink on the summing node (carries the input gate current)
 bias: beta multiplier + start-up, 4-bit DAC -> I_OTA1 = I_u(16 + code), I_rep, fixed currents, VREF2
 sensor: OTA1 replica, dV/4 step -> C_S = CL/4 for T/2 -> StrongARM vs VMID -> latch -> cmp_out
 cal_sar (SystemVerilog): clk, rst_n, cmp_out -> code[3:0], int_rst, cmp_clk, sensor_en, done
```

The high cut-off of stage 1 is Gm·C2/(C1·CL). At power-up a replica of the stage 1 OTA integrates a quarter of a 30 mV ladder step onto a quarter of CL for one clock half-period, and a StrongARM comparator tells the logic whether the result crossed a threshold set by a resistor ladder. Four such trials find the code, the code is latched, the sensor and its ladder are switched off and the clock is gated.

## Results

Every figure below comes from `signoff run signoff/alacortexamp.toml` of 491ec0c in the working tree (with the bench that printed it), at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). Stage 1 is simulated extracted from its layout (both of its cells, ota_fc and stage1_feedback, also in the sensor's replica). The other blocks are simulated from their schematics with estimated wire loads, which signoff's table calls "on the schematic". Rows marked open stand in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Midband gain at 20 Hz | 45 to 47 dB | 46.59 | 46.54 | 46.54 | calibrate | met |
| Midband gain, 8 samples | 45 to 47 dB | 46.58 to 46.59 | 46.54 to 46.55 | 46.53 to 46.56 | calibrate | met |
| Midband gain, ss at 70 C, 1.08 and 1.32 V (own row) | 45 to 47 dB | | 46.47, 46.52 | | calibrate | met |
| fH after calibration | 176 to 224 Hz | 199.2 | 190.7 | 201.3 | calibrate | met |
| fH after calibration at 1.08 and 1.32 V | 176 to 224 Hz | 198.7, 199.9 | | | calibrate | met |
| fH after calibration, 8 samples | 176 to 224 Hz | 192.1 to 205.0 | 185.4 to 201.7 | 192.5 to 208.9 | calibrate | met |
| Code found | 0 to 15 | 7 | 11 | 3 | calibrate | |
| fH before calibration (code 8) | | 206.4 | 171.9 | 242.3 | calibrate | |
| Calibration cycles | at most 40 | 20 | 20 | 20 | calibrate | met |
| Input-referred noise, 1 to 200 Hz | at most 6 uV rms | 4.87 | 4.39 | 5.66 | calibrate | met |
| Input-referred noise, ff at 70 C and 1.08 V (own row) | at most 6 uV rms | | | 5.81 | calibrate | met |
| Low cut-off | at most 2 Hz | 0.59 | 0.31 | 1.39 | calibrate | met |
| Low cut-off, 8 samples | at most 2 Hz | 0.56 to 0.61 | 0.29 to 0.33 | 1.29 to 1.52 | calibrate | met |
| Stage 2 output against vref2 (own row) | within 20 mV | 1.6 | 14.2 | 4.0 | calibrate | met |
| Stage 2 output against vref2, ss at 70 C, 1.08 and 1.32 V (own row) | within 20 mV | | −2.3, 2.8 | | calibrate | met |
| Stage 2 output against vref2, 8 samples (own row) | within 20 mV | −15.4 to 13.8 | 2.8 to 34.7 | −7.5 to 13.5 | calibrate | open (slow_cold samples 3, 4, 7, 8) |
| Power after calibration | at most 12 uW | 3.90 | | | function | met |
| THD at 100 Hz, 1 mV peak, from the operating point | at most 1 % | 0.07 | 0.25 (own row) | 0.09 (own row) | thd | met |
| Gain of a 20 Hz, 1 mV tone, from the operating point | 45 to 47 dB | 46.57 | 46.53 | 46.52 | function | met |
| Phase margin of stage 1, codes 0 and 15 | at least 60 deg | 91.5, 91.8 | 91.6, 92.0 | 91.7, 91.7 | stability | met |
| Phase margin of stage 2, codes 0 and 15 | at least 60 deg | 81.0, 81.7 | 82.5, 83.3 | 78.9, 79.3 | stability | met |
| Bias start-up, 10 us ramp | at most 100 us | 51.2 | 54.3 | 47.9 | startup | met |
| Bias start-up after a 20 us dip to 0 V, 10 us ramp | at most 100 us | 49.3 | 53.4 | 42.9 | startup | met |
| PSRR at 100 Hz, VREF held fixed (stretch) | at least 50 dB | 77.2 | 75.8 | 79.7 | psrr | met |
| Low cut-off of 0.5 Hz or less (stretch) | at most 0.5 Hz | 0.59 | 0.31 | 1.39 | calibrate | missed at tt and fast_hot |
| fH of the Verilog-A model against the transistors, worst of 16 codes | at most 8 % | 5.00 | 4.65 | 5.40 | model | met |
| Logic bench failures, reset unknowns | 0 | 0, 0 | | | logic | met |
| Logic flow: violations, setup and hold slack | 0, at least 0 | 0, 9153.8 ns, 0.125 ns | | | flow | met |
| Logic flow: KLayout DRC markers on the filled layout (stretch) | 0 | 13 | | | flow | missed: density rules of a whole chip, met by the chip's fill |

With the 1 ms supply ramp the bias has settled before the supply reaches 90% at every corner, with or without the dip. The `.ci/run` of f4d46e5 (the same circuits) on a clean clone with an empty HOME took 895 s on 8 cores, exit 0, and its values.csv equals this run's. Its three planted faults are caught: startup_dead by startup_us, sar_polarity by logic_failures and model_ibias by model_fh_error_pct. The mismatch rows judge 8 samples at each of the three corners. The rows marked "own row" belong to the project's configuration: THD at slow_cold and fast_hot, stage 2's output against vref2, and two crossings of the supply and temperature ranges that no locked corner holds (slow transistors at 70 C and both supply ends, fast transistors at 70 C and 1.08 V). One of them is open in `signoff/pending`: stage 2's output on four slow_cold samples (worst 34.7 mV). The crossings of every process corner with both supply ends and both temperature ends are in the datasheet.

The channel is built from sg13_lv MOS, cap_cmim and rppd only, as the specification asks. Stage 2 has a 1/4 um thin-oxide pair whose gate current a return of lv gates biased the other way round takes out of its summing node (doc/notes/stage2.md). Its output level rests on the kit's models of gate tunnelling at different biases tracking each other over process, supply and temperature, which nothing here has measured. The rows hold once the output has settled after power-up. After calibration the output takes 9.0 s at tt and 1.4 s at fast_hot to settle within 2 mV (schematic, doc/notes/stage1.md, "Settling after calibration"), and while it settles a tone at the input clips and fails its THD and gain rows. The thd and function benches start from the operating point at the reset code. Stage 1 amplifies VREF's ripple as it amplifies the input, so VREF must be held free of VDD's ripple (the datasheet's conditions of use). The model reads fH about 5% low at every code, and the cause is not found (doc/notes/model.md).

The drawn cells, from `signoff run signoff/ota_fc.toml` (the `.ci/run` of f4d46e5) and `signoff run signoff/stage1_feedback.toml` of 491ec0c in the working tree (DRC, LVS and extraction by signoff, with one row of our own on each cell):

| Cell | Area | Extracted wiring | DRC | LVS | Own row, tt / slow_cold / fast_hot |
|---|---|---|---|---|---|
| ota_fc | 110,627 um2 | 3393 fF | clean | match | open-loop DC gain 74.51 / 74.37 / 73.19 dB (at least 72) |
| stage1_feedback | 575,242 um2 | 8480 fF | MIM.gR only (open) | match | C1/C2 99.88 / 99.88 / 99.88 (99 to 101) |

MIM.gR is the kit's recommended total MIM area for a whole chip (174,800 um2), which the feedback cell alone exceeds twice over (353,147 um2 of MIM), since C1 = 400 pF is sized from the noise row. A chip of several channels needs a smaller C1 or the foundry's consent. `make layout-plot` draws `doc/plots/stage1_layout.png`.

The plots `transfer_tt`, `noise_tt` and `tone_tt` in `doc/plots` come from `make tt`. The datasheet, `doc/datasheet.md`, and its plots come from `make datasheet`, which runs the corners with stage 1 extracted and as schematic, the mismatch samples, the crossings, the calibration trace and an electrode sweep (about 15 minutes on 8 cores), and fills the datasheet from `doc/datasheet.in.md`.

## Use

Build the cosimulation library and the stage 1 layout, run the channel at tt and draw its main plots:

    make tt

Run the tests:

    make test

Both commands install the Python packages of `requirements.txt` with pip first. CI (`.ci/run`) installs its Python packages with pip and runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Model

`model/channel.va` is a Verilog-A model of the channel for OpenVAF. Its parameters come from block simulations that the model bench makes at each corner, and the bench compares its fH with the channel on transistors at all 16 codes (doc/notes/model.md). `make model` compiles it into `build/model/channel.osdi`, and `make all` includes it. Two longer runs use it and commit their results to `doc/model`:

    make model-temp      # calibrated code and fH from 0 to 70 C at tt, slow_cold and fast_hot
    make model-record    # 10 s of a test recording through the calibrated model at tt

## Sign-off

The project needs the `signoff` command of this machine, which judges the benches against the locked limits in `signoff/alacortexamp.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The kit (IHP SG13G2) is expected under `$PDK_ROOT`, and ngspice 45, OpenVAF, Verilator, Icarus Verilog, KLayout (for the kit's PCells), Magic and netgen (for signoff's LVS and extraction) and the OpenROAD flow scripts (`$FLOW_HOME`) on the path.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: ota_fc, stage1_feedback, stage1_dcpath, pseudores, ota5t, stage2_feedback, pseudores_stage2, buffer, bias, sensor, strongarm, and the parents stage1, stage2 and channel |
| `model/` | the Verilog-A model of the channel |
| `layout/` | the gdstk script that draws stage 1 (`make layout`) and its plot |
| `rtl/` | cal_sar.sv and its d_cosim hookup |
| `tb/` | the logic's self-checking testbench (Verilator) and reset test (Icarus) |
| `bench/` | ngspice decks of the sign-off benches, `bench/blocks/` for the drawn cells' own rows, and `bench/dev/` for block-level runs |
| `flow/` | the OpenROAD flow of the logic on ihp-sg13g2 |
| `alacortexamp/` | Python: waveform measurements, gm/ID tables, plots, the model's block simulations and long runs |
| `tests/` | pytest cases, planted faults |
| `signoff/` | the sign-off configurations (the channel, ota_fc, stage1_feedback), the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, gm/ID summary, plots |
