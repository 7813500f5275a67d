# alacortexamp datasheet

alacortexamp is one electrocorticogram recording channel for IHP SG13G2. It couples a cortical-surface electrode through C1 = 400 pF, amplifies it by 46 dB, and limits the band from below 2 Hz to a high cut-off of 200 Hz. The high cut-off is calibrated at every power-up: a replica of the first-stage OTA and a StrongARM comparator feed a successive-approximation search that latches a 4-bit bias code within 20 clock cycles. A PMOS source follower drives the 2 pF sampling capacitor of the chip's ADC.

```
 electrode ---||--- C1 400 pF ---+--[ OTA1, Gm(code) ]-- out1 --[ stage 2, 6 dB ]-- out2 --[ PMOS follower ]-- out (2 pF)
                                 |   C2 4 pF, pseudo-R,
                                 +-- DC servo to out1
 bias: beta multiplier, start-up, 4-bit DAC (I_OTA1 = I_u (16 + code)), VREF2
 sensor: OTA1 replica, gm-C integrator, StrongARM -> cal_sar (SystemVerilog) -> code[3:0], done
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| vref | input | mid-rail reference at VDD/2, held free of VDD's ripple (not a divider of VDD), from a source of a few kOhm. The channel draws about 0.6 uA from it (the VREF2 divider) |
| in | input | electrode, coupled through C1 |
| out | output | channel output, near VREF2 + 0.3 V, 0.2 V peak swing into 2 pF |
| clk | input, logic | 32.768 kHz, 50 +/- 1 % duty. The logic gates its own clock once the code is latched |
| rst_n | input, logic | power-on reset, active low, asynchronous |
| done | output, logic | high once the code is latched |
| code[3:0] | output, logic | the latched bias code, for test |

## Conditions of use

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Clock | 32.768 kHz, duty 50 +/- 1 %, for at least 40 cycles after reset release |
| Reset | rst_n low while the supply ramps; the clock may run during reset |
| VREF | VDD/2 within a few mV, source resistance up to a few kOhm, free of VDD's ripple |
| Electrode | 5 kOhm and 100 nF in series, as in the testbench, for every row. The gain alone holds from 5 nF and up to 5 MOhm (table below) |
| Start of recording | once the output has settled after power-up (section Settling after calibration) |

Each calibration trial integrates during the clock's low phase, so the calibrated fH follows the duty cycle: each 1 % of duty error moves it by about 2 %. The code is found once, at power-up, and is kept while the temperature moves. The model runs below show how far fH drifts then.

Stage 1 amplifies VREF by 1 + C1/C2 and the electrode's signal by C1/C2, so ripple on VREF reaches the output almost as if it were at the input. VREF must therefore not follow VDD, and a divider of VDD is not a usable source. The PSRR below is given with VREF held fixed while VDD carries the ripple.

The electrode's series resistance forms a low-pass with C1 (400 pF), so a resistance far above the testbench's 5 kOhm lowers fH after calibration, which the search cannot see. A series capacitance below the testbench's 100 nF divides the signal with C1 and raises the input-referred noise. The electrode table below covers the midband gain alone.

The rows hold once the output has settled after power-up. While it settles, the output sits far from its operating point, and a tone at the input fails its THD and gain rows. The THD and tone rows below start from the channel's operating point at the reset code, not from a supply ramp.

## Electrical characteristics

Stage 1 is simulated extracted from its layout (ota_fc and stage1_feedback), and the other blocks from their schematics with estimated wire loads. Noise is from .noise at the latched code (ngspice's devices are silent in a transient). All figures are from {{run}}, at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives). A cell that reads 'no result' is a run that stopped, and 'not run' a corner that the datasheet runs leave out.

{{characteristics}}

A start-up time of 0 means that the bias had settled before the supply reached 90 %.

Every row of the specification is met at the three corners and at the crossings below. One row of the project's own is open in `signoff/pending`: stage 2's output against VREF2 on four slow_cold mismatch samples (up to 34.7 mV against 20 mV). The chip-level MIM area recommendation of the kit is exceeded by the 400 pF of C1, also in `signoff/pending`. Stage 2's input pair is thin oxide, and a return of thin-oxide gates biased the other way round carries its gate current; its DC level rests on the kit's models of gate tunnelling at different biases tracking each other over process, supply and temperature, which nothing here has measured.

## High cut-off before and after calibration

fH at code 8 (before calibration) and after calibration at the three corners and at the crossings of the specification's ranges, with the midband gain, the noise and stage 2's output level at the latched code (stage 1 extracted, calibrate bench):

{{crossings}}

| Crossing | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | 0 C | wcs |
| slow_hot_low, slow_hot_high | ss | 1.08, 1.32 V | 70 C | wcs |
| fast_hot_low | ff | 1.08 V | 70 C | bcs |
| fast_cold_low, fast_cold_high | ff | 1.08, 1.32 V | 0 C | bcs |
| typical_cold, typical_hot | tt | 1.2 V | 0, 70 C | typical |
| slow_mos_fast_passives | ss | 1.08 V | 0 C | bcs |
| fast_mos_slow_passives | ff | 1.32 V | 70 C | wcs |

![Gain before and after calibration](plots/transfer_corners.png)

## Schematic against extracted stage 1

{{views}}

![Input-referred noise density](plots/noise_corners.png)

## Mismatch

Eight mismatch samples at tt with fixed seeds (stage 1 extracted, calibrate bench):

{{mismatch}}

## Electrode impedance

The input capacitance at 20 Hz is about C1, so the electrode's series capacitance divides the gain, and its series resistance forms a low-pass with C1. Midband gain at 20 Hz against the electrode model (electrode bench at each corner's latched code):

{{electrode}}

The gain stays within 45 to 47 dB at every corner for a series capacitance of 5 nF or more (at 5 kOhm) and a series resistance of 5 MOhm or less (at 100 nF). This range is for the gain alone: the other rows are given with 5 kOhm and 100 nF.

## Calibration

After reset release the logic waits 8 cycles for the bias, then tries bits 3 to 0. Each trial resets the sensor's integrator for one cycle, lets it integrate during the next low phase and reads the comparator at the rising edge. The code is latched at cycle 20, and the sensor and its ladder are switched off.

![Calibration at tt](plots/calibration_tt.png)

## Settling after calibration

The output reaches its operating point slowly after the search. The search moves stage 1's bias, and with it the input pair's gate current, and the DC servo and stage 2's pseudo-resistor follow at their own slow poles. Time from reset release until each output stays within 1 mV of its final level (`signoff sim bench/dev/dev.toml settling --corner C --schematic`, a 30 s transient after the calibration, schematic):

| Corner | out | out1 (stage 1) | out2 (stage 2) | out within 2 mV |
|---|---|---|---|---|
| tt | 8.99 s | 6.11 s | 8.99 s | 8.2 s |
| fast_hot | 25.1 s | 0.98 s | 25.1 s | 1.4 s |

Run on the sources of 491ec0c. At fast_hot the output is within 2 mV from 1.4 s on and then wanders by about 1 mV. On the way it swings far from its operating point: 112 mV at 0.5 s at tt and −144 mV at 0.15 s at fast_hot.

The specification's rows hold once the output has settled. While it settles after a power-up, the output swings far from its operating point and a tone at the input clips, so it fails its THD and gain rows. The thd and function benches start from the operating point at the reset code and do not show this. The mend, a hold of the slow loops across the change of code, is not built (stage 1 notes, "Settling after calibration").

## Model

The Verilog-A model (`model/channel.va`) takes Gm against code, stage 1's feedback factor and load, stage 2's gain and pole and the sensor's trip point from block simulations at the same corner (doc/notes/model.md). From the model bench of `signoff run signoff/alacortexamp.toml` of 491ec0c (stage 1 extracted):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Worst fH error of the model over the 16 codes (limit 8 %) | 5.00 % | 4.65 % | 5.40 % |
| Code from the model's trip rule | 8 | 13 | 4 |
| Code found by the logic on transistors | 7 | 11 | 3 |

The model reads fH about 5 % low at every code since OTA1 got its 7-unit sink diode and 4/8 um bias units; the cause is not found (doc/notes/model.md). Its trip rule uses the replica's static current, which settles one or two codes higher than the transient search. From `make model-temp` (model, blocks simulated at each temperature, run at 72a15c0 with the first comparator and VTH = 44 units, not yet again on this sensor), the code does not move from 0 to 70 C at any corner, and fH with the power-up code held stays between 200.6 and 208.6 Hz. The largest drift, −3.0 % from 0 to 70 C, is at fast_hot.

![Code and fH against temperature, model](model/temperature.png)

![Ten seconds of a test recording through the calibrated model](model/record.png)

## Layout

Stage 1 is drawn as two cells: ota_fc (110,627 um2, common-centroid input pair with dummies) and stage1_feedback (575,242 um2, a 22 by 22 capacitor array with C2 at its centre inside a dummy ring, the pseudo-resistor and the DC servo). The other blocks are not drawn yet.

| Per channel | Value |
|---|---|
| Input capacitance at 20 Hz | 400 pF (C1, cap_cmim, +/-10 % at the cap corners) |
| MIM area, stage 1 (drawn, dummy ring included) | 353,147 um2 |
| MIM area, sensor, stage 2 and bias (schematic) | 7,773 um2 |
| MIM area, whole channel | 360,920 um2 |

The kit recommends at most 174,800 um2 of MIM on a whole chip (rule MIM.gR), so one channel already exceeds it by a factor of 2.1.

![Stage 1 layout](plots/stage1_layout.png)
