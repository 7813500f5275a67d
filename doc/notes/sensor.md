# Calibration sensor

The sensor is an ota_fc replica (ibias = irep) driving C_S, ten 250 fF cmim units on the integrator node. Its inputs take a quarter of the ladder step from eight equal rppd across vstepp and vstepn (see "Trip point against the supply" and "Quarter step" below). A reset switch holds the integrator at vreset while int_rst is high. A StrongARM comparator (ip/strongarm.spice) compares the integrator with vmid at the rising cmp_clk edge. Each comparator output drives one inverter, and a NOR SR latch behind the inverters holds cmp_out until the next decision.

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

## Retune for the second stage 1, full step

The second stage 1 (C2 = 4 pF, a 600 µm² input pair, 12 tail units in ota_fc) raised the effective load, and VTH/dV = 6.5 then calibrated fH to 175.5 Hz at tt. VTH is now 108 units (VTH/dV = 6.75). Calibrate, schematic:

| Corner | Code | fH after calibration | fH at the next code |
|---|---|---|---|
| tt | 7 | 205.1 Hz | 212.7 Hz |
| fast_hot | 3 | 207.7 Hz | 214.9 Hz |
| slow_cold | 14 | 215.2 Hz | 221.6 Hz |

Under mismatch (8 samples at tt) the codes split into 7 and 14 or 15, and fH reaches 265 Hz, although fH at code 8 spreads by only 4%. The likely cause is slewing. In the replica each input device carries 72 nA and the cascode branches only 12 nA, so the 30 mV step (about 30 nA of pair current) can cut one branch off, and the trip point then follows the branch currents, which mismatch moves. The sensor bench has not been run on this yet. With 9 sink units (36 nA in the branches) every run calibrated to code 0 at VTH = 108 units, so the branch current and VTH/dV have to be set again together.

## Trip point against the supply

The crossings settled three codes apart at the two supply ends of one process (ss, 0 C: code 12 at 1.08 V and 15 at 1.32 V; ff, 70 C: code 4 at 1.32 V and 1 at 1.08 V). The channel's own fH at code 8 moves by under 1% between the supply ends (`calibrate`, fh_precal_hz 166.3 and 167.2 Hz at ss, 0 C), so the sensor was at fault. The DAC is not: after a step from code 8 to 4 or 12 at slow_cold, irep is within 0.8 to 1.2% of its final value during the integration window at both supply ends alike (`bench/dev/dac_settle.sp`). We found two causes.

### Replica output current

In ota_fc every fold node carries 5 sink units against 4 units from the input pair, so the branch into the output cascode stands at one unit (12 nA at code 8) and the output current cannot pass about two units. `bench/dev/replica_transfer.sp` holds the output at 0.42·VDD, sweeps the differential input at 120 nA and compares the output current with Gm times the input:

| Corner, supply | Gm | Largest output current | Ratio at the full step (VDD/40) | at 3/4 | at 2/3 | at 1/2 | at 1/3 |
|---|---|---|---|---|---|---|---|
| tt, 1.08 V | 1.352 uS | 31.3 nA | 0.812 | 0.939 | 0.963 | 0.987 | 1.001 |
| tt, 1.32 V | 1.359 uS | 32.2 nA | 0.706 | 0.852 | 0.904 | 0.974 | 0.997 |
| slow_cold, 1.08 V | 1.483 uS | 32.1 nA | 0.773 | 0.909 | 0.950 | 0.982 | 0.998 |
| slow_cold, 1.32 V | 1.494 uS | 32.8 nA | 0.657 | 0.815 | 0.865 | 0.966 | 0.993 |
| fast_hot, 1.08 V | 1.175 uS | 29.9 nA | 0.866 | 0.963 | 0.976 | 0.994 | 1.007 |
| fast_hot, 1.32 V | 1.181 uS | 30.9 nA | 0.774 | 0.907 | 0.947 | 0.984 | 1.003 |

Gm times the full step (27 to 33 mV) is 32 to 49 nA, so the replica runs at its current limit for most of every trial. The ramp then follows the unit current rather than Gm·ΔV, while VTH follows VDD, and the trip point moved 11 to 15% between the supply ends. The output voltage inside the ramp does not change the ratio (0.982 to 0.980 at half the step from 0.38·VDD to 0.5·VDD at slow_cold).

The sensor now feeds the replica from the middle taps of four 133 kOhm rppd (w 0.5 um, l 256 um) in series across vstepp and vstepn, which gives half the step at the same common mode. At half the step the ratio moves by at most 1.7% between the supply ends (slow_cold). Two thirds of the step already moves it by 9%. The string loads the 26.6 kOhm ladder step by about 5%, a resistor ratio that the ladder's VTH/ΔV absorbs. Each tap has about 100 kOhm behind it, so even the tens of pA of gate current of a large replica pair drop only a few uV there.

Half the step doubles the share of the replica's offset in fH. With the 2 um2 pair of the first cut, fH after calibration on 8 samples at tt spreads over 162.7 to 242.2 Hz (27.3 Hz sigma), against 177.1 to 247.1 Hz (22.8 Hz sigma) at the full step (`calibrate --corner tt --samples 8`, ladder as below). The large input pair of the second stage 1 design is needed for the mismatch row either way. A standing fold current of two units or more in ota_fc would let the replica take the full step again.

