# Buffer design notes

The buffer is a PMOS source follower with its well tied to its source, fed by a PMOS current source. The diode on `ibias` (4/1 um, 100 nA from the bias block) is copied 20 times by one 20-finger device of the same finger size, so the source carries 2 uA. Both sit in weak inversion, so the current source keeps its saturation at a Vsd near 0.1 V.

| Device | Size | Reason |
|---|---|---|
| Diode | 4/1 um | 25 nA/um, gm/ID 29 |
| Current source | 20 fingers of 4/1 um | 2 uA, Vdsat near 0.1 V for the positive peak at slow_cold |
| Follower | 10 fingers of 10/1 um, well at out | 20 nA/um, gm/ID 29; with the well at the source the gain has no body-effect loss |

## Results

Bench bench/dev/buffer_dc.sp, run by `signoff sim` with `--schematic`. The input sits at 0.3 VDD (vref2) and the load is 2 pF of cmim. The margins are Vds minus Vdsat from the device operating point.

| Corner | Level shift | Source current | Gain at 100 Hz | -3 dB | out at +0.2 V input | Source margin at +0.2 V | Follower margin at -0.2 V |
|---|---|---|---|---|---|---|---|
| tt | 0.298 V | 2.02 uA | -0.020 dB | 3.6 MHz | 0.858 V | 0.237 V | 0.354 V |
| slow_cold | 0.366 V | 2.00 uA | -0.025 dB | 3.6 MHz | 0.889 V | 0.094 V | 0.395 V |
| fast_hot | 0.211 V | 2.04 uA | -0.018 dB | 3.5 MHz | 0.807 V | 0.393 V | 0.288 V |

The level shift is below the planned 0.4 V except at slow_cold, because the follower runs in deep weak inversion. The binding case is the positive peak at slow_cold, where the current source keeps 94 mV above its Vdsat.

Not run yet: a transient of the buffer's idle current and a large-signal THD check into 2 pF.
