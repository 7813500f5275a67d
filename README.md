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

Every figure below comes from `signoff run signoff/alacortexamp.toml` on the schematic netlists of this commit (with the bench that printed it), at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). Rows marked open stand in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Midband gain at 20 Hz | 45 to 47 dB | 46.33 | 46.32 | 46.18 | calibrate | met |
| fH after calibration | 176 to 224 Hz | 201.3 | 191.9 | 206.1 | calibrate | met |
| fH after calibration, 8 samples at tt | 176 to 224 Hz | 189.0 to 255.4 | | | calibrate | open |
| Code found | 0 to 15 | 8 | 12 | 4 | calibrate | |
| fH before calibration (code 8) | | 201.3 | 166.9 | 240.5 | calibrate | |
| Calibration cycles | at most 40 | 20 | 20 | 20 | calibrate | met |
| Input-referred noise, 1 to 200 Hz | at most 6 uV rms | 53.3 | 52.4 | 55.6 | calibrate | open |
| Low cut-off | at most 2 Hz | 1.11 | 0.62 | 4.45 | calibrate | open |
| Low cut-off, 8 samples at tt | at most 2 Hz | 0.96 to 1.24 | | | calibrate | met |
| Power after calibration | at most 12 uW | 3.72 | | | function | met |
| THD at 100 Hz, 1 mV peak | at most 1 % | 0.11 | | | thd | met |
| Gain of a 20 Hz, 1 mV tone | 45 to 47 dB | 46.31 | 46.31 | 46.15 | function | met |
| Phase margin of stage 1, codes 0 and 15 | at least 60 deg | 91.5, 91.5 | 91.7, 91.7 | 90.9, 91.0 | stability | met |
| Phase margin of stage 2, codes 0 and 15 | at least 60 deg | 85.5, 85.6 | 86.5, 86.6 | 84.8, 84.8 | stability | met |
| Bias start-up, 10 us ramp | at most 100 us | 51.2 | 54.3 | 47.9 | startup | met |
| PSRR at 100 Hz (stretch) | at least 50 dB | 75.2 | 73.5 | 76.5 | psrr | met |
| Stage 2 output against vref2 | within 20 mV | 12.6 | 6.3 | 25.7 | calibrate | open |
| Logic bench failures, reset unknowns | 0 | 0, 0 | | | logic | met |
| Logic flow: violations, setup and hold slack | 0, at least 0 | 0, 9153.8 ns, 0.125 ns | | | flow | met |

With the 1 ms supply ramp the bias has settled before the supply reaches 90% at every corner. The Verilog-A model and its agreement row are not built yet. Every figure is from the schematic netlists, since stage 1 is not drawn yet.

The plots in `doc/plots` come from `make tt`: the transfer before and after calibration, the input-referred noise density and the 20 Hz tone.

## Use

Build the cosimulation library, run the channel at tt and draw its main plots:

    make tt

Run the tests:

    make test

Both commands install the Python packages of `requirements.txt` with pip first. CI (`.ci/run`) installs its Python packages with pip and runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command of this machine, which judges the benches against the locked limits in `signoff/alacortexamp.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The kit (IHP SG13G2) is expected under `$PDK_ROOT`, and ngspice 45, Verilator, Icarus Verilog and the OpenROAD flow scripts (`$FLOW_HOME`) on the path.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: stage1, ota_fc, pseudores, stage2, ota5t, buffer, bias, sensor, strongarm, and the channel top |
| `rtl/` | cal_sar.sv and its d_cosim hookup |
| `tb/` | the logic's self-checking testbench (Verilator) and reset test (Icarus) |
| `bench/` | ngspice decks of the sign-off benches, and `bench/dev/` for block-level runs |
| `flow/` | the OpenROAD flow of the logic on ihp-sg13g2 |
| `alacortexamp/` | Python: waveform measurements, gm/ID tables, plots |
| `tests/` | pytest cases, planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, gm/ID summary, plots |
