# Stage 2 design notes

Stage 2 is a capacitive-feedback amplifier around ota5t. C1b is 18 units of 250 fF cmim (4.5 pF) from `in` to the summing node, C2b is 8 units from the summing node to `out`, and its own pseudo-resistor (`pseudores_stage2`, ip/pseudores_stage2.spice) sits across C2b with its `ref` on vref2. The input pair is a thin-oxide 1/4 µm PMOS pair with a tunnelling return of its gate current (section "Thin-oxide pair with a tunnelling return"). A thick-oxide pair stood here for one commit and was taken out, since the specification builds the channel from sg13_lv MOS, cap_cmim and rppd only (section "Thick-oxide pair (not kept)"). The tables of the first sections below come from the first cut of the block (8:4 units, 0.15/2 um pair with its wells at the tail, the shared `pseudores`). The OTA's non-inverting input is vref2. All currents come from the diode on `ibias` (20 nA sunk by the bias block).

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

At DC the stage is a follower through the pseudo-resistor, so the pair's offset adds to the drop one for one. With 0.15 um2 of gate the pair spreads stage2_drop_mv over 9.0 to 26.8 mV on the 8 mismatch samples at tt (6.5 mV sigma, `calibrate --corner tt --samples 8`), while the row itself runs on the nominal netlist. The same run gives fl_hz 0.42 to 0.76 Hz and gain_db 46.34 to 46.38 dB. In the `.ci/run` of 41892bb, with the mismatch samples at every corner, stage2_drop_mv reaches 33.3, 26.8 and 31.8 mV at tt, slow_cold and fast_hot. The row judges the nominal netlist, and a row on the samples waits for a pair of more area with a return of its own (attempt below), since only that brings the offset down.

## Thin-oxide pair with a tunnelling return

The specification builds the channel from sg13_lv MOS, cap_cmim and rppd ("alacortexamp specification", second paragraph). The thick-oxide pair of the next section is outside that list, so the pair went back to thin oxide. The lv pair's noise wants area (about 4 µm² a device for 0.8 µV at the channel input), and 4 µm² of thin oxide tunnels about 0.35, 0.11 and 1.25 pA into the summing node at tt, slow_cold and fast_hot (`stage2_leak`, wells on vdd), against a pseudo-resistor of 0.62, 1.55 and 0.09 TΩ. This design takes that current out again with gates of the same oxide biased the other way round.

| Device | Size | Reason |
|---|---|---|
| Tail | 0.625/2 µm on the 1.25/2 µm diode, 10 nA | stage 2's thermal noise is negligible at the channel input, and a lower Vsg lowers the channel part of the gate current |
| Input pair XM1, XM2 | lv PMOS 1/4 µm, wells on vdd | 4 µm² for 1/f (29 µV gate-referred at fast_hot, 1 to 200 Hz); the reverse body bias raises Vsg to 0.30 V at fast_hot, so XM2 stays saturated with out 0.2 V above vref2 (wells at the tail gave 1.97% THD at fast_hot, wells at the gates 3.1%) |
| Mirror XN1, XN2 | lv NMOS 1/80 µm | the 2/40 µm mirror sat at 0.09 V at fast_hot, near triode, and gave about 20 mV of the OTA's own offset |
| Replica XR, its sink XNR | lv PMOS 3/1 µm, well at its source; copy of XN1 | sets vk one Vsg below vref2 with XM1's current, at 1/12 of XM1's density |
| Return XK | lv PMOS 0.70/48 µm, source, drain and well on the summing node, gate on vk | its long channel carries most of its current (0.33, 0.10 and 0.94 pA at tt, slow_cold and fast_hot for the 0.74 µm of F3, `stage2_leak`), which gives it XM2's ratio between slow and fast transistors; 0.70 µm centres the tt mismatch samples |
| Return XKV | lv PMOS 0.15/1 µm, source, drain and well on the summing node, gate on vss | 0.06, 0.01 and 0.46 pA at tt, slow_cold and fast_hot; a fixed bias, so it grows with temperature and supply, which XK does not |
| Trim XJ | lv NMOS 1/1 µm, gate, source and drain on the summing node, plain diffusions (5.4 µm of perimeter) | a junction leak that grows with temperature alone; at this size it takes the 0.70 µm XK's excess at ss, 70 C and 1.32 V (+23.7 to 11.3 mV, attempt F4b) |

XK, XKV and XJ were sized on stage 2's closed-loop drop (`stage2_ac`) at every crossing of tt, ss and ff with 1.08 and 1.32 V and 0 and 70 C, then checked with calibrate (subsection "Loss of the loop at slow transistors and 70 C"). The OTA's own offset adds 10 to 14 mV to the drop in the channel, so the return is set to take slightly more than XM2's current at zero drop. XGL, the thin-oxide gate that the thick-oxide pair needed for its operating point, is gone: the pair's own gates give the summing node its conductance again.

Attempts, on the schematic (`stage2_leak`, `calibrate --schematic`, `thd`, run on a copy of the tree with stage 1 as it was in 247d9a4):

