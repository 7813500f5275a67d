# Calibration sensor

The sensor is an ota_fc replica (ibias = irep) driving C_S, ten 250 fF cmim units on the integrator node. Its inputs take a quarter of the ladder step from eight equal rppd across vstepp and vstepn (see "Trip point against the supply" and "Quarter step" below). A reset switch holds the integrator at vreset while int_rst is high. A StrongARM comparator (ip/strongarm.spice) compares the integrator with a held copy of vmid (vmid_hold) at the rising cmp_clk edge. Each comparator output drives one inverter, and a NOR SR latch behind the inverters holds cmp_out until the next decision.

## Sizing

- Comparator input pair: lv NMOS w 16 µm, l 8 µm (128 µm² a side), latch devices w 4 µm, l 1 µm. Offset from `bench/dev/strongarm_static.sp` under mismatch: sigma 0.80 mV at tt (16 samples), 0.71 mV at slow_cold and 0.76 mV at fast_hot (8 samples). The first pair (w 8 µm, l 4 µm, latch w 2 µm, l 0.5 µm) gave 1.42, 1.35 and 1.50 mV, and a 5 µm × 4 µm pair before it 1.57 mV. Decision time is 7.6 ns at slow_cold and 7.7 ns at fast_hot (`bench/dev/strongarm_offset.sp`), and the hysteresis with the sensor's latch stays within the bench's 0.25 mV step (`bench/dev/comparator_hysteresis.sp`, latch=1).
- vmid_hold gets ten cmim units, equal to C_S, and a 10 fF cmim that matches the integrator's extra load. It is fed from the ladder tap through four rppd of 133 kΩ (w 0.5 µm, l 256 µm). Without the hold capacitors the kickback pulled vmid down by tens of mV and the comparator read every trial as a trip. Without the resistors the 265 kΩ tap recharged vmid during the decision (see "Kickback at the decision").
- Reset switch: two lv NMOS w 0.5 µm, l 1 µm in series. The integrator sits 0.8 to 1.1 mV above vreset while int_rst is high (OTA current through the switch), and the step at the falling int_rst is −0.9 to +0.7 mV.
- The comparator tail has a second series device on sensor_en. The comparator draws leakage only while cmp_clk is low: 7.7 nA at slow_cold and 26 nA at fast_hot with the 128 µm² pair (`bench/dev/strongarm_offset.sp`, idle_pa), against 1.5 nA at tt and 19 nA at fast_hot for the first pair.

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


## Kickback at the decision

At the rising cmp_clk edge the comparator's tail and x nodes fall and pull both inputs down through the gates of the input pair. The falling edge returns the charge. The dips are nearly common mode because both inputs carry ten cmim units, and the decision is taken within the first few ns. What is left is the difference between the two inputs during those ns.

`bench/dev/sensor_kickback.sp` runs the bias block (code 8) and the sensor with the channel's logic inverters on int_rst and cmp_clk. A first transient without a decision finds when the integrator crosses vmid_hold and the ramp's slope there. Ten transients then move the cmp_clk edge by bisection, from 8 mV below vmid to 8 mV above, and the deck prints the input difference 20 ns before the edge at which the decision flips (`flip_mv`, to 0.06 mV). `bench/dev/strongarm_static.sp` finds the threshold of the comparator alone, with ideal inputs at VDD/2 and the sensor's inverters as its load, and it is 0.00 mV (within 1 uV) at the three corners for both pairs. The code step at the integrator is the change of the ramp between the last two trial codes in `bench/dev/calibrate_trace.sp`.

