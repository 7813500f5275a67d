# Stage 2 design notes

Stage 2 is a capacitive-feedback amplifier around ota5t. C1b is 18 units of 250 fF cmim (4.5 pF) from `in` to the summing node, C2b is 8 units from the summing node to `out`, and its own pseudo-resistor (`pseudores_stage2`, ip/pseudores_stage2.spice) sits across C2b with its `ref` on vref2. The tables of the first sections below come from the first cut of the block (8:4 units, 0.15/2 um pair with its wells at the tail, the shared `pseudores`). The OTA's non-inverting input is vref2. All currents come from the diode on `ibias` (20 nA sunk by the bias block).

## OTA (ota5t)

| Device | Size | Reason |
|---|---|---|
| Diode and tail | 1.25/2 um, 1:1 | 16 nA/um, gm/ID 28; the pseudo-resistor's bias mirrors about 4 nA per branch from this diode |
| Input pair | 0.15/2 um, well at the tail | gate current of the inverting input flows through the pseudo-resistor |
| NMOS mirror | 2/40 um | gm/ID 29; the lv NMOS has gm/gds of only 70 at L = 10 um and 110 at 40 um |

The input pair was first 2/2 um (4 um2). Its gate current at tt was 0.11 pA and the output sat 0.24 V below the summing node, because the pseudo-resistor of that time needed about 0.2 V across it to pass any current. Going to 0.5/2 and 0.3/2 um lowered the gate current to 65 fA and 50 fA at tt (0.27 and 0.18 pA at fast_hot). The final 0.15/2 um gives the figures below. The gate current is mostly gate-to-source tunnelling, so it scales with W rather than with W*L.

The open-loop gain of a 5T OTA is set by the NMOS Early voltage, about 3.9 V at L = 40 um. The loop gain at 100 Hz is therefore only 26 dB and the closed-loop gain is 5.6 dB rather than the 6.02 dB of the 8:4 ratio.

## Results

Benches bench/dev/stage2_ac.sp and a loop-gain deck that rebuilt stage 2 from its parts, run by `signoff sim` with `--schematic` (the decks read device operating points), on the first cut of the block (8:4 units, single-element pseudo-resistor). The load is the buffer driving 2 pF. The loop-gain deck has since been replaced by bench/stability.sp, which opens the loop of the real stage2_feedback and gives 85.5, 86.5 and 84.8 deg at tt, slow_cold and fast_hot (code 0).

| Corner | Gain at 100 Hz | fH | fL | Loop gain at 100 Hz | Crossover | Phase margin | out DC | Summing node | Input gate current | Pseudo-resistor current |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.62 dB | 44.5 kHz | 1.50 Hz | 26.6 dB | 17.8 kHz | 86.3 deg | 0.352 V | 0.357 V | 0.042 pA | 0.051 pA |
| slow_cold | 5.62 dB | 41.8 kHz | 1.12 Hz | 26.6 dB | 17.5 kHz | 87.0 deg | 0.320 V | 0.322 V | 0.021 pA | 0.016 pA |
| fast_hot | 5.56 dB | 44.4 kHz | 3.64 Hz | 25.5 dB | 17.3 kHz | 86.1 deg | 0.376 V | 0.390 V | 0.093 pA | 0.336 pA |

Gate and pseudo-resistor currents come from the .op of stage2_ac, not from a transient.

## Open issues of the first cut of the block

- fL is above the 0.3 Hz budget at every corner. It needs at least 530 GOhm across C2b, and the shared pseudo-resistor is sized for about 100 GOhm.
- At fast_hot the pseudo-resistor carries 0.34 pA against 0.093 pA of gate current. The rest is leakage of the element's own well, which sits on the summing node.
- The gain is 0.4 dB below 6.0 dB. The ratio cannot be trimmed in steps finer than one 250 fF unit (about 1 dB), so the shortfall is left to the channel's gain budget.
- The output swing of +/-0.2 V at slow_cold has not been run in a transient. At the low peak (0.12 V) the NMOS mirror output has about 5 UT of Vds.

## Changes made in the whole channel