| # | Change | Result |
|---|---|---|
| E1 | 1/4 µm pair, wells on vdd, 5 nA a side, a 10 GΩ test resistor from the summing node to out (experiment only) | THD 0.14% at the three corners; drop 6.4 / 3.0 / 18.4 mV at tt / slow_cold / fast_hot |
| E2 | wells at the gates | THD 1.08% at tt, 3.14% at fast_hot (headroom) |
| E3 | wells at the tail | THD 1.97% at fast_hot |
| L1 | wells on vdd, the real pseudo-resistor, no return | gate current 0.35 / 0.11 / 1.25 pA against 735 / 1541 / 88 GΩ: the pseudo-resistor saturates |
| C1 | replica XR 2/1 µm, return XK 1.85/1 µm | drop 3.3 / 19.3 / 28.1 mV |
| C2 | XR 8/1 µm, XK 2.4/1 µm, a first XJ | drop −2.1 / 4.0 / 28.1 mV; at fast_hot about 22 mV was the OTA's own offset, with the 2/40 µm mirror at 0.09 V |
| C3 | mirror 1/80 µm | drop −7.8 / −0.1 / 17.3 mV |
| C4 | XK 2.3 µm, XJ's area raised | drop 0.1 / 7.1 / 18.4 mV: the junction leaks by perimeter, not area |
| C5 | XJ with 180 µm of perimeter | below; replaced by F4b of the next subsection |

One-device sweeps ruled out a return at a fixed bias alone (gate on vss or on the mirror node), which does not track the pair over the corners, and a generated vk at vref2 − Vsg, which cannot reach that level at slow_cold (Vsg 0.41 V against vref2 at 0.32 V). A servo on the drop would have to be slower than the pseudo-resistor's pole, about 0.05 Hz at slow_cold.

Figures of design C5 on the schematic with that stage 1 (`channel_noise --at code_noise=7` and `3` then `measure budget`; `calibrate --samples 8 -j 3`; `thd function stability --corner tt,slow_cold,fast_hot`):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Stage 2 term of the noise budget | 0.64 µV (code 7) | | 0.83 µV (code 3) |
| stage2_drop_mv, nominal | −1.4 mV | 7.1 mV | 5.1 mV |
| stage2_drop_mv, 8 samples | −9.9 to 11.0 mV | −2.7 to 27.9 mV (sample 3 outside) | −3.6 to 8.8 mV |
| THD at 100 Hz, 1 mV peak | 0.08% | 0.19% | 0.90% |
| Gain of the 20 Hz, 1 mV tone | 46.56 dB | 46.53 dB | 46.42 dB |
| pm2, codes 0 and 15 | 81.1, 81.7 deg | 83.0 deg, no op at code 15 | 78.8, 79.3 deg |

The op that was not found (stability, slow_cold, code 15) failed in gmin and source stepping on stage 1's DC path nodes; with the stage 1 of 980d0c4 the same run converged (pm2 82.9 and 83.4 deg at codes 0 and 15, schematic). The return matches XM2's gate current to about 9% on the nominal netlist, and at slow_cold, where the pseudo-resistor is 1.55 TΩ, 10 fA of error is 15 mV, so the samples spread to ±15 mV there. calibrate's supply ends move the drop too: −14.5 and +11.7 mV at tt (1.08 and 1.32 V) and 35.9 mV at slow_cold and 1.32 V (schematic, the stage 1 of 980d0c4), since the gate current follows the supply through Vsg and the return follows it less. The figures of 980d0c4 with stage 1 extracted are in the README and the stage 1 notes.

### Loss of the loop at slow transistors and 70 C

With C5, calibrate at ss, 70 C and wcs passives (`calibrate --corner slow_cold --at temp=70 --samples 0`, stage 1 extracted) latched code 12 with gain_db 39.45 dB and stage2_drop_mv −318 mV at 1.08 V (39.93 dB and −340 mV at 1.32 V). Stage 2's output sat above vref2 where the OTA has no gain left. No earlier run had put slow transistors at 70 C.

The cause was C5's XJ of 180 µm of perimeter. Its junction leak follows temperature alone, while the tunnelling of XM2 and XK follows the oxide corner. `stage2_leak` with C5 (summing node held at vref2, `--schematic --at temp=T --at vdd=V --at ib2=I`, ib2 from `bias_dc` at the same crossing) gives:

| Crossing | XM2 gate current | XK | XJ | Net at zero drop |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.35 pA | 0.35 pA | 0.007 pA | −0.016 pA |
| tt, 1.2 V, 0 C | 0.31 pA | 0.34 pA | 0.000 pA | −0.039 pA |
| tt, 1.2 V, 70 C | 0.41 pA | 0.35 pA | 0.28 pA | −0.21 pA |
| ss, 1.08 V, 70 C | 0.13 pA | 0.11 pA | 0.24 pA | −0.22 pA |
| ff, 1.08 V, 0 C | 0.78 pA | 1.06 pA | 0.000 pA | −0.29 pA |
| ff, 1.32 V, 70 C | 1.25 pA | 1.00 pA | 0.32 pA | −0.032 pA |