| Figure (nominal, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| VTH at the crossing (mV) | 81.8 | 73.6 | 90.1 |
| one code at the integrator (mV) | 4.2 | 2.2 | 3.7 |
| a tenth of a code (mV) | 0.42 | 0.22 | 0.37 |
| first pair, vmid on the tap: dips of vmid and integ (mV) | 39 / 43 | 25 / 28 | 57 / 64 |
| first pair, vmid on the tap: threshold (mV) | +0.11 | +0.07 | +0.20 |
| 128 µm² pair, vmid on the tap: dips (mV) | 119 / 133 | 82 / 92 | 164 / 185 |
| 128 µm² pair, vmid on the tap: threshold (mV) | +0.80 | +0.64 | +1.02 |
| 128 µm² pair, vmid_hold behind 530 kΩ with 10 fF: dips (mV) | 129 / 133 | 89 / 91 | 179 / 185 |
| 128 µm² pair, vmid_hold behind 530 kΩ with 10 fF: threshold (mV) | −0.01 | +0.01 | +0.02 |
| the same, on the ota_fc of this commit (VTH = 43 units): threshold (mV) | −0.012 | +0.015 | +0.021 |

With the first pair the kickback error was a quarter to a half of a tenth of a code. The 128 µm² pair (see the next section) takes four times the gate charge, and the error grew past the bar at every corner. The ladder tap (265 kΩ, 0.67 us with the hold capacitors) recharges vmid during the decision while the integrator has only its capacitor, so the comparator saw vmid high. We tried the remedies in the deck first, with a resistor (rhold) and a capacitor (cextra) between the tap and the sensor's vmid pin, at tt unless noted:

| rhold, cextra | Threshold (mV) |
|---|---|
| 1 MΩ, 0 | −0.33 |
| 2 MΩ, 0 | −0.33 |
| 2 MΩ, 15 fF | −0.08 |
| 1 MΩ, 20 fF | −0.01 (slow_cold −0.05, fast_hot −0.04) |
| 300 kΩ, 20 fF | −0.08 |

A megohm removes the recharge, and what is left is the integrator's extra capacitance (OTA output, reset switch, wiring), about 20 fF. The sensor now holds vmid_hold behind 530 kΩ of rppd, whose own capacitance supplies half of the match, and a 10 fF cmim supplies the rest (20 fF gave +0.17 and +0.08 mV, none gave −0.14 and −0.11 mV at tt and slow_cold). After a falling edge the hold settles with 2 us against the 61 us before the next decision. Under mismatch (8 samples at tt) the threshold follows the comparator's offset (mean +0.22 mV, sigma 0.53 mV), and the dips move by under 1 mV. The match depends on the integrator's load, so the deck must be rerun whenever ota_fc's output stage changes: `flip_mv` must stay within ±0.1 mV at the three corners.

Runs: `signoff sim bench/dev/dev.toml sensor_kickback --corner tt --schematic` (also slow_cold, fast_hot, and `--at rhold=1e6 --at cextra=20e-15` for the table above), `signoff sim bench/dev/dev.toml strongarm_static --corner tt --schematic`, `signoff sim bench/dev/dev.toml calibrate_trace --corner tt --schematic`.

## Spread after calibration

The search keeps the highest code whose trial does not trip, so fH after calibration spreads by the sensor's errors, by stage 1's own spread at a fixed code and by the code step. We split the sensor's errors on `bench/dev/sensor_kickback.sp` under mismatch (8 samples at tt), where each part has its own figure: the comparator's threshold (`flip_mv`), the ladder's trip ratio (`vth_over_quarter`, VTH over the replica's quarter step) and the integration time to VTH at code 8 (`window_us`), which carries the replica's offset on the 7.1 mV quarter step and the DAC. Stage 1's own part is the spread of fh_precal_hz (code 8) in the calibrate runs. A ramp error becomes an fH error scaled by the ratio of the fH step to the ramp step of one code, about 0.9 at tt (4.0% of fH and 4.3 to 5.0% of ramp a code, `sensor_kickback --at code=4,6,7,9`).

| Part, tt, sigma | First comparator | 128 µm² comparator and held vmid |
|---|---|---|
| comparator threshold, mV (% of VTH) | 1.21 (1.5%) | 0.53 (0.65%) |
| ladder trip ratio | 0.31% | 0.31% |
| integration time at code 8 (replica and DAC) | 2.3% | 2.2% |
| stage 1 at code 8, fH | 5.1% | 1.3% |
| code step, fH (uniform, step/√12) | 1.2% | 1.2% |