- Gain. C1b is 9 units against 4 (ideal 7.04 dB), and one unit came out of stage 1's explicit load, so CL stays 40 units. Stage 2 gives 6.61 dB at tt (`bench/dev/stage2_ac.sp`) and the channel 46.33 dB.
- Pseudo-resistor. The single element gave 1.1% THD in the channel at 100 Hz, because the output swings 0.2 V and the element conducts exponentially on one half-cycle. Stage 2 now uses the two-element pseudo-resistor of the stage 1 notes.
- Offset of out against vref2 (`stage2_drop_mv` in calibrate, a row of the project's own configuration, limit 20 mV). Attempts, at tt / slow_cold / fast_hot:

| Attempt | Pseudo-resistor | stage2_drop_mv | fL of stage 2 alone |
|---|---|---|---|
| 1 | single element, E 1/4 | 12.4 / 4.5 / 35.4 mV | 1.50 / 1.12 / 3.64 Hz |
| 2 | two elements, E 1/4, sinks 0.15/100 | 14.8 / 4.7 / 45.0 mV (stage2_ac) | 0.79 / 0.59 / 2.14 Hz |
| 3 | two elements, E 0.5/2 | 12.6 / 6.3 / 25.7 mV | 0.81 / 0.53 / 2.67 Hz |

At fast_hot the elements' own gate leakage on the summing node is about three times the input gate current, so a smaller element gate helps and a longer one hurts. The row stays open at fast_hot.

## Summing node current, second design

C1b and C2b are now 18 and 8 units, so the summing node has twice the charge of the 8:4 cut. A larger C2b does not move a DC drop, though. The drop is the summing node's DC current times the pseudo-resistor, and at fast_hot the pseudo-resistor must stay near 100 GOhm for fL2 = 1/(2π·R·C2b) to stay under 1 Hz. So the current must stay near 0.1 pA.

`bench/dev/stage2_leak.sp` holds the summing node at vref2 with a source, feeds the real ota5t and stage2_feedback cells, and sweeps the output 0.1 V either side. It prints the summing node's current at zero drop, the drop at which that current is zero (the closed-loop drop without the OTA's offset), R there and fL2 for C2b = 2 pF. Run with `signoff sim bench/dev/dev.toml stage2_leak --corner fast_hot --schematic --at ib2=25.7n` (ib2 is ibias2 at the corner: 20.5, 16.7 and 25.7 nA at tt, slow_cold and fast_hot).

With the shared pseudo-resistor the summing node carried 0.37 pA at fast_hot. The operating point of each element split it as follows:

| Part (fast_hot, shared pseudo-resistor) | Current |
|---|---|
| input device, gate to source overlap | 0.089 pA |
| input device, gate to channel and drain | 0.016 pA each |
| element E1, gate to source overlap | 0.13 pA |
| element E1, gate to drain overlap (fed through E1 and E2) | 0.13 pA |

Each 0.5/2 um element sits with its gate 0.12 V above its source, in accumulation, and its overlaps tunnel about 0.13 pA each at fast_hot. That is more than the input device draws. The gate-to-channel part is under 1 fA.

### Attempts

Each row is one change on top of the row before it unless the row says otherwise. Currents and fL2 are from `stage2_leak` at fast_hot (schematic), the drop in the channel from `calibrate` at fast_hot.

| # | Change | Summing node current | R at the drop | Drop (stage2_leak) | fL2 |
|---|---|---|---|---|---|
| 4 | shared pseudo-resistor, 18:8 units (first run of the deck) | 0.370 pA | 53 GOhm | 18.4 mV | 1.51 Hz |
| 5 | own pseudo-resistor, elements 0.15/2 um | 0.173 pA | 116 GOhm | 18.9 mV | 0.69 Hz |
| 6 | elements 0.15/8 um, followers XB and XF 6/4 um | 0.147 pA | 100 GOhm | 14.2 mV | 0.80 Hz |
| 7 | followers 10/4 um | 0.136 pA | 62 GOhm | 8.3 mV | 1.29 Hz |
| 8 | as 6, input pair wells at vref2 | 0.122 pA | 98 GOhm | 11.8 mV | 0.81 Hz |
| 9 | as 6, input pair 0.15/0.5 um, wells at the tail | 0.101 pA | 97 GOhm | 9.7 mV | 0.82 Hz |
| 10 | as 6, input pair 0.15/0.5 um, wells at vref2 | 0.089 pA | 97 GOhm | 8.5 mV | 0.82 Hz |
| 11 | as 6, input pair 0.15/1 um, wells at vref2 | 0.099 pA | 97 GOhm | 9.5 mV | 0.82 Hz |
| 12 | as 11, elements 0.15/12 um, followers 10/4 um | 0.088 pA | 90 GOhm | 7.9 mV | 0.88 Hz |
| 13 | as 11, elements 0.15/16 um, followers 16/4 um | 0.078 pA | 78 GOhm | 6.0 mV | 1.02 Hz |
| 14 | as 11, elements 0.15/12 um, followers 8/4 um (kept) | 0.093 pA | 111 GOhm | 10.1 mV | 0.72 Hz |