### Comparator hysteresis

The NAND latch sat straight on outp and outn. Its input capacitance depends on the state that it holds, so the comparator saw unequal loads and favoured the previous decision. `bench/dev/comparator_hysteresis.sp` ramps the input up and then down through the threshold with decisions at 1 MHz (0.25 mV resolution):

| Latch | tt | slow_cold, 1.08 V | slow_cold, 1.32 V | fast_hot |
|---|---|---|---|---|
| NAND on outp and outn | ±2.1 mV | ±1.6 mV | ±2.1 mV | ±2.9 mV |
| inverter on each output, NOR latch | ±0.1 mV | ±0.1 mV | ±0.1 mV | ±0.1 mV |

Both inverters sit low during precharge, so the comparator sees the same load whatever the latch holds. In the channel (`bench/dev/calibrate_trace.sp`, which traces each trial of the calibrate transient) the old latch tripped at ss, 0 C, 1.08 V with the integrator 0.98 mV below vmid after a trip, and did not trip at 1.32 V with it 1.90 mV above vmid after a trial that had not tripped. With the new latch both supplies take the same four decisions and settle on code 13.

### Attempts

`calibrate --samples 0` on the schematic. Every attempt with the half step ran with a test ladder of VTH = 64 units (VTH/ΔV = 4.0) in place of 104 (see below).

| # | Change | tt, 1.08 / 1.2 / 1.32 V | ss, 0 C, 1.08 / 1.32 V | ff, 70 C, 1.08 / 1.32 V |
|---|---|---|---|---|
| 0 | first cut | code 7 / 8 / 10 | 12 / 15 | 1 / 4 |
| 1 | half step, NAND latch | 7 / 7 / 7 | 12 / 14 | 4 / 3 |
| 2 | full step, new latch (ladder of 104 units) | 6 / not run / 10 | 13 / 15 | 2 / 4 |
| 3 | half step and new latch | 8 / 8 / 8 | 13 / 13 (at 1.2 V too) | 4 / 4 (at 1.2 V too) |

With attempt 3 fH after calibration is 200.0, 200.5 and 201.0 Hz at tt, 197.5 to 198.8 Hz at ss, 0 C and 202.9 to 204.7 Hz at ff, 70 C over the three supplies. The other two crossings give code 3 and 198.7 Hz (ss, 1.08 V, passives bcs) and code 14 and 200.5 Hz (ff, 1.32 V, passives wcs), and the codes span 3 to 14 over all seven cases. function at tt gives code 8, 46.29 dB and 3.72 uW.

The project's row `fh_cal_hz_supply` runs calibrate at tt with VDD at 1.08 and 1.32 V. The two ends at the slow and fast corners are the slow_cold_high and fast_hot_low crossings.

### Ladder

The half step needs VTH/ΔV near 4.0 instead of 6.5 with the present stage 1, which is a change of structure in the CALIBRATION LADDER section of ip/bias.spice. The test ladder had the RL_th string cut from 11 rungs to 6 (VTH = 8 + 48 + 8 = 64 units) and the 5 rungs moved to the bottom string (RL_bot1 to RL_bot31), so the ladder keeps 640 units. The RL_ta and RL_tb strings still trim by one unit, now about 1.6% each. Without that change the search runs to code 15 (251.4 and 253.4 Hz at tt, 1.08 and 1.32 V).

## Quarter step

With the second stage 1 (12 tail units, 7 sink units of ota_fc) the half step slewed again. Each cascode branch of ota_fc stands at 12 nA, so the output current cannot pass about 24 nA, while Gm times half the step is about 31 nA. At VTH = 68 units the search ended on code 1 at 1.2 and 1.08 V and on code 3 at 1.32 V (156.1, 155.9 and 173.0 Hz, schematic). The divider is now eight rppd of 66 kOhm (w 0.5 um, l 128 um), and the replica takes the two middle ones, a quarter of the step (about 7.5 mV, 16 nA of output current). VTH is 44 units (VTH/dV = 2.75), three rungs moved from RL_th to the bottom string.

Calibrate, stage 1 extracted, this commit:

| Case | Code | fH after calibration |
|---|---|---|
| tt at 1.08 / 1.2 / 1.32 V | 6 / 6 / 6 | 192.7 / 193.2 / 193.7 Hz |
| slow_cold at 1.08 / 1.32 V | 12 / 12 | 199.3 / 200.3 Hz |
| fast_hot at 1.08 / 1.32 V | 3 / 3 | 199.0 / 202.3 Hz |
| ss, 1.08 V, 0 C, passives bcs | 1 | 186.7 Hz |
| ff, 1.32 V, 70 C, passives wcs | 12 | 191.6 Hz |
| 5 of 8 mismatch samples at tt | 4 to 8 | 179.9 to 207.1 Hz |

A quarter step doubles the replica offset's share again. With the 600 um2 pair of the second stage 1 that share is about 1.7% sigma (0.13 mV on 7.5 mV), and the five samples above spread over 27 Hz. The remaining three samples find no small-signal operating point (stage 1 notes).

