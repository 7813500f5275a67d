# Stage 2 design notes

Stage 2 is a capacitive-feedback amplifier around ota5t. C1b is 8 units of 250 fF cmim (2 pF) from `in` to the summing node, C2b is 4 units from the summing node to `out`, and the shared `pseudores` cell sits across C2b with its `ref` on vref2. The OTA's non-inverting input is vref2. All currents come from the diode on `ibias` (20 nA sunk by the bias block).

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