So tt at 70 C and ff at 0 C were also off, by −148 and −41 mV in the same bench. XK's current was flat over temperature and supply, whereas XM2's grows by about 35% from 0 to 70 C and by 13 to 16% from 1.08 to 1.32 V. A one-device deck of a 1/1 µm gate biased like XK (run through `signoff sim` at the crossings, not kept) shows why a fixed Vsg does not help either: at a fixed Vsg the tunnelling grows 70% from 0 to 70 C, and ff tunnels 17 times more than ss, while XM2's gate current differs by only 7.3 times between ff and ss at 0 C, because its Vsg rises on slow transistors. The pseudo-resistor passes only ±9 to ±14 fA for ±15 mV at ss, ±26 to ±35 fA at tt and ±120 to ±165 fA at ff (`stage2_leak`, window_up_pa and window_down_pa), so the return must follow XM2 to about 8% at ss and tt.

The mend makes the return of thin-oxide gates, with XJ cut to a trim of 5.4 µm of perimeter (F4b). A long XK carries its current mostly in its channel, whose charge is set by the replica's current density, and this brings its ratio between slow and fast transistors to XM2's. A minimum-width gate on vss (XKV) supplies the growth with temperature and supply that XK lacks. Sizes were chosen by fitting the currents of single-device variants from `stage2_leak` at the eleven crossings, then on stage 2's closed-loop drop (`stage2_ac --schematic --at temp=T --at vdd=V --at ib2=I`, which comes within about 3 mV of calibrate's stage2_drop_mv).

| # | Change on C5 | Result | Command |
|---|---|---|---|
| F1 | XJ out; XR 2/1 µm; XK 0.75/32 µm; a 0.16/1 µm gate on the mirror node | gain_db 46.46 dB; stage2_drop_mv 16.9 mV at 1.08 V and 32.9 mV at 1.32 V (ss, 70 C) | `calibrate --corner slow_cold --at temp=70 --samples 0` |
| F2 | XK 0.59/48 µm, the mirror-node gate 0.30/1 µm | drop −12.6 mV (tt, 0 C) to +20.0 mV (ss, 70 C, 1.32 V) | `stage2_ac` at the eleven crossings |
| F3 | XR 3/1 µm, XK 0.74/48 µm, XKV 0.15/1 µm on vss, no XJ | all crossings within ±20 mV; tt sample 1 at −28.9 mV, where C5 held | `calibrate` at the crossings and the three corners, `--samples 8`, stage 1 extracted, with the DC path of 247d9a4; again with the DC path of attempt 27b (stage 1 notes), tt sample 1 −28.9 mV, slow_cold samples −7.9 to 28.3 mV |
| F4a | F3 with XK 0.70/48 µm | crossings −12.7 to +23.7 mV (ss, 70 C, 1.32 V); tt samples −8.9 to 15.4 mV, 9.0 mV sigma | `stage2_ac` at the crossings and `--corner tt --samples 8` |
| F4b | F4a and XJ again, 1/1 µm with 5.4 µm of junction perimeter (kept) | crossings −12.7 to 11.3 mV; tt samples −8.1 to 15.1 mV; the drop at ss, 0 C, 1.2 V 9.4 mV above F3's; in the channel with the DC path of attempt 27b, tt samples −15.4 to 13.8 mV and slow_cold samples 2.8 to 34.7 mV, every op found | as F4a; `calibrate --corner slow_cold,tt --samples 8`, stage 1 extracted |
| F4c | F4b with XK 0.69/48 µm | at ss, 0 C, 1.32 V the op of stage2_ac needed the transient fallback and latched at −298 mV | as F4a |
| F4d | F4a, XKV 0.15/0.8 µm, XJ 1/1 µm | crossings −11.8 to 11.8 mV; stage2_drop_mv at tt 3.6 mV nominal and −12.5 to 15.4 mV on the samples, at slow_cold 13.9 mV nominal and 3.0 to 34.8 mV on the samples (four beyond 20 mV), at fast_hot 8.1 mV nominal and −2.8 to 17.3 mV on the samples (F3 −10.8 to 11.4 mV); gain_db 46.52 to 46.61 dB; with the DC path of attempt 27b, slow_cold sample 3 found no op at its latched code 13 (`signoff run signoff/alacortexamp.toml` of d3fbd1b) | `stage2_ac` as F4a; `calibrate --corner tt,slow_cold,fast_hot --samples 8 -j 3`, stage 1 extracted |

F3 spreads the drop more on the mismatch samples than C5. On stage 2 alone (`stage2_ac --corner tt --schematic --samples 8 --at ib2=20.5n`) the drop has a sigma of 9.6 mV with F3 against 5.3 mV with C5. A scratch copy of the deck that also prints the gate currents of XK and XKV shows that each sample's drop is the summing node's net current times about 0.9 TΩ (sample 2: 0.365 − 0.324 − 0.061 pA = −0.020 pA and −19.7 mV; sample 5: +0.009 pA and +7.2 mV). XK's current spreads more (0.270 to 0.324 pA) than XM2's gate current (0.331 to 0.369 pA), and it rises with XK's Vsg, the summing node less vk, at about 2.2% per mV over the 8 mV that the samples cover. That Vsg holds the OTA's input offset (summing node sigma 1.8 mV) and the replica's Vsg (vk sigma 1.9 mV), so at tt each mV of offset moves the drop by several mV.

The same samples with the mismatch switched off on one group of devices at a time give the sigma below (`mm_ok=0` in a scratch copy, with an unconnected dummy of the same kind after each such device, because ngspice draws no number for a zero sigma and the other devices would otherwise get new draws):