The wider followers lower Vsg of the followers, so each element's gate comes closer to its source (57 mV of accumulation at fast_hot in design 14) and the overlaps tunnel 18 fA each. The longer element keeps its current, and so R, about where it was. The input device draws most of what is left. Its wells at vref2 lower its Vsg (0.20 V against 0.26 V at fast_hot), and a shorter device has less channel area and a lower Vsg still. We kept L = 1 um rather than 0.5 um for matching. The forward-biased source junctions of the pair pass 0.4 pA into vref2 at fast_hot, which the 1 MOhm divider does not notice.

### Design 14 at the three corners

`stage2_leak` (summing node forced), `stage2_ac` (stage 2 alone, closed loop, ibias2 = 20 nA), `calibrate` (whole channel, `--samples 0`), all on the schematic.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| input gate current (stage2_leak) | 0.018 pA | 0.006 pA | 0.057 pA |
| summing node current at zero drop (stage2_leak) | 0.015 pA | 0.004 pA | 0.093 pA |
| R at the drop (stage2_leak) | 690 GOhm | 1.9 TOhm | 111 GOhm |
| fL of stage 2 alone (stage2_ac) | 0.10 Hz | 0.04 Hz | 0.64 Hz |
| out against sum, stage2_ac | 11.1 mV | 6.5 mV | 12.0 mV |
| sum against vref2, stage2_ac (OTA offset) | 2.9 mV | 1.7 mV | 6.2 mV |
| stage2_drop_mv (calibrate) | 13.8 mV | 8.8 mV | 16.8 mV |
| gain of stage 2 at 100 Hz (stage2_ac) | 6.64 dB | 6.65 dB | 6.55 dB |
| channel gain_db (calibrate) | 46.36 dB | 46.35 dB | 46.26 dB |
| channel fl_hz (calibrate) | 0.62 Hz | 0.35 Hz | 3.14 Hz |
| pm2_deg at codes 0 and 15 (stability) | 86.9, 87.2 deg | 87.7, 88.0 deg | 86.4, 86.6 deg |
| thd_pct (thd) | 0.197% | | |

The shared pseudo-resistor gave stage2_drop_mv = 25.7 mV and fL2 = 2.67 Hz at fast_hot. Design 14 gives 16.8 mV and 0.64 Hz. The drop in the channel holds about 6 mV of the 5T's systematic offset (the pair's drains sit at different voltages) on top of the pseudo-resistor's share. At tt and slow_cold R rises to 0.7 and 1.9 TOhm, so the small currents there still give 7 to 11 mV. The channel's fl_hz at fast_hot (3.14 Hz) is now set by stage 1, whose pseudo-resistor is unchanged.

At DC the stage is a follower through the pseudo-resistor, so the pair's offset adds to the drop one for one. With 0.15 um2 of gate the pair spreads stage2_drop_mv over 9.0 to 26.8 mV on the 8 mismatch samples at tt (6.5 mV sigma, `calibrate --corner tt --samples 8`), while the row itself runs on the nominal netlist. The same run gives fl_hz 0.42 to 0.76 Hz and gain_db 46.34 to 46.38 dB.

## Open issue: compression at the 1 mV tone

With the function bench's 1 mV, 20 Hz tone (about ±200 mV at out2), stage 2's gain out2/out1 falls over the three periods of the tone from 2.14 to 2.09 at tt and from 2.03 to 1.83 at fast_hot, while stage 1's output amplitude holds; with 0.25 mV it stays at 2.15 at tt and goes from 2.13 to 2.11 at fast_hot (the function bench with `--at ain=0,0.25m,1m` and `python3 -m alacortexamp.measure stages`; stage 1 notes, Open issues). The likely cause is this stage's pseudo-resistor conducting at that swing, which no run of the stage alone has confirmed yet. The function row still holds at every corner (45.35 dB at fast_hot, limit 45).