The two columns ran on different states of ota_fc, which was being redesigned at the time, so only the sensor's rows compare. After the change the replica's offset is the largest part (about 2.0% of fH), then stage 1 at a fixed code and the code step, while the comparator's share fell from about 1.3% to 0.6% of fH. Their sum in quadrature (2.7%) agrees with the 3.1% seen on the seven tt samples below. The ladder's share is 0.3% of fH, so wider ladder resistors would change the total by under 0.05% and were not tried. The replica's share can only shrink with a larger step at the replica (the quarter step is set by ota_fc's fold current, see "Quarter step") or a larger replica pair.

Calibrate, schematic, 8 samples, comparator of 128 µm² with vmid_hold, ladder VTH = 44 units:

| Corner | Nominal code, fH | Codes of the samples | fH of the samples | Samples without an op |
|---|---|---|---|---|
| tt | 7, 207.1 Hz | 6 to 8 | 198.2 to 213.8 Hz, mean 204.7, sigma 6.4 Hz | 1 |
| fast_hot | 3, 208.2 Hz | 2 to 4 | 199.5 to 216.0 Hz, mean 210.3, sigma 5.6 Hz | 0 |
| slow_cold | 12, 207.9 Hz | 10 to 14 | 200.7 to 208.1 Hz (4 samples) | 4 |

