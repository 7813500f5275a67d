# Bias block

The block benches of this note are in `bench/dev/` (run them with `signoff sim bench/dev/dev.toml BENCH --corner CORNER --schematic`). Their tables below come from the first cut of the block, before the changes listed at the end.

The bias block is a beta multiplier with a PMOS pair in weak inversion and an rppd resistor, a cascoded NMOS mirror that doubles as the reference of the 4-bit current DAC, the fixed outputs, the VREF2 divider and the calibration ladder. Every current output sinks through an NMOS cascode.

## Core

- The PMOS pair (MP1, and MP2 as 8 units) sits in weak inversion, and each device has its n-well at its own source, so the core current is I0 = n·UT·ln(8)/R with n the weak-inversion slope factor of the lv PMOS.
- n = 1.255 is taken from the deep weak-inversion gm/ID of a diode-connected lv PMOS (W/L 0.5 at 5 nA: 30.8, 33.9 and 26.9 /V at tt, slow_cold and fast_hot, so n = 1/(UT·gm/ID) = 1.256, 1.253 and 1.258). The startup bench uses this constant.
- R is 17 segments of rppd (w 0.5 µm, l 96 µm, 48.9 kΩ each at tt), 831 kΩ at tt, for I0 = 81 nA.
- The NMOS side is 16 DAC units on each side with cascodes (vcas from a cascode diode on the MP2 side), so every DAC unit, core unit and output sees the same drain voltage.
- The kick device MK pulls vcas up while its gate node `kick` is low. Once the core runs, MS charges the 150 fF cmim on `kick` to vdd and both carry no current.

| Figure (`bench/dev/bias_dc.sp`, first cut of the block, code 8) | tt | slow_cold | fast_hot |
|---|---|---|---|
| I0 from ibias1 at code 0 (nA) | 81.3 | 66.6 | 101.5 |
| n·UT·ln8/R (nA) | 81.2 | 67.5 | 102.3 |
| vcas, gate_n (V) | 0.361, 0.199 | 0.477, 0.242 | 0.221, 0.146 |

## DAC

- ibias1 and irep are each 16 fixed units plus 1, 2, 4 and 8 switched units, 5 nA a unit at tt. Units are lv NMOS w 0.5 µm, l 60 µm (30 µm², gm/ID 21), which gives 0.43% sigma between the two outputs from the model's 3.9 mV·µm.
- A bit switches the gates of its units between gate_n and vss (bias_bit). Both outputs share the four gate lines and the reference, so they match by construction.
- irep is cut by a PMOS (MSW2) whose gate is sensor_en inverted. ibias1 has the same PMOS with its gate at vss.

| Output (nA) | tt | slow_cold | fast_hot |
|---|---|---|---|
| I_u (slope, codes 0 to 15) | 5.01 | 4.12 | 6.31 |
| ibias1 at codes 0, 8, 15 | 81.3, 121.3, 156.4 | 66.6, 99.6, 128.4 | 101.5, 149.6, 196.1 |
| irep at codes 0, 8, 15 | equal to ibias1 within 0.001% | same | same |
| irep with sensor_en low (pA) | 4 | 4 | 90 |
| ibias2 | 20.5 | 16.7 | 25.7 |
| ibuf | 102.3 | 83.6 | 128.3 |

The outputs follow the core, so they scale as UT/R over the corners, which is what the calibration expects. The fixed outputs come from their own cascoded reference (MP4 and 16 small units), to keep their gates off gate_n.

## Dividers

- VREF2 is 8 over 12 equal segments on vref (0.98 MΩ): 0.6000 of vref at every corner.
- The ladder is 640 units of rppd (w 0.5 µm, l 3 µm, 1.66 kΩ), 1.06 MΩ, cut at the top by a PMOS on sensor_en. dV is 16 units and VTH 43 units, so VTH/dV = 2.69, with the replica on a quarter of dV (retuned in the whole channel three times, see below and the sensor notes). Moving one unit across vreset between the RL_ta and RL_tb strings moves VTH by about 2.3% and fH after calibration by about 2%. Away from the trim strings, each group of 8 units is one rppd of l 25.93 µm (`bias_rung`), equal to 8 units in series within 0.45% at the three corners, so the netlist holds 94 resistors in place of 640.

| Ladder (`bench/dev/bias_dc.sp`, first cut of the block with VTH/dV = 8.0, sensor_en high) | tt | slow_cold | fast_hot |
|---|---|---|---|
| vstepp, vmid, vstepn, vreset (V) | 0.6158, 0.6008, 0.5858, 0.3611 | 0.5541, 0.5407, 0.5272, 0.3249 | 0.6776, 0.6611, 0.6447, 0.3976 |
| dV (mV), VTH/dV | 29.96, 8.000 | 26.97, 8.000 | 32.94, 8.000 |
| ladder current (µA) | 1.12 | 0.93 | 1.33 |

## Start-up and power

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| settle_us, 10 µs ramp (startup bench) | 51.2 | 55.1 | 47.5 |
| settle_us, 1 ms ramp | 0 | 0 | 0 |
| ibias1 final against expected (nA) | 121.1 / 121.8 | 99.6 / 101.2 | 149.0 / 153.5 |
| bias supply current, sensor_en low (nA) | 246 | 200 | 347 |
| bias power, sensor_en low (µW) | 0.29 | 0.22 | 0.46 |

