# alacortexamp datasheet

alacortexamp is one electrocorticogram recording channel for IHP SG13G2: a capacitively coupled 46 dB amplifier whose high cut-off is calibrated to 200 Hz at every power-up, and a source follower that drives a 2 pF ADC sampling capacitor. This first cut is characterised on schematic netlists only.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | mid-rail reference, VDD/2, from a source of a few kOhm. It draws about 0.6 uA (the VREF2 divider) |
| in | input | electrode, capacitively coupled through C1 = 100 pF |
| out | output | channel output, about VREF2 + 0.3 V at tt, 0.2 V peak swing, into 2 pF |
| clk | input (logic) | 32.768 kHz, 50 +/- 1 % duty. About 40 cycles after reset release are enough, and the logic gates its own clock once the code is latched |
| rst_n | input (logic) | power-on reset, active low, asynchronous |
| done | output (logic) | high once the code is latched |

## Conditions of use

- The integration of each trial lasts the clock's low phase, so fH follows the duty cycle: each 1 % of duty error moves the calibrated fH by about 2 %. The datasheet figures assume 50 +/- 1 %.
- The code is found once, at power-up, and holds over 0 to 70 C, because Gm follows 1/R of an rppd resistor and fH therefore follows the R and C corners only.

## Characteristics

The table below is generated from one `signoff run` (see `doc/datasheet_tables.md` for the generator and the run). It gives fH before calibration (at code 8) and after it at every corner.

| Figure | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| fH before calibration (code 8) | Hz | 201.3 | 166.9 | 240.5 |
| Code found by the search |  | 8 | 12 | 4 |
| fH after calibration | Hz | 201.3 | 191.9 | 206.1 |
| fH at the next code up | Hz | 208.7 | 198.2 | 216.8 |
| Midband gain at 20 Hz | dB | 46.33 | 46.32 | 46.18 |
| Low cut-off | Hz | 1.11 | 0.62 | 4.45 |
| Input-referred noise, 1 to 200 Hz | uV rms | 53.3 | 52.4 | 55.6 |
| Gain of a 20 Hz, 1 mV tone | dB | 46.31 | 46.31 | 46.15 |
| Power after calibration | uW | 3.72 | 2.76 | 5.18 |

Noise and the low cut-off at fast_hot do not meet the specification in this first cut (see `signoff/pending`). Under mismatch (8 samples at tt) the calibrated fH spreads from 189.0 to 255.4 Hz.

![Transfer at tt](plots/transfer_tt.png)

![Input-referred noise at tt](plots/noise_tt.png)

![A 20 Hz, 1 mV tone at tt](plots/tone_tt.png)