| Mismatch off on | Sigma of the drop |
|---|---|
| none (F3) | 9.6 mV |
| XM1 and XM2 | 6.7 mV |
| XKV | 8.6 mV |
| XNR | 8.7 mV |
| XN1 and XN2 | 9.2 mV |
| XE1 and XE2; the pseudo-resistor's bias devices | 9.3 mV; 9.3 mV |
| XPD and XPT | 9.5 mV |
| XK | 9.7 mV |
| XR | 12.1 mV |

The pair dominates, and it acts through XK rather than through its own gate current. XK's channel charge is set by a voltage referred to vref2, while its channel sits on the summing node, which carries the pair's offset. XK's own threshold (35 µm² of gate) does not matter. XR's draws partly cancelled the pair's on these samples, which is why a 12/4 µm replica left the sigma at 9.8 mV. A larger XK at the same current needs a lower Vsg. A 1.48/96 µm XK on the 3/1 µm replica took about 300 mV too much out of the summing node, and on a 12/1 or 16/1 µm replica its temperature slope went wrong (−112 and −45 mV at ss, 0 C, 1.08 V, `stage2_ac` at the crossings).

Attempt F4 left the spread alone and moved the nominal drop at tt up by about 12 mV, so that the 34 mV over which calibrate spreads the 8 tt samples would sit inside ±20 mV. On stage 2 alone (`stage2_ac` at the fourteen crossings, with ib2 from `bias_dc` at each, plus tt at 27 C and ss at 0 C, 1.2 V) the sizes move the drop as follows:

| Change on F3 | tt, 27 C | ss, 0 C, 1.2 V | ss, 70 C, 1.32 V | tt, 70 C, 1.32 V | ff, 70 C, 1.32 V | Sigma at tt |
|---|---|---|---|---|---|---|
| XK 0.74 to 0.70 µm wide | +9.1 mV | +9.6 mV | +7.6 mV | +7.6 mV | +4.2 mV | 9.0 mV |
| XKV 1 to 1.3 µm long | −3.6 mV | −1.0 mV | −4.5 mV | −9.0 mV | −6.7 mV | 10.3 mV |
| XKV 1 to 0.7 µm long | +3.3 mV | 0.0 mV | +4.7 mV | +8.7 mV | +6.4 mV | 9.1 mV |
| XR 3/1 to 12/4 µm | +15.3 mV | +21.1 mV | +13.5 mV | +11.1 mV | +4.6 mV | 9.8 mV |
| a second XK of 0.3/1 µm on vk | −28.5 mV | −24.6 mV | −17.2 mV | −21.1 mV | −13.8 mV | 10.4 mV |
| XJ 1/1 µm added (on F4a) | −0.4 mV | −0.2 mV | −22.3 mV | −9.3 mV | −2.1 mV | 8.8 mV |

XM1 of 2/8 or 4/16 µm (less offset from XM1) shifted the drop by −13 and −27 mV at tt, 27 C, and left the sigma at 9.3 and 11.4 mV. Every size moves tt at 27 C and ss at 0 C together, except XKV, which moves 70 C and 1.32 V two to three times more than 27 C. A linear fit of these steps, added to calibrate's F3 figures, finds no set that keeps every crossing within ±20 mV, the tt samples inside ±20 mV, the slow_cold samples within F3's 28.9 mV and the fast_hot samples within 14 mV. The best set misses by 1.6 mV, with steps beyond the ones simulated. F4d, the nearest set that was simulated, brings all tt samples inside and lifts slow_cold by 8.4 mV. With the DC path of attempt 27b (stage 1 notes) in the channel, F4d lost the operating point of slow_cold sample 3 at its latched code, while F4b, which differs from it in XKV's length, found every op. F4b is kept: it holds stage2_drop_mv on the samples at tt and fast_hot, where C5 held it, and slow_cold's worst sample (34.7 mV) stays below C5's 36.9 mV. Bringing the spread down needs a return whose current does not follow the summing node's offset, or a pseudo-resistor with less R at tt and slow_cold and no less at fast_hot.

