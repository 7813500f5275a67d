# Calibration sensor

The sensor is an ota_fc replica (inp = vstepp, inn = vstepn, ibias = irep) driving C_S, ten 250 fF cmim units on the integrator node. A reset switch holds the integrator at vreset while int_rst is high. A StrongARM comparator (ip/strongarm.spice) compares the integrator with vmid at the rising cmp_clk edge, and a NAND SR latch holds cmp_out until the next decision.

## Sizing

- Comparator input pair: lv NMOS w 8 µm, l 4 µm (32 µm² a side). Offset from `bench/dev/strongarm_offset.sp` at tt with `--samples 8` (nominal plus eight samples, 0.25 mV steps): mean −0.24 mV, sigma 1.30 mV. A 5 µm × 4 µm pair gave sigma 1.57 mV and was dropped.
- vmid gets ten cmim units inside the sensor, equal to C_S. The ladder tap is a 250 kΩ source, and without it the kickback at the cmp_clk edge pulled vmid down by tens of mV, so the comparator read every trial as a trip.
- Reset switch: two lv NMOS w 0.5 µm, l 1 µm in series. The integrator sits 0.8 to 1.1 mV above vreset while int_rst is high (OTA current through the switch), and the step at the falling int_rst is −0.9 to +0.7 mV.
- The comparator tail has a second series device on sensor_en. The comparator draws leakage only while cmp_clk is low: 1.5 nA at tt and 19 nA at fast_hot (one-point .op, clk low, enable high).

## Results

`bench/dev/sensor_trial.sp`, on the first cut of the block (VTH/dV = 8.0): irep sink of 120 nA, then trials at 110, 130 and 110 nA, each integrating 15.26 µs from vreset after int_rst falls. The bias block supplies the ladder taps at code 8. Gm is from an identical ota_fc at 120 nA with its output held at 0.45 V.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Gm (µS) | 1.66 | 1.81 | 1.46 |
| ramp at 120 nA (mV) | 223 | 208 | 240 |
| Gm·dV·T/2/C_S (mV) | 304 | 299 | 293 |
| ratio | 0.73 | 0.70 | 0.82 |
| VTH = vmid − vreset (mV) | 231 | 206 | 256 |
| cmp_out at 120 nA | 0 | 1 | 0 |
| integrator end at 110 nA, cmp_out | 0.576 V, 0 | 0.527 V, 0 | 0.628 V, 0 |
| integrator end at 130 nA, cmp_out | 0.613 V, 1 | 0.562 V, 1 | 0.667 V, 1 |
| cmp_clk rise to cmp_out (ns), rising and falling | 3.0, 3.0 | 3.6, 3.9 | 2.9, 2.7 |

The ramp falls well short of Gm·dV·T/2/C_S. Part of it is the tanh compression at dV = 30 mV (about 6%) and the comparator input gate (about 0.3 pF on the 2.5 pF of C_S). We have not yet separated the remaining loss, which may come from the ota_fc output near 0.37 V at the start of the ramp. At tt the trip point lies near 124 nA rather than at 120 nA, so VTH/dV = 8.0 had to be retuned with the channel. It is 6.5 now (see the bias notes), set from the calibrate bench at the three corners.

## Failures met

- Every decision read as a trip until vmid got its hold capacitor (kickback, above).
- A 1 MHz comparator sweep inside the 240 µs sensor bench ran for over 13 minutes. The offset sweep moved to its own 48 µs bench (`bench/dev/strongarm_offset.sp`).
- The operating point of the small-signal passes failed at slow_cold with the sensor off: the replica had no current and every one of its nodes was left to leakage. A PMOS now ties the replica's bias pin to vdd while sensor_en is low.
- Under mismatch (8 samples at tt) the calibrated fH spreads from 163.5 to 204.9 Hz, against 176 to 224 Hz. The replica shares the 2 um2 input pair of the first-cut stage 1, whose offset is a few mV against the 30 mV step. A larger dV would cut that share, but the tanh compression then moves with temperature (about 9% between 0 and 70 C at 60 mV), so the fix has to come from the input pair's area, which waits for the summing node's DC path.

## Clock duty cycle

Run outside CI: `signoff sim signoff/alacortexamp.toml calibrate --corner tt --samples 0 --at duty=0.48,0.52` (duty is the high fraction of the bench clock, and a trial integrates during the low phase).

| Duty (high) | Code | fH after calibration | fH at the next code |
|---|---|---|---|
| 0.48 | 7 | 194.3 Hz | 201.8 Hz |
| 0.50 | 8 | 201.8 Hz | 209.3 Hz |
| 0.52 | 9 | 209.3 Hz | 216.9 Hz |

A longer low phase integrates more charge, so the search settles one code lower. Both ends stay inside 176 to 224 Hz at tt, but a 2% duty error uses about 4% of the fH window, which is why the datasheet asks for 50 +/- 1%.

## Thirty mismatch samples

Run outside CI: `signoff sim signoff/alacortexamp.toml calibrate --corner slow_cold,tt --samples 30 -j 7` (3 min 39 s wall, 24 CPU-minutes), with the single-element stage 1 pseudo-resistor of the second cut, which the sensor does not use.

| Corner | Code range | fH after calibration | sigma | Outside 176 to 224 Hz | fH at code 8, sigma |
|---|---|---|---|---|---|
| tt | 4 to 14 | 163.5 to 248.4 Hz | 17.6 Hz | 9 of 60 over both corners | 3.98 Hz |
| slow_cold | 7 to 15 | 152.7 to 214.0 Hz | 15.3 Hz | | 3.66 Hz |

The spread of fH at a fixed code is 2% sigma, so most of the 8% sigma after calibration comes from the sensor: the replica's offset on the 30 mV step, with the 2 um2 pair of the first cut. The budget of the design review allows 0.15 mV sigma for the replica, which needs the large input pair.

Without a shunt on every node, 6 of the 30 slow_cold samples failed at an operating point (singular matrix on rppd nodes). The sign-off options now carry `rshunt=1e16` (0.1 fS), and all 60 runs complete.

## Retune for the second stage 1

The second stage 1 (C2 = 4 pF, a 600 µm² input pair, 12 tail units in ota_fc) raised the effective load, and VTH/dV = 6.5 then calibrated fH to 175.5 Hz at tt. VTH is now 108 units (VTH/dV = 6.75). Calibrate, schematic:

| Corner | Code | fH after calibration | fH at the next code |
|---|---|---|---|
| tt | 7 | 205.1 Hz | 212.7 Hz |
| fast_hot | 3 | 207.7 Hz | 214.9 Hz |
| slow_cold | 14 | 215.2 Hz | 221.6 Hz |

Under mismatch (8 samples at tt) the codes split into 7 and 14 or 15, and fH reaches 265 Hz, although fH at code 8 spreads by only 4%. The likely cause is slewing. In the replica each input device carries 72 nA and the cascode branches only 12 nA, so the 30 mV step (about 30 nA of pair current) can cut one branch off, and the trip point then follows the branch currents, which mismatch moves. The sensor bench has not been run on this yet. With 9 sink units (36 nA in the branches) every run calibrated to code 0 at VTH = 108 units, so the branch current and VTH/dV have to be set again together.