Settling is set by gate_n, which carries 80 unit gates and is driven by the 16-unit diode. Once running, `kick` sits at vdd (1.2 V at tt), so MK and MS have no drain-source voltage and carry leakage only (MK 31 pA at fast_hot, from a one-point .op).

With tests/faults/startup_dead.patch (MK drain on gate_p) applied to a copy of ip/, the startup bench at tt ends at 0.9 nA and prints settle_us = 310 (10 µs ramp) and 1300 (1 ms ramp).

## Failures met

- First core was an NMOS pair with the body at vss (n = 1 in theory). The diode device sat in moderate inversion, so I0 came out 1.45 to 2.0 times UT·ln8/R over the corners. It was replaced by the PMOS pair in separate wells.
- Unit mirrors without cascodes gained 9% from a 0.185 V to 0.96 V drain at fast_hot even at l = 100 µm. Cascodes now hold every unit drain at the diode voltage.
- Drain switches in series with each unit failed at fast_hot in both states. A short lv NMOS leaked a whole unit current when off (code 0 read as code 15 minus 8 units), and a long one at full gate drive tunnelled 7.6 nA per device into the unit (one 0.5 µm × 10 µm switch). Gate switching with 0.15 µm × 0.5 µm pass devices replaced them. The remaining tunnelling of the pass gates still raises gate_n by 1.5 mV at code 15, so the step at fast_hot is 6.0 nA for codes 0 to 8 and 6.7 nA for 8 to 15 (monotonic).
- The single 4 µm × 0.5 µm ladder switch leaked 36 nA through the ladder at fast_hot with sensor_en low. Two 8 µm × 2 µm devices in series replace it.
- The first fixed reference had its cascode diode wired open, which left ibias2 at 0.4 nA at slow_cold.

## Changes made in the whole channel

- Simulation speed. The first netlist had 640 ladder resistors and about 100 DAC unit instances, and one operating point of the channel took 84 s at tt. The ladder rungs are single devices now (above), and the parallel DAC and mirror units are merged into multi-finger devices of the same total width and finger width, which keeps the mismatch statistics of the sum. The operating point takes 5 s.
- Ladder switch at the top. Cut at the bottom, the ladder floated at vdd with every element at zero current, and the operating point of the small-signal passes failed at slow_cold (singular matrix on the ladder nodes, then a failed transient operating point). With a PMOS switch at the top, a cut ladder rests at vss.
- Calibration constant. With VTH/dV = 8.0 the search settled on code 8 at tt with fH = 248 Hz, code 12 at slow_cold and code 4 at fast_hot with fH = 258 Hz (calibrate, schematic). The trip point therefore sat 24% high in Gm at every corner. VTH was then set to 104 units (VTH/dV = 6.5), which gave 201.8 Hz at tt, 192.3 Hz at slow_cold and 211.7 Hz at fast_hot. With the second stage 1 the replica takes a quarter of dV and VTH was 44 units (sensor notes, "Quarter step"). With the larger comparator it is 43 units (sensor notes, "Centring").
- Code centring. At 5 nA a unit the 200 Hz code sat near 3 at tt, with no room at fast_hot. A first attempt raised R to 21 segments (65 nA core current); it centred the code but start-up at slow_cold with the 10 us ramp then took over 300 us, because the DAC gate node charged more slowly. R is back at 17 segments, and the stage 1 OTA takes 0.8 of ibias instead (its diode has 10 units against 8 in the tail).

## Supply dip

The startup bench takes `dip_us`. With it set, the supply rises on the ramp, holds for 300 us with the bias running, falls to 0 V in 1 us, stays there for dip_us and comes back on the same ramp. settle_us is then timed from the second 90% point, and the same 10% rule against the beta multiplier's own current applies. With dip_us = 0 (the default) the deck is the cold start of the locked row startup_us. The project's row `startup_dip_us` runs dip_us = 20 at both ramps and every corner.

The concern was that CK keeps its charge through the dip, so that MK stays off when the supply returns. It does not. When vdd falls, the drain junction of MS (p+ on `kick`, in an n-well on vdd) is forward biased and empties CK to within a diode drop of the falling rail, and the rest leaks away during the dip. `kick` is back near 0.1 V before the supply returns, and MK kicks vcas as at a cold start.

| Dip (startup bench, schematic, 10 us / 1 ms ramp) | tt | slow_cold | fast_hot |
|---|---|---|---|
| settle_us, dip of 20 us | 49.3 / 0 | 53.4 / 0 | 42.9 / 0 |
| settle_us, dip of 5 us | 44.5 / 0 | 51.4 / 0 | 39.9 / 0 |
| settle_us, dip of 1 us | 37.0 / 0 | 40.8 / 0 | 29.5 / 0 |
| `kick` at the return's 10% point, 20 us dip (V) | 0.068 / 0.067 | 0.111 / 0.102 | 0.021 / 0.131 |
| ibias1 after the return (nA) | 121.1 | 99.6 | 148.9 |

The crossings give 52.4 / 0 us (ss, 1.32 V, 0 C) and 40.3 / 0 us (ff, 1.08 V, 70 C) for the 20 us dip (`signoff sim bench/dev/crossings.toml startup --corner slow_cold_high,fast_hot_low --at ramp_us=10,1000 --at dip_us=20`). No change to the start-up was needed. With tests/faults/startup_dead.patch applied, the locked cases still read 310 and 1300 us at tt, and the dip cases 641 and 2621 us.