F4b at the crossings, with the DC path of attempt 27b (stage 1 notes). The rows at ss, 0 C, 1.08 V and ff, 70 C, 1.32 V are slow_cold and fast_hot of `signoff run signoff/alacortexamp.toml` of 491ec0c, and the others come from `make datasheet` on the same sources (`signoff sim bench/dev/crossings.toml calibrate --corner ... --samples 0`, stage 1 extracted, where calibrate's own supply ends give tt at 1.08 and 1.32 V):

| Transistors, passives | Temperature | Supply | Code | gain_db | fh_precal_hz | fh_hz | fl_hz | noise_uvrms | stage2_drop_mv |
|---|---|---|---|---|---|---|---|---|---|
| ss, wcs | 0 C | 1.08 V | 11 | 46.54 | 171.9 | 190.7 | 0.31 | 4.39 | 14.2 |
| ss, wcs | 0 C | 1.32 V | 11 | 46.60 | 172.6 | 191.6 | 0.31 | 4.37 | 6.1 |
| ss, wcs | 70 C | 1.08 V | 12 | 46.47 | 171.4 | 196.3 | 0.27 | 4.87 | −2.3 |
| ss, wcs | 70 C | 1.32 V | 12 | 46.52 | 171.9 | 196.9 | 0.27 | 4.86 | 2.8 |
| ff, bcs | 0 C | 1.08 V | 3 | 46.64 | 250.6 | 204.2 | 1.31 | 5.38 | −12.1 |
| ff, bcs | 0 C | 1.32 V | 2 | 46.67 | 252.7 | 196.2 | 1.21 | 5.19 | −10.8 |
| ff, bcs | 70 C | 1.08 V | 3 | 46.49 | 239.3 | 197.7 | 1.38 | 5.81 | 5.7 |
| ff, bcs | 70 C | 1.32 V | 3 | 46.54 | 242.3 | 201.3 | 1.39 | 5.66 | 4.0 |
| tt | 0 C | 1.08 V | 7 | 46.59 | 206.3 | 199.0 | 0.61 | 4.65 | −9.8 |
| tt | 0 C | 1.2 V | 7 | 46.61 | 206.7 | 199.6 | 0.60 | 4.64 | −8.0 |
| tt | 0 C | 1.32 V | 7 | 46.64 | 207.2 | 200.2 | 0.60 | 4.63 | −5.6 |
| tt | 70 C | 1.08 V | 7 | 46.49 | 205.0 | 197.5 | 0.54 | 5.15 | 6.7 |
| tt | 70 C | 1.2 V | 7 | 46.52 | 205.3 | 198.0 | 0.53 | 5.14 | 8.8 |
| tt | 70 C | 1.32 V | 7 | 46.55 | 205.8 | 198.8 | 0.53 | 5.12 | 7.6 |
| ss, bcs | 0 C | 1.08 V | 3 | 46.55 | 251.4 | 204.4 | 0.34 | 4.53 | 17.9 |
| ff, wcs | 70 C | 1.32 V | 12 | 46.55 | 165.5 | 190.3 | 1.21 | 5.44 | 4.7 |

Every crossing keeps stage 2 in its loop, and every operating point was found. The two rows of our own at ss and 70 C (gain_db_slow_hot and stage2_drop_mv_slow_hot) judge that crossing in CI.

F4b at the three corners (`signoff run signoff/alacortexamp.toml` of 491ec0c, stage 1 extracted, 8 samples a corner):

| Figure | tt | slow_cold | fast_hot | C5 (980d0c4) |
|---|---|---|---|---|
| gain_db, nominal | 46.59 dB | 46.54 dB | 46.54 dB | 46.59 / 46.55 / 46.54 dB |
| gain_db, samples | 46.58 to 46.59 dB | 46.54 to 46.55 dB | 46.53 to 46.56 dB | 46.52 to 46.59 dB |
| fh_hz, samples | 192.1 to 205.0 Hz | 185.4 to 201.7 Hz | 192.5 to 208.9 Hz | 189.3 to 209.0 Hz |
| stage2_drop_mv, nominal | 1.6 mV | 14.2 mV | 4.0 mV | −1.5 / 7.0 / 5.1 mV |
| stage2_drop_mv, samples | −15.4 to 13.8 mV | 2.8 to 34.7 mV (samples 3, 4, 7 and 8 at 34.7, 26.4, 28.1 and 27.0) | −7.5 to 13.5 mV | −6.4 to 17.2 mV, slow_cold sample 3 36.9 mV |
| thd_pct | 0.07% | 0.25% | 0.09% | 0.08 / 0.18 / 1.40% |
| pm2_deg, codes 0 and 15 | 81.0, 81.7 deg | 82.5, 83.3 deg | 78.9, 79.3 deg | 78.4 to 83.2 deg |
| power_uw (function) | 3.90 µW | | | 3.90 µW |
| psrr_db | 77.2 dB | 75.8 dB | 79.7 dB | 75.8 to 79.5 dB |

THD at fast_hot fell with the DC path of attempt 27b, whose out1 settles faster after calibration (stage 1 notes), not with the return. No run fell back to a transient operating point.

Open items of this design:

- stage2_drop_mv on the slow_cold samples: 4 of 8 beyond 20 mV, worst 34.7 mV (sample 3). The pair's offset reaches XK's Vsg, to which XK's channel current is exponentially sensitive, and at slow_cold the pseudo-resistor is about 1.5 TΩ. A return that does not follow the summing node's offset, or a pseudo-resistor with less R at tt and slow_cold and no less at fast_hot, is the way left.
- The drop at ss, 0 C, 1.08 V with bcs passives comes within 2.1 mV of the limit (17.9 mV).
- The return rests on the kit's models of gate tunnelling tracking between gates at different bias over process, supply and temperature, and on a small junction leak. They are modelled, not measured here.

## Thick-oxide pair (not kept)

This section records a pair that was in the netlist for one commit (247d9a4 to 51bdfd6) and was taken out because sg13_hv_pmos is not among the specification's devices. It met every stage 2 figure, so it marks what the thin-oxide design gives up. Its figures below are those of 247d9a4.

The pair was sg13_hv_pmos, two fingers of 20/8 µm a side (320 µm² each) with the wells at the tail. Its gate current is below a fA, so the pseudo-resistor carries only its elements' own leakage, and the pair's area, which sets both its 1/f noise and its offset, costs no drop. The 0.15/1 µm lv pair before it gave 3.6 µV at the channel input at fast_hot and spread stage2_drop_mv to 33 mV on the mismatch samples. The second part of `bench/dev/stage2_pair.sp` compares thick-oxide candidates at 10 nA with the gate at vref2, the well at the source and the drain 50 mV below the gate (Vsg, gate current, gate capacitance and noise from 1 to 200 Hz at the gate). At fast_hot and tt (`signoff sim bench/dev/dev.toml stage2_pair --corner tt,fast_hot --schematic`) 40/8 µm gives 4.32 and 3.87 µV with Vsg of 0.39 and 0.52 V, and 10/4 µm 7.28 and 6.88 µV. L = 8 µm raises Vsg, so the output stays in saturation up to 0.3 V above vref2 at fast_hot, while the tail keeps 0.18 V at slow_cold. Wells on vdd lost the channel's operating point at slow_cold and 1.32 V.

With the pair alone the channel lost its operating point on 5 of the 8 slow_cold samples and in the model bench at slow_cold (attempt 18 of the stage 1 notes). A pair of 80/8 µm did not bring them back. The lv pair's gates tunnel, and that conductance was part of what the gmin path of these operating points followed (stage 1 notes, "Gmin path on the mismatch samples"). XGL, a 1/1 µm lv PMOS with its gate on the summing node and its source, drain and well on vref2, puts that conductance back: 0.14, 0.74 and 4.2 pS at zero bias at slow_cold, tt and fast_hot (a one-device sweep of ±50 mV). In the closed loop the summing node sits at vref2 plus the OTA's offset, so XGL carries under 30 fA. With it, copies of the five failing runs and the model deck converged, and so did every run of the sign-off benches.

Stage 2 alone in closed loop (a deck of this stage with the buffer, without XGL, not kept): vref2 − out 0.7, −2.4 and 9.3 mV at tt, slow_cold and fast_hot, fH 12.2, 9.5 and 15.4 kHz, fL 0.11, 0.04 and 0.69 Hz, and THD at 100 Hz with 97 mV at its input 0.26, 0.26 and 0.24%. In the channel, with stage 1 extracted (`signoff run signoff/alacortexamp.toml` of 247d9a4's sources, and `signoff sim signoff/alacortexamp.toml thd --corner slow_cold,fast_hot` for THD at those corners):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| stage2_drop_mv, nominal | 2.29 mV | −1.83 mV | 12.09 mV |
| stage2_drop_mv, 8 samples | 1.14 to 3.77 mV | −3.28 to −0.66 mV | 10.20 to 13.47 mV |
| Gain of a 20 Hz, 1 mV tone (function) | 46.39 dB | 46.35 dB | 46.39 dB |
| THD at 100 Hz, 1 mV peak (thd) | 0.19% | 0.19% | 0.18% |
| Channel noise | 5.38 µV | 4.68 µV | 6.81 µV |
| Stage 2 term of the budget (schematic, without XGL) | 0.18 µV | | 0.29 µV |

The largest stage 2 devices in the budget are now the pseudo-resistor's elements (0.19 and 0.15 µV at fast_hot) and the mirror. The stability bench gives pm2 of 87.5 to 89.7 deg at codes 0 and 15 of the three corners. stage2_drop_mv is a row of our own on the nominal netlist, and stage2_drop_mv_mismatch judges the 8 samples at each corner against the same ±20 mV.

## Compression at the 1 mV tone

With the 0.15/1 µm pair, stage 2's gain out2/out1 fell over the three periods of the function bench's 1 mV, 20 Hz tone (about ±200 mV at out2) from 2.14 to 2.09 at tt and from 2.03 to 1.83 at fast_hot, while stage 1's output amplitude held (`--at ain=0,0.25m,1m`, then `python3 -m alacortexamp.measure stages`). THD at 100 Hz was 0.15% at slow_cold and 2.65% at fast_hot. That pair's tail sat only 0.2 to 0.3 V above vref2, so XM2 left saturation once out2 rose 0.1 to 0.15 V above vref2, and out2's mean was still following out1's settling after calibration (stage 1 notes, "Settling after calibration"), so the tone's top peak ran into that limit. Stage 2 alone with the thick-oxide pair kept its gain at fast_hot (2.135 in every 50 ms window of a 97 mV, 20 Hz tone), and an input drift of 90 mV with a 45 ms time constant brought the fall back (2.128, 2.038 and 1.980 over the windows), so what is left depends on how far out1 moves after calibration. With the servo of 247d9a4 out1 moved about 20 mV over the tone at fast_hot (schematic, without XGL), and THD was 0.18 to 0.19% at every corner. The thin-oxide 1/4 µm pair that replaced it keeps headroom through its wells on vdd (Vsg 0.30 V at fast_hot) and gives 0.08 to 0.90% on the schematic (section "Thin-oxide pair with a tunnelling return"). thd_pct_corners, a row of our own, judges it at slow_cold and fast_hot against the specification's 1%.

## Attempt: a gate-current return of its own (not kept)

This section records an attempt on the noise of this stage that was not kept, made when the pair was still 0.15/1 µm. The attempt's replica, servo and sinks sat inside ota5t, and its pair was 4 µm² a device. It met the noise within 0.1 µV, but on the slow_cold mismatch samples the output moved from −46 to +75 mV and two of eight runs found no operating point, so the row stage2_drop_mv would fail there (subsection Open issues of this attempt).

### Why the pair grew

The pair's 1/f noise was 3.6 uV rms at the channel input (1 to 200 Hz, fast_hot, code 3), against a budget of 0.8 uV. A one-device run (`bench/dev/stage2_pair.sp`: 10 nA, gate, drain and well at vref2, source held by 1 kF) gives the gate-referred noise and the gate current of each shape:

| Device | fast_hot noise | fast_hot gate current | tt gate current |
|---|---|---|---|
| 0.15/1 um | 160 uV | 0.053 pA | 0.018 pA |
| 1/3 um | 33 uV | 0.49 pA | 0.16 pA |
| 1/4 um | 28 uV | 0.60 pA | 0.21 pA |
| 2/2 um | 28 uV | 0.68 pA | 0.21 pA |
| 0.15/20 um | 41 uV | 1.59 pA | 1.03 pA |

The noise follows the area alone. The gate current is mostly source overlap tunnelling (about 0.35 pA per um of W at fast_hot) plus a channel part that grows fast with Vsg, so long narrow devices are worst. The drain overlap part reverses when the drain sits below the gate: 50 mV of drain below gate takes 20% off the gate current of a 1/4 um device at fast_hot.

The pseudo-resistor cannot carry this. With the summing node held and the output swept (`bench/dev/stage2_pr.sp`), it saturates at about 0.55 pA either way at fast_hot and 0.1 pA at tt, with 110 GOhm and 550 GOhm at zero drop. A larger C1b and C2b with a smaller pseudo-resistor would need about four times today's units for the same fL, and C1b loads stage 1. So stage 2 got a DC path of its own.

### Circuit

XR is a copy of XM2 with its own 10 nA and its drain at vref2, where XM2's drain (out) also sits. A small servo (XA1, XA2 and their NMOS mirror) holds XR's gate (`rep`) at vref2 by driving the gate of the NMOS sink XNR, which carries XR's gate current. XNS, on the same gate and source, takes a copy of that current out of the summing node. The pseudo-resistor is left with the difference. The sinks' source `nsrc` sits one forward-biased PMOS diode (XSD) below vref2, because the lv NMOS passes far more than a pA at Vgs = 0. A 250 fF capacitor on `rep` is the servo loop's dominant pole.

Three hazards were met on the way:

- A servo that compared `rep` with the summing node latched. XNS and the pseudo-resistor close a second, positive loop through the summing node, and the op found both nodes 70 to 190 mV low with 100 pA in the sinks.
- NMOS sinks of 0.15/100 um tunnel 2 pA through their gates at fast_hot once the gate is 0.3 V below the source, and the loop latched with the gate at 0 V. The sinks are 0.3/40 um.
- XA1's gate current lands on `rep`. With its drain on the mirror diode it swung from +5% to -6% of XR's over the corners. PMOS cascodes XC1 and XC2 (gates on nsrc) hold both servo drains within 15 mV of vref2, and the share is then 13 to 16% at every corner (1/4 um replica). XNS is longer than XNR (52 against 40 um) to take that share off. The ratio goes as L to the power -0.5 here, and widening the narrow sink did not change it.

### Attempts

Stage 2 alone (a deck of stage 2 and its replica return at the stage 2 bias current of each corner, 20.5, 16.7 and 25.7 nA at tt, slow_cold and fast_hot, not kept with the attempt) gives out against vref2. The deck ran at reltol = 1e-4 up to design 14 and at the default from design 16 on.

| # | Change | fast_hot | tt | slow_cold |
|---|---|---|---|---|
| 1 | XR on the pair's tail, NMOS sinks 0.15/20, 5T servo | 6.6 mV, servo offset 21 mV | 77 mV | |
| 3 | sinks 0.15/100 | latched (gate tunnelling) | | no op |
| 6 | PMOS returns with their sources on `rep` and the summing node | 97 mV | 25 mV | -0.9 mV |
| 7 | servo compares `rep` with the summing node | -26.5 mV | -47 mV | no op |
| 8 | as 7, NMOS sinks | latched (positive loop) | | |
| 11 | NMOS sinks, servo on vref2, XA 0.3/2 | -12.3 mV | 7.4 mV | 11.9 mV |
| 12 | cascodes on the servo input drains | 1.7 mV | 22.0 mV | 17.9 mV |
| 14 | XNS 0.15/23 against XNR 0.15/20 | 0.2 mV | 11.8 mV | no op in this deck |
| 15 | XNS 0.15/26 (channel: calibrate at code 3, 5 and 9) | -0.01 mV, noise 0.76 uV | -4.48 mV | -8.95 mV |
| 16 | two-stage OTA (cascoded pair, common-source output, 1 pF Miller), sinks 0.3/40 and 0.3/52 | 5.6 mV | 11.0 mV | 14.5 mV |
| 17 | design 15 with sinks 0.3/40 and 0.3/52 | see below | | |
| 18 | pair and replica 0.5/8 um, same area (the last tried) | see below | | |

Design 16 gave 7.0 dB and swing to vref2 + 0.2 V, but its channel op failed at slow_cold (`calibrate --corner slow_cold --samples 0`), so it was dropped.

Design 17 (1/4 um pair) gave 0.80 uV of stage 2 noise at fast_hot but 1.63% THD at tt, where the original pair gives 0.31% with the same stage 1. Its pair's Vsg is 0.255 V at tt against 0.286 V for the 0.15/1 pair, and the top of the output swing is set by the tail (next section). Design 18 keeps the area and narrows the device for a higher Vsg.

### Design 18 in the channel

All runs on the schematic, with stage 1 as it stood during these runs (it was being reworked at the same time, so channel totals move with it). N is the code that calibrate latched at the corner.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| stage 2 noise at the channel input, 1 to 200 Hz | | | 0.89 uV (code 3) |
| channel noise, same run | | | 5.62 uV |
| stage2_drop_mv, nominal | 7.55 mV (code 6) | 6.27 mV (code 10) | 11.31 mV (code 3) |
| fl_hz | 0.37 Hz | 0.16 Hz | 1.21 Hz |
| gain_db | 46.36 dB | 46.34 dB | 46.26 dB |
| thd_pct, 100 Hz, 1 mV | 0.28% | 0.18% | 0.46% |
| out2/out1 over the three periods, 1 mV tone | 2.121, 2.061, 1.928 | | |
| stage2_drop_mv, 8 mismatch samples | not run | -46.2, 75.1, 30.9, -23.7, -37.5 and 2.2 mV, two runs without an op | 1.2 to 17.7 mV |
| fl_hz and gain_db on the samples | | | 1.13 to 1.29 Hz, 46.24 to 46.29 dB |
| pm2_deg, codes 0 and 15 | | | 86.9, 87.6 deg |
| psrr_db | 78.2 dB | | |

Design 17, the same circuit with the 1/4 um pair:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| stage 2 noise at the channel input | 0.64 uV (code 7) | | 0.80 uV (code 3) |
| stage2_drop_mv, nominal | -2.86 mV (code 7) | -7.43 mV (code 12) | 4.20 mV (code 3) |
| stage2_drop_mv, 8 mismatch samples | -15.9 to 8.6 mV, one run lost its op in a later .ac pass | -28.5 to 0.4 mV, two beyond 20 mV, three runs lost their op | 0.08 to 6.87 mV |
| fl_hz on the samples | | | 1.20 to 1.36 Hz |
| pm2_deg, codes 0 and 15 | | | 84.5, 85.2 deg |
| thd_pct | 1.63% | 0.10% | 0.73% |
| out2/out1 over the three periods | 2.10, 1.95, 1.74 | | 2.034, 2.076, 2.087 |

Before the change the stage 2 term was 3.60 uV at fast_hot, and stage2_drop_mv reached 26.8 mV at slow_cold and 31.8 mV at fast_hot on the samples.

Commands (C is the corner):

- noise: a copy of `bench/dev/channel_noise.sp` at ngspice's default reltol, run with `--corner C --schematic --at code_noise=N`, then `python3 -m alacortexamp.measure --dir RUN budget` (stage2_uvrms, total_uvrms)
- drop, fl and gain: `signoff sim signoff/alacortexamp.toml calibrate --corner C --schematic --samples 0`, and `--samples 8 -j 2` for the mismatch samples
- stability: `signoff sim signoff/alacortexamp.toml stability --corner fast_hot --schematic --at code=0,15`
- PSRR: `signoff sim signoff/alacortexamp.toml psrr --corner tt --schematic`
- THD: `signoff sim signoff/alacortexamp.toml thd --corner C --schematic`
- tone per period: `signoff sim signoff/alacortexamp.toml function --corner C --schematic --samples 0 --at ain=1m`, then `python3 -m alacortexamp.measure --dir RUN stages`

The noise figures come from a copy of the channel_noise deck, not kept with the attempt, with ngspice's default reltol, as in calibrate's own small-signal passes. With reltol = 1e-4 (channel_noise) the channel's op is not found with the new stage 2 at tt, nor at fast_hot from design 17 on (design 15 gave 0.76 uV there).

### Open issues of the attempt

- Noise. Design 18 gives 0.89 uV at fast_hot against 0.8 uV. XM2 gives 0.54 uV (0.47 of it 1/f, 0.20 the shot noise of its gate current), XNS 0.28, XNR 0.23 and XR 0.21. The narrow pair carries more gate current than the 1/4 um one, and each pA on the summing node is counted three times (XM2, XNS, and XNR through the servo).
- Mismatch at slow_cold. On the samples design 18 gives -46 to +75 mV and two runs find no op, and design 17 gave -28.5 to 0.4 mV with three runs losing their op. The return matches to about 10% on the samples, and at slow_cold the pseudo-resistor is above 2 TOhm, so 0.008 pA of residual gives 20 mV. A pseudo-resistor whose R rises less from fast_hot to slow_cold would help most, since fL2 at slow_cold is only 0.04 Hz and R could fall tenfold there.
- Headroom. The pair's tail sits only 0.2 to 0.3 V above vref2, so XM2 leaves saturation once out rises 0.1 to 0.15 V above vref2. After calibration out1's mean keeps settling (by 50 mV over the tone at tt), out2's mean follows it with the gain of stage 2, and its top peak runs into that limit: out2/out1 falls from 2.12 to 1.93 at tt. A two-stage OTA (design 16) mends the swing, but its channel op failed at slow_cold.
- Operating point. The channel's op with the new stage 2 is found at ngspice's default reltol but not at 1e-4 (channel_noise), and three of the eight slow_cold samples of design 17 lost it.