tt and fast_hot ran on one draft of the cascoded ota_fc and slow_cold on the draft before it. The samples without an operating point fail in the small-signal passes after the search (gmin and source stepping, on stage 1's nodes), so their codes are known and fH is not. The supply ends at tt gave 206.8 and 207.5 Hz. Before the change, with earlier states of ota_fc, the codes of the eight samples spread by 1.7 codes (sigma) at tt and slow_cold. After it they spread by 0.7 codes at tt and fast_hot and 1.2 codes at slow_cold.

Runs: `signoff sim bench/dev/dev.toml sensor_kickback --corner tt --schematic --samples 8 -j 2`, `signoff sim bench/dev/dev.toml strongarm_static --corner tt,slow_cold,fast_hot --schematic --samples 8 -j 2`, `signoff sim signoff/alacortexamp.toml calibrate --corner tt --schematic --samples 8 -j 2` (also slow_cold, fast_hot).

## Centring

The search keeps the highest code whose trial does not trip, so fH after calibration lies up to one code step below the trip point, half a step (about 2%) on average. The trim is VTH in ladder units, moved across vreset between the RL_ta and RL_tb strings of the ladder (ip/bias.spice), which keeps 640 units in all. One unit is 1/43 of VTH (2.3%). It moves fH after calibration by 2.3% times the ratio of the fH step to the ramp step of one code, about 2% at tt with the present ota_fc draft (4.0% of fH and 4.3 to 5.0% of ramp a code). The samples agree: with VTH moved from 44 to 43 units, 4 of the 8 tt samples and 2 of the 8 fast_hot samples settled one code lower (same draws), which is 2.0% and 1.0% of fH.

| Calibrate, 8 samples | VTH = 44 units | VTH = 43 units |
|---|---|---|
| tt, nominal | code 7, 207.1 Hz | code 6, 198.6 Hz |
| tt, samples | 198.2 to 213.8 Hz, mean 204.7 (7 samples) | 191.1 to 206.7 Hz, mean 201.2 (7 samples) |
| tt at 1.08 and 1.32 V | 206.8, 207.5 Hz | 198.4, 198.9 Hz |
| fast_hot, nominal | code 3, 208.2 Hz | code 3, 208.2 Hz |
| fast_hot, samples | 199.5 to 216.0 Hz, mean 210.3 | 196.4 to 216.0 Hz, mean 207.1 |

The runs at 43 units started from the supply ramp that the calibrate bench took up meanwhile, and both columns ran on the same draft of ota_fc, one with 2/160 µm sink units.

On a third design of ota_fc (stage 1 notes, "Third design (not kept)") the same comparator and hold put the samples inside 176 to 224 Hz at tt and fast_hot with VTH = 42 units (194.8 to 202.4 Hz and 192.5 to 213.2 Hz). That design was not kept, and on the ota_fc of that time the trim was set again, with stage 1 extracted (`signoff sim signoff/alacortexamp.toml calibrate --corner C --samples 8`, from the supply ramp):

| VTH | slow_cold: nominal, samples | tt: nominal, samples | fast_hot: nominal, samples |
|---|---|---|---|
| 42 units | code 10, 186.4 Hz; 173.7 to 207.5 Hz | code 6, 193.2 Hz; 171.7 to 201.3 Hz | code 2, 191.3 Hz; 176.2 to 211.6 Hz |
| 43 units (kept) | code 12, 199.3 Hz; 173.7 to 207.5 Hz | code 7, 201.3 Hz; 187.2 to 209.1 Hz | code 3, 202.3 Hz; 176.2 to 211.6 Hz |
| 44 units | not found (the ramp's transient stopped) ; 179.9 to 210.4 Hz | code 7, 201.3 Hz; 187.2 to 209.1 Hz | code 3, 202.3 Hz; 193.2 to 227.9 Hz |

VTH = 43 units centres the nominal runs on 199 to 202 Hz. Sample 2 sits 2 to 3 codes below the other samples at every corner (code 9 against 12 at slow_cold, 173.7 Hz, with 179.9 Hz at code 10): its replica reads more Gm than its stage 1 has, so no trim clears both ends, and at 44 units fast_hot sample 4 reaches 227.9 Hz. fh_cal_hz_mismatch stays open at slow_cold (`signoff/pending`). The replica's offset, about 2% of fH, is the part left to cut, with a larger step at the replica or a larger replica pair.

One unit is half a code step, which is coarse for a centre within ±1%. A half unit is two unit resistors (w 0.5 µm, l 3 µm) in parallel in place of one, and moving it across vreset moves VTH by 1.2% (about 1% of fH). Four in parallel give a quarter unit. The parallel units keep the unit's geometry, so the trim keeps its ratio at every corner.

To set the trim on the final ota_fc:

1. Run `signoff sim signoff/alacortexamp.toml calibrate --corner tt,slow_cold,fast_hot --schematic --samples 8 -j 2` and take the mean of fh_hz over the samples of each corner.
2. Take the fH step of one code from fh_next_hz over fh_hz, and the ramp step of one code from `signoff sim bench/dev/dev.toml sensor_kickback --corner tt --schematic --at code=6,7,8`, as the change of 1/window_us.
3. Move VTH by n = (200/mean − 1)/s units, with s = 0.023 × fH step / ramp step, using the mean of the corners' means, in steps of half a unit.
4. Rerun step 1 and the kickback check of "Kickback at the decision".

In the `signoff run` of 247d9a4 sample 3 latched code 14 at tt and fast_hot and 15 at slow_cold, seven to eleven codes above the nominal, while its stage 1 at code 8 was within 2% of the nominal's: 255.7 and 303.3 Hz after calibration at tt and fast_hot. The section "Fold margin" below gives the cause and the fix.

## Fold margin

A copy of the tt sample 3 run deck of that commit (calibrate, stage 1 extracted, not kept) saved the replica's nodes. The integrator's ramp over each trial, from the reset level to the value at the cmp_clk edge (15.3 µs), and the replica's right fold node (foldr, the drain of the input device on inn) at the end of the trial:

| Trial | Nominal tt: code, ramp, foldr | Sample 3, tt: code, ramp, foldr |
|---|---|---|
| 1 | 8, 80.3 mV, 0.250 V | 8, 67.1 mV, 0.446 V |
| 2 | 4, 69.3 mV, 0.235 V | 12, 54.3 mV, 0.732 V |
| 3 | 6, 72.6 mV, 0.257 V | 14, 69.3 mV, 0.618 V |
| 4 | 7, 76.4 mV, 0.254 V | 15, 79.2 mV, 0.528 V |

The fold node of the nominal sits at one sink Vgs (0.25 V), and the sample's right fold node rose to 0.45 to 0.79 V: that side's folding sink carried less than its input device, so its cascode branch was cut off and the replica's output current stopped following Gm times the quarter step. In ota_fc each folding sink (7 units) stands only one unit (12 nA at code 8) above its input device's half of the tail (6 units), and the quarter step moves about 9% of that half across the pair, which leaves about 6% of the sink's current for mismatch. vbn came from one 2/4 µm PMOS bias unit into one 1/80 µm sink diode, whose mismatch sets both sinks together. On this draw the margin was gone: the ramp was 16% short at code 8, and at code 12, where the pair takes 17% more current while vbn was still rising from code 8's level (216.7 mV at the start of the trial, 222.9 mV at its end, 229.7 mV three trials later), it was shorter still.

The fix is in ota_fc, so stage 1 and the replica share it: the sink diode is 7 units of 1/80 µm, 1:1 with each sink, fed by 7 bias units (XPB1), which cuts the mismatch of vbn by √7 and drives vbn with 84 nA instead of 12 nA. The bias units (XPD, XPT, XPB1, XPB2) went from 2/4 to 4/8 µm at the same W/L for their 1/f noise (stage 1 notes, "Noise budget", attempt 20). Stage 1 draws 72 nA more at code 8 (about 86 nW at 1.2 V), and the replica only while the sensor runs.

Calibrate with stage 1 extracted, 8 samples at each corner (`signoff sim signoff/alacortexamp.toml calibrate --corner tt,fast_hot,slow_cold --samples 8 -j 2` on the working tree of this change, with stage 2's thick-oxide pair of that time):

| Corner | Nominal: code, fH | Samples: codes, fH |
|---|---|---|
| tt | 6, 193.1 Hz | 5 to 8, 183.1 to 209.4 Hz |
| fast_hot | 3, 202.9 Hz | 1 to 4, 182.6 to 210.0 Hz |
| slow_cold | 11, 192.8 Hz | 9 to 14, 178.0 to 208.0 Hz |

Every sample is inside 176 to 224 Hz. Sample 3 now calibrates to code 5 and 185.0 Hz at tt.

The folding sinks, the sink diode and the sink replicas then went to 2/160 µm units (stage 1 notes, attempt 22), which puts about four times the gate area on vbn. With the 7-unit diode vbn settles about as fast as with 1/80 µm units on one diode, and the `signoff run` of 980d0c4 (stage 2 of thin oxide, stage 1 extracted) gives:

| Corner | Nominal: code, fH | 8 samples, fH |
|---|---|---|
| tt | 7, 199.3 Hz | 190.1 to 207.0 Hz |
| fast_hot | 3, 201.5 Hz | 193.0 to 209.0 Hz |
| slow_cold | 11, 190.8 Hz | 189.3 to 204.0 Hz |

The supply ends at tt give 198.8 and 200.0 Hz. The ladder stays at VTH = 43 units: the lowest sample sits 7.6% above 176 Hz and the highest 6.7% below 224 Hz. The kickback check of "Kickback at the decision" was not rerun, since ota_fc's output stage and the integrator's load did not change.

## Replica settling between trials

The channel's trials did not follow the settled replica on a draft of ota_fc with 2/160 µm sink units. In `bench/dev/calibrate_trace.sp` at tt, the ramp over VTH was 1.047, 0.931, 0.966 and 0.984 for the trial codes 8, 4, 6 and 7, which is 1.8% a code from 4 to 7 and 6.4% from 7 to 8. The sensor alone at a fixed code (`sensor_kickback --at code=4,6,7,9`) gives 4.3 to 5.0% a code, and a settled replica at code 4 would read 0.87 after the code 8 trial. The replica's bias nodes kept part of the previous code for longer than the 30 us SET phase, because those sinks put about 60 pF on vbn behind one 12 nA diode. ota_fc is back to 1/80 µm units (stage 1 notes, OTA section).
