# Stage 1 design notes

Stage 1 is a capacitive-feedback amplifier around ota_fc with C1 = 400 units and C2 = 4 units of the 1 pF cap_cmim (w = l = 25.8 µm), so the ratio stays 100 and the gain 40 dB. The larger C1 cuts the gate shot noise of the input device at the summing node. The feedback cell `stage1_feedback` holds C1, C2, the pseudo-resistor across C2, the explicit load of 22 units of 250 fF and the DC path `stage1_dcpath` (ip/stage1_dcpath.spice), which carries the input device's gate current so that the pseudo-resistor carries almost none.

Both cells are drawn (doc/notes/layout.md), so the sign-off benches simulate them extracted. The figures of the sections Calibration and Other benches come from the extracted stage 1 and say so; the others come from the schematic, as they did when they were taken. Calibrate runs are `signoff sim signoff/alacortexamp.toml calibrate --corner C --samples 0`, block runs are `signoff sim bench/dev/dev.toml BENCH --corner C --schematic`.

## OTA (ota_fc)

| Item | Value | Reason |
|---|---|---|
| Bias | diode of 10 units (2/4 µm) on ibias | 12 nA a unit at code 8 |
| Tail | 12 units, 144 nA at code 8 | Gm for the larger effective load, calibrated code inside 0 to 15 |
| Input pair | 4 fingers of 10/15 µm a side (600 µm²), wells at the tail | 1/f noise, gate current out of the gate at every corner |
| Folding sinks | 7 units of 1/80 µm a side (84 nA) | gm/ID near 10, 560 µm² for 1/f |
| Cascode branches | 12 nA, cascodes 2/4 µm | as in the first cut |
| PMOS mirror | 2 fingers of 4/20 µm | 160 µm² for 1/f |

Gm from `ota_gm` with the first sizing of this OTA (10 tail units, 6 sink units, output held at vref, 120 nA): 1.69 µS at tt, 1.47 µS at fast_hot, 1.84 µS at slow_cold, with its 3 dB point at 59 to 79 kHz.

The finger width sets the sign of the net gate current. One-device runs (`input_gate_noise`, gate at vref, 48 nA, drain at each corner's fold node, well at the source) give the net current out of the gate and the gate's short-circuit noise as an equivalent shot current:

| Device, total W/L (fingers) | tt | fast_hot | slow_cold |
|---|---|---|---|
| 60/10 µm (1) | 18.2 pA, 32 pA | 13.6 pA, 114 pA | 10.3 pA, 12 pA |
| 60/10 µm (6) | 5.6 pA, 19 pA | −17.2 pA, 83 pA | 4.1 pA, 6 pA |
| 40/15 µm (4), chosen | 13.7 pA, 23 pA | 9.8 pA, 77 pA | 7.9 pA, 9 pA |
| 40/15 µm (4), well at gate | 8.0 pA, 17 pA | −0.5 pA, 67 pA | 4.5 pA, 6 pA |

At L = 10 µm every finger up to 30 µm wide reverses the current at fast_hot (−10.5 pA with two fingers of 30 µm), which a sink cannot follow, and only a single 60 µm finger keeps it out of the gate. At L = 15 µm the current stays out of the gate with 5 pA of margin at a fold node of 0.15 V, and its equivalent noise at fast_hot is a third below the single 60 µm finger. The drain sensitivity is about 0.1 pA/mV at fast_hot.

## DC path (stage1_dcpath)

A slow servo holds out1 at vref by driving an NMOS sink whose drain is the summing node. The pseudo-resistor stays in parallel, so the residue through it is set by the servo's offset, not by matching pA currents.

- Sink: lv NMOS 0.15/100 µm. It passes about 190 pA at Vgs = 0 at fast_hot (`sink_dc`), so its source sits one PMOS diode XSD below vref and its gate can go below its source. Its gate sits 0.07 V above its source at tt and 0.03 V below at fast_hot. XSD is 8/80 µm in two fingers, fed by XSI (4/80 µm) with the current of one amplifier branch. Its W/L of 0.1 also places the servo's output, and so the drain of the inverting input, about 0.3 V below that input's gate (below).
- Leak device XSL: lv PMOS 3/40 µm at Vsg = 0 from the summing node to the sink's source level, its well on the summing node. It passes 8.7 pA at fast_hot at either supply end and 0.45 pA at tt, a fixed part of the input pair's gate current where that current is largest, so the sink carries less there and its gm, which scales the servo's noise, falls (attempt 21 of "Noise budget"). It is sized against the extracted gate current: at fast_hot the sink carried 21.3, 28.7, 39.1 and 55.5 pA at codes 0, 3, 8 and 15 at 1.32 V and 27.0 to 59.0 pA at 1.08 V, and XSL passes at most 41% of the smallest. The third design's leak device of 10/40 µm had been sized on the schematic's current and passed more than the extracted gate (section "Third design (not kept)").
- Amplifier: PMOS-input 5-transistor stage at 3 nA. The inverting input XAN is 3/3 µm, because its gate current flows through the integrator resistor. The non-inverting input has the same W/L at 16/16 µm, since its gate current flows into vref. The tail is 8/64 µm and the mirror XAD/XAM 4/80 µm, the length of XSI, so XSI still copies one branch. XAN, the tail and the mirror got their area in attempt 27 of "Noise budget".
- Integrator: two pseudores in series from out1 into the inverting input (R_in), C_int = 5 units of 8 pF from the amplifier output, and C_in = 1 pF from out1. The proportional path C_in/C_int adds damping that does not rest on the pseudo-resistor across C2. The loop is s² + s(k·gm/C2 + 1/(R·C2)) + gm/(R_in·C_int·C2), with k = C_in/C_int and gm the sink's.

Operating points at calibrate's latched code (screen deck of "Noise budget", schematic; the sink's and the pseudo-resistor's element currents):

| Corner | Code | Sink | Pseudo-resistor | out1 − vref | Pseudo-resistor limit (half its saturation current) |
|---|---|---|---|---|---|
| tt | 7 | 18.8 pA | 0.152 pA | −40.8 mV | 0.16 pA |
| fast_hot | 3 | 13.6 pA | 0.006 pA | −7.0 mV | 0.46 pA |
| fast_hot at 1.08 V | 3 | 22.1 pA | 0.351 pA | −27.2 mV | 0.46 pA |
| slow_cold | 11 | 10.4 pA | 0.100 pA | −39.5 mV | 0.10 pA |

The offset of out1 is the inverting input's net gate current times R_in plus the amplifier's own offset. That current is the difference of a source part and a drain part, and the drain part follows Vgd, which XSD sets. At W/L 0.1 the net current of the 3/3 µm XAN is 54 fA at tt and 38 fA at slow_cold, where R_in is largest, and −351 fA at fast_hot (schematic, latched code), and out1 uses 95 to 100% of the pseudo-resistor's budget at tt and slow_cold. At fast_hot the amplifier's systematic offset partly cancels the larger current: the mirror diode XAD sits at Vgs = Vds = 0.03 V, out of saturation, which gives the amplifier about −33 mV of input offset. A lower W/L of XSD (0.05) balances the two parts better, but the op at ff and 0 C was then lost (attempt 25).

A DC path with an lv sink has a second stable state. With the servo's output at its upper rail, the lv sink's gate tunnels into its source and into the summing node. Once the gate supplies all of the current that holds the source level, the source rises to the summing node's level and the sink can no longer pull that node down, so nothing brings the servo back. We met this state on the thick-oxide servo of the section "Thick-oxide servo (not kept)", whose output stage and source level are the same as here, and it held for 2 s in a transient. The servo of 247d9a4 also sources up to its 3 nA tail into the sink's gate. A transient of 247d9a4's extracted channel at fast_hot and code 3 (a copy of calibrate's run deck, not kept, from the operating point of the code, a 6 nA pulse into the sink's gate from 50 to 100 ms, 1.5 s in all) did not enter it: the gate rose to 1.09 V, the source to 0.61 V (vref 0.66 V) and out1 to the upper rail, and after the pulse the source came back to 0.48 V. The servo then wound up the other way: its output fell to near 0 V, out1 went to the lower rail, and the gate was still climbing at about 40 mV/s at 1.5 s. So a stronger push than this one is needed to latch that netlist, and its recovery from a large upset takes seconds. The sign-off benches all start from an operating point in regulation. The thick-oxide sink removes the tunnelling (section "Thick-oxide servo (not kept)").

## Operating point

Calibrate now runs `optran 1 1 1 0 0 0` after the calibration transient. A zero optran step switches the transient fallback off, so an operating point that gmin and source stepping cannot find stops the run with an ngspice error. We checked this on a deck without a DC solution, where the default settings report 'Transient op finished successfully'.

Convergence at gmin = 1e-15 was the main difficulty of this design:
- A servo whose 20 cmim units of 1 pF sat on its integrator node never converged. One large unit, or five units of 8 pF (the PCell's largest) with their top plate on the amplifier output, converged.
- A two-stage servo amplifier with NMOS inputs and a version with NMOS source followers at the inverting input (under 20 fA of gate current at every corner) converged only at fast_hot.
- The sections below trace the remaining failures to R_in and record the attempts on it. The fix that stands came afterwards, from the solver's tolerance (last section).

### Cause of the failures

The operating point fails because of the integrator resistor R_in, the two pseudores between out1 and the inverting input `integ`. We found this with the stage 1 deck `stage1_op_sweep` (stage 1 alone, ibias from 70 to 160 nA in ten steps, options of the sign-off configuration, transient fallback off) and with the op-only deck of one calibrate run at slow_cold (codes 0, 6, 8, 14 and 15). Both reproduce the failures. `signoff sim bench/dev/dev.toml stage1_op_sweep --corner slow_cold --schematic` converged at 6 of 10 currents, and so did the tt run.

- Stage 1 alone fails as the whole channel does. With stage 1 replaced by a source on out1 the channel converges, and without the sensor, or without stage 2 and the buffer, it still fails.
- With R_in replaced by an ideal 400 GΩ resistor every point converges: 10 of 10 currents at each of the three corners, and codes 0, 6, 8, 14 and 15 of the whole channel at slow_cold. The out1 offset is then about −15 mV at slow_cold and tt.
- An ideal saturating element in place of R_in (a behavioural tanh of the same R(0)) fails as the pseudores do. A wider linear range helps but does not settle it: a width of 50 mV converged at 3 of 10 currents, 0.1 V at 6 and 0.3 V at 10 (8 at tt). Of all the elements we tried, only the linear one converged at every point.
- Dynamic gmin stepping stops near 3.5e-10 S. With a shunt of that size on every node (rshunt from 1 to 4 GΩ), integ sits within 30 mV of ground and out1 at 0.95 V, because the element E1 of the first pseudores has its gate referred to vref and cuts off once integ and its middle node fall. At 10 GΩ integ is back at 0.525 V. The homotopy therefore has to cross a fold, and it fails there, or passes it only by chance.
- The same set of node voltages, taken from a converged run at the same bias, gives direct convergence without any stepping. Taken from another bias or code, nodesets of the bias nodes (OTA, servo amplifier, sink source) made stage 1 alone converge at every point tried (5 currents at each corner), but they did not help the whole channel (1 of 5 codes at slow_cold, without noopiter).

### Attempts

Stage 1 alone at slow_cold unless stated, 10 bias currents, figures are the number of currents that converged. Every change below was made on a copy of the netlist that signoff wrote for calibrate at slow_cold, with the corner lines swapped for tt and fast_hot, and none of them is in the netlist. On that copy the unchanged circuit converged at 8 of 10 currents at slow_cold, against 6 of 10 in the `stage1_op_sweep` run, so the count moves between netlists that differ only in their order.

| Change | slow_cold | tt | fast_hot |
|---|---|---|---|
| none | 8 | 6 | 10 |
| DC path removed | 3 | | |
| sink gate held at 0.343 V (servo loop open) | 0 | | |
| stage 1 pseudo-resistor replaced by a 200 GΩ resistor | 0 | | |
| R_in one pseudores in place of two | 0 | | |
| R_in a 400 GΩ resistor | 10 | 10 | 10 |
| R_in a behavioural tanh, 0.1 pA, 50 mV wide | 3 | 5 | |
| and a 10 fS conductance in parallel | 6 | | |
| and a sinh floor of 0.1, 1, 10 or 100 fA (60 mV scale) | 6, 9, 10 and 8 | 10 with 10 fA, 4 with 100 fA | |
| R_in a behavioural sinh, 400 GΩ at zero | 6 | 5 | 10 |
| R_in a behavioural tanh, 0.25 pA, 0.1 V wide | 6 | | |
| R_in a behavioural tanh, 0.75 pA, 0.3 V wide | 10 | 8 | 10 |
| anti-parallel PMOS diodes (0.15/20 µm) from integ and the middle node to vref | 9 | 5 | |
| servo amplifier replaced by an ideal gain of 30 with a low-impedance output | 8 | | |
| the same with a gain of 300 | 1 | | |
| both pseudores of R_in turned round | 0 | 1 | 9 |
| only the first, or only the second, turned round | 7 and 7 | | |
| ref of both R_in pseudores on out1 in place of vref | 3 | | |
| R_in four pseudores with 1/2 µm elements | 7 | | |
| R_in six pseudores with 1.5/2 µm elements | 8 | 0 | |
| R_in two pseudores, each with a second one turned round in parallel | 0 | 0 | |
| R_in four such parallel pairs in series | 0 | | |
| nodesets at vdd/2 on sum, out1, integ, the middle nodes, without noopiter | 7 | | |

A pseudo-resistor saturates within a few UT for each element, so a chain that is linear over 0.3 V needs six or more elements in series at three times the current, with the bias of each. The real six-element chain did not converge, and every added pseudores made it worse, so the bias loops of the elements matter as well as the width. At slow_cold the follower F of an element whose b side is pulled towards vdd runs out of headroom (1.08 V supply), its gate bias collapses and E2 turns fully on, which is a second change of regime on the homotopy path. fast_hot, with 1.32 V, converged at nearly every point in every variant. The fix still to be made is an R_in whose elements keep their gate drive when integ and the middle nodes are pulled away, so that the gmin homotopy has no fold.

### Tolerance and continuation

Every attempt above ran at `reltol=1e-4`, which the decks set for the IHP models in transients. At ngspice's default of 1e-3 the unchanged netlist converged from scratch at codes 0, 6, 8, 14 and 15 of the slow_cold op-only deck, with or without `noopiter gminfactor=1.5 itl1=300`, where 1e-4 had converged at 2 of 5. The operating points agree with those found at 1e-4 within about 1 mV of out1.
- bench/calibrate.sp then ran at the default reltol with gear integration. After the one reset that puts sources in place of the logic, it found the first operating point at 1.32 V, stepped the supply down to the corner's in 60 mV steps and altered the code sources in place, on the belief that each op would start from the last. That belief was wrong (next section), and the steps are gone.
- bench/stability.sp and bench/psrr.sp have no transient and dropped their reltol line. stability now finds every op at the three corners and both codes (pm1 91.5 to 91.8 deg, with stage 1 extracted).
- With this, calibrate converges at the three corners, at both supply ends of tt and at the four crossings. On 8 mismatch samples at tt, samples 3, 6 and 7 still find no operating point, even at 1.32 V and even with gmin stepped by hand from 1e-10 (each step from the last solution). On the schematic (`--samples 8 --schematic`) all 8 samples converge and meet the three mismatch rows (fH 181.0 to 204.9 Hz, gain 46.39 to 46.41 dB, fL 0.55 to 0.64 Hz), so the failing draws come with the extracted netlist, whose devices are drawn finger by finger with `pre_layout=0` and so take other mismatch draws. On extracted sample 3 the op fails even at gmin = 1e-12, with a nodeset of the summing node, and with the supply stepped from 1.32 V, while it converges with stage 1 replaced by a source on out1. The cause and the fix are in the next section.

### Gmin path on the mismatch samples

We traced the failures of the extracted samples on op-only copies of calibrate's run folders (run.sp with its cells.spice and .spiceinit from `signoff sim signoff/alacortexamp.toml calibrate --corner tt --samples 8` at commit b112aae, acmode 1, one code and one supply, transient fallback off). The first set holds nine points: samples 1, 3, 6 and 7 at 1.2 V (codes 6 and 8) and 1.32 V (code 8), with sample 1 as a converging reference.

How ngspice finds these operating points:
- Every op starts from zero. The direct Newton iteration fails for the channel, even when it is run right after a converged op of the same circuit (its first iterate is NaN), and dynamic gmin stepping clears the node voltages before its first step. Each .ac and .noise finds its own op in the same way. So the supply steps and code alters of calibrate carried no solution from one op to the next.
- Nodesets act only while the first step holds them. With the summing node alone or with the seven stage 1 nodes that carry pA (sum, out1, integ, rin and the three element middle nodes) set to vdd/2, the direct iteration converged at none of the nine points.
- `optran 1 1 1 0 0 0` switches the initial iteration on again (its first flag overrides noopiter), so the option noopiter had no effect on any op of calibrate after the transient. Without the optran command it does act (1098 against 1510 iterations for sample 1 at code 6).

The cause is the path of the gmin homotopy. The diagonal shunt draws gshunt times the node voltage from every node. At integ, rin and the element middle nodes this is more than R_in can carry (its elements saturate near 0.3 pA at tt) until the shunt falls to about 1e-12 S. The servo still holds integ at vref, so out1 climbs towards the rail to push that current through R_in. Between 1e-12 and 1e-14 S out1 comes back by about 0.5 V to its offset of about −30 mV, while the pseudo-resistors leave saturation. Dynamic stepping gives each step at most itl2 Newton iterations (50 by default) and shrinks the step after a failure, and on this steep part it shrank the step until it gave up. Each op ended at shunt g (op-only copies, then `op_gmin_path`, `signoff sim bench/dev/dev.toml op_gmin_path --corner tt --samples 0`, code 8, with itl2 = 1000):

| Shunt (S) | out1 − vref, sample 3, code 8 | sample 6, code 6 | nominal tt, code 8 |
|---|---|---|---|
| 1e-8 | −373 mV | −370 mV | −373 mV |
| 1e-10 | 450 mV | 429 mV | 464 mV |
| 1e-11 | 481 mV | 481 mV | 479 mV |
| 1e-12 | no op | no op | 411 mV |
| 1e-13 | 285 mV | 279 mV | 275 mV |
| 1e-14 | −39.8 mV | −28.8 mV | −17.3 mV |

The first two columns ran with the options of b112aae (itl2 = 50), where the op at 1e-12 S failed. Whether a point gets through the return depends on small differences, which is why the failures looked random: sample 3 converged at code 6 and failed at code 8, and the nine points all converged when either stage 1 cell was taken from its schematic. A solution exists at every failing point. Every op that converged is in regulation, for example sample 3 at 1.2 V and code 6:

| Node | Extracted sample 3 | Schematic sample 3 |
|---|---|---|
| out1 − vref | −40.2 mV | −52.9 mV |
| integ − vref (servo inverting input) | −7.7 mV | −6.2 mV |
| sum − vref | 0.17 mV | −0.15 mV |
| servo output (sink gate) | 0.414 V | 0.418 V |
| sink source | 0.342 V | 0.344 V |

Attempts, on the nine points unless stated (number that converged):

| Change | Converged |
|---|---|
| none (options of b112aae) | 4 |
| sensor removed | 4 |
| stage 1 replaced by a source on out1 (its OTA kept as a load) | 9 |
| stage1_feedback from its schematic, OTA extracted | 9 |
| ota_fc from its schematic, feedback cell extracted | 9 |
| pivtol 1e-20 | 4 |
| abstol 1e-15 | 4 |
| noopiter, gminfactor=1.5 and itl1=300 removed | 6 |
| itl2 = 200 | 7 |
| itl2 = 200, gminfactor 1.2 | 5 |
| itl2 = 200, nodedamping | 7 |
| itl2 = 500 | 9, and 95 of 96 on the wide set |
| itl2 = 1000 | 96 of 96 on the wide set |
| source stepping only, itl2 = 500 | 1 |
| nodesets, direct iteration only | 0 |

The wide set is samples 1 to 8 at 1.08, 1.2 and 1.32 V and codes 0, 6, 8 and 15. The only failure at itl2 = 500 (sample 3, 1.32 V, code 0) converged at 1000.

The sign-off options are now `gmin=1e-15 rshunt=1e16 itl2=1000`. Neither gmin nor the shunt changed, and the transient fallback stays off. noopiter, gminfactor=1.5 and itl1=300 are dropped: noopiter had no effect after optran, and no run below needed the other two. calibrate finds each small-signal op once (before calibration, at the latched code for the printed offsets, in each .ac and the .noise), with the code set by `alterparam code_ac` and a reset. The code levels come from one function in bench/hookup.inc (`code_bit`).

Runs with stage 1 extracted and these options (`signoff sim signoff/alacortexamp.toml calibrate --corner tt,slow_cold,fast_hot --samples 8`, 33 runs, and `signoff sim signoff/alacortexamp.toml stability --corner tt,slow_cold,fast_hot --at code=0,15`) all converged, with no transient operating point in any log:

| Case | gain_db | fh_hz | fl_hz |
|---|---|---|---|
| tt, slow_cold, fast_hot | 46.34 to 46.40 dB | 193.2, 199.3, 202.3 Hz | 0.57, 0.33, 1.35 Hz |
| tt at 1.08 and 1.32 V | 46.37 and 46.43 dB | 192.7 and 193.7 Hz | 0.58 and 0.56 Hz |
| tt, 8 samples | 46.39 to 46.41 dB | 179.9 to 207.8 Hz | 0.52 to 0.61 Hz |
| slow_cold, 8 samples | 46.36 to 46.39 dB | 173.7 to 210.4 Hz | 0.29 to 0.35 Hz |
| fast_hot, 8 samples | 46.31 to 46.36 dB | 176.2 to 204.6 Hz | 1.17 to 1.40 Hz |
| slow_cold and fast_hot at 1.08 and 1.32 V | 46.28 to 46.44 dB | 199.0 to 202.3 Hz | 0.33 to 1.37 Hz |

The tt samples calibrate to codes 6, 6, 6, 8, 6, 6, 8 and 4 with fH of 193.3, 187.2, 195.5, 207.1, 201.3, 194.1, 207.8 and 179.9 Hz, and out1 sits 28 to 44 mV below vref. The nominal figures and the noise (6.31 µV at tt, 7.71 µV at fast_hot) are those of b112aae, since no device changed. Stability gives pm1 91.5 to 91.8 deg and pm2 87.6 to 89.3 deg at codes 0 and 15 of the three corners. psrr (78.1 dB), function (46.24 dB, 3.80 µW), thd (0.101%) and startup (51.2 µs, 49.3 µs after the dip) at tt meet their rows and converge with no transient operating point (`signoff sim signoff/alacortexamp.toml psrr function thd startup --corner tt --samples 0`). The mismatch rows are judged at tt only, but sample 2 at slow_cold calibrates to 173.7 Hz, below 176 Hz.

### Step factor

With `itl2 = 1000` one op of the channel took about 25 s of CPU, and the model bench and calibrate find dozens, which took CI over 30 minutes. On an op-only copy of the model bench's channel deck (tt, code 7, extracted stage 1, one ngspice alone) the op took 12445 Newton iterations at itl2 = 1000, 6445 at 500, 2845 at 200 and 1645 at 100, all to the same solution to the last digit. That is 445 + 12 · itl2: twelve steps of the dynamic gmin stepping ran all their itl2 iterations and failed, and every step that converged took fewer than a quarter of 100. Ops that end at a larger shunt (rshunt from 1e4 to 1e14 Ω) place eight of the twelve between shunts of 1e-8 and 1e-10 S, where out1 swings from below vref to near the rail (the table above), and the rest below 1e-12 S. ngspice grows the step after an easy one up to the factor gminfactor (10 by default) and cuts it to its fourth root after a failure, so on that part of the path it keeps trying steps too long to converge. With the factor held small the failed steps go (itl2 = 1000, same op):

| gminfactor | Iterations | CPU (s) | out1 |
|---|---|---|---|
| 10 (ngspice's default) | 12445 | 25.5 | 567.25 mV |
| 2 | 7432 | 22.3 | 567.18 mV |
| 1.5 | 7527 | 18.9 | 567.26 mV |
| 1.2 | 715 | 4.2 | 567.40 mV |
| 1.1 | 1055 | 5.1 | 567.41 mV |
| 1.05 | 1752 | 7.2 | 566.84 mV |

The solutions agree within 0.6 mV, inside the default reltol. Whether an op gets through the hard part of the path still depends on small differences, so each factor was run on the wide set of mismatch points (bench/dev/op_codes.sp, codes 0, 6, 8 and 15 from scratch each, `signoff sim bench/dev/dev.toml op_codes --corner C --samples 8 --at vdd=1.08,1.2,1.32`):

| gminfactor | tt, 96 ops | slow_cold and fast_hot, 192 ops | CPU of the 192 |
|---|---|---|---|
| 10 | 96 (run of the previous section) | 191: slow_cold, 1.2 V, sample 6, code 0 failed | 6106 s |
| 1.2 | 95: sample 3, 1.2 V, code 6 failed | not run | |
| 1.1 | 96 | 190: slow_cold, 1.32 V, sample 5, codes 0 and 6 failed | 2112 s |

So both 10 and 1.1 fail about one op in 150 on mismatch draws at slow_cold, at different points, and 1.1 takes a third of the CPU. Each failing op converges at other factors (slow_cold, 1.32 V, sample 5: at 1.2, 1.5, 2, 3 and 10 for every code; at 1.1 only codes 8 and 15). The sign-off options are now `gmin=1e-15 rshunt=1e16 itl2=1000 gminfactor=1.1`. Every run of the sign-off benches converges with them (`signoff run signoff/alacortexamp.toml --only spec`, 302 s of wall time, noise 6.32, 5.70 and 7.72 µV and the other figures as before within their last digit; CI figures in doc/notes/benches.md), and so does calibrate at the four crossings and at the supply ends of each (`signoff sim bench/dev/crossings.toml calibrate --corner slow_cold_high,fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives --samples 0`, 12 runs with the supply ends of the row fh_cal_hz_supply, fH after calibration 186.7 to 202.3 Hz). The failures at slow_cold mismatch points are open: the rows judge mismatch at tt only, so no CI run meets one, but a user who simulates samples at slow_cold can.

## Calibration

The larger effective load (C2 grew fourfold) lowered fH after calibration to 175.5 Hz at tt with VTH/dV = 6.5. With the full ladder step the ratio was first set to 6.75 (VTH = 108 units) and the OTA tail grew from 10 to 12 units, so the codes stay inside the range. The sensor now takes a quarter of the step (see the sensor notes), and VTH is 44 units of the ladder.

Calibrate with stage 1 extracted (`signoff run signoff/alacortexamp.toml` of 491ec0c in the working tree), with the larger comparator and VTH = 43 units (sensor notes):

| Corner | Code | fH after calibration | fH at code 8 | fL | Gain at 20 Hz | Noise, 1 to 200 Hz | out1 − vref |
|---|---|---|---|---|---|---|---|
| tt | 7 | 199.2 Hz | 206.4 Hz | 0.59 Hz | 46.59 dB | 4.87 µV | −34.6 mV |
| slow_cold | 11 | 190.7 Hz | 171.9 Hz | 0.31 Hz | 46.54 dB | 4.39 µV | −30.8 mV |
| fast_hot | 3 | 201.3 Hz | 242.3 Hz | 1.39 Hz | 46.54 dB | 5.66 µV | −25.6 mV |
| fast_hot at 1.08 V | 3 | 197.7 Hz | 239.3 Hz | 1.38 Hz | 46.49 dB | 5.81 µV | −36.8 mV |

Mismatch samples in the same run, 8 at each corner: codes 6 to 8, 10 to 13 and 2 to 4, fH 192.1 to 205.0 Hz at tt, 185.4 to 201.7 Hz at slow_cold and 192.5 to 208.9 Hz at fast_hot, gain 46.53 to 46.59 dB, fL 0.29 to 1.52 Hz, noise 4.84 to 4.89, 4.34 to 4.40 and 5.62 to 5.71 µV, out1 − vref −41.8 to −23.3 mV, and every operating point found. On 980d0c4, before attempt 27b, the same run gave 5.13, 4.48 and 5.92 µV. stage2_drop_mv spreads over −15.4 to 34.7 mV on the samples, open at four slow_cold samples (stage 2 notes).

On the schematic at tt (`--schematic --at probe_devices=1`) the DC path carries 18.5 pA and the pseudo-resistor 0.134 pA, with out1 38.1 mV below vref. The extracted stage 1 calibrates 2% lower than the schematic at the same code (193.2 against 197.4 Hz at code 6).

With the first comparator and VTH = 44 units, the mismatch samples at tt (calibrate `--samples 8`, stage 1 extracted, with the options of the section Gmin path) all converged and calibrates to code 4 to 8, with fH of 179.9 to 207.8 Hz, gain 46.39 to 46.41 dB and fL 0.52 to 0.61 Hz. The quarter step brought the spread after calibration inside 176 to 224 Hz, where the full step gave 201.5 to 265.4 Hz on the schematic.

## Noise budget

From the channel's own .noise summary (`channel_noise` at the latched code, `noise v(out) vin dec 20 1 200 1000`, then `python3 -m alacortexamp.measure --dir RUN budget`, which groups the devices by term and adds their input-referred shares from 1 to 200 Hz in quadrature). Schematic of 980d0c4, against the plan's budget at fast_hot ("alacortexamp architecture", section "Second revision: the noise budget"):

| Term (µV rms) | tt, code 7 | fast_hot, code 3 | Plan, fast_hot, C1 = 400 units | 247d9a4, tt and fast_hot |
|---|---|---|---|---|
| Input pair (both devices, gate term included) | 3.92 | 4.62 | 4.11 | 3.92, 4.60 |
| of which the inverting input's gate term | 1.22 | 2.38 | 1.54 | 1.21, 2.35 |
| DC path sink and leak device XSL | 1.15 | 1.40 | 1.54 | 1.16, 1.39 (sink alone) |
| Servo amplifier | 2.10 | 1.60 | 1.0 | 2.33, 2.88 |
| OTA1's other devices | 2.10 | 2.35 | 1.5 | 2.56, 3.25 |
| Stage 2 | 0.64 | 0.85 | 0.8 | 0.18, 0.29 (thick-oxide pair) |
| The rest (DC path bias, pseudo-resistors, bias, buffer, electrode) | 0.74 | 0.73 | 0.5 | 0.56, 0.86 |
| Total | 5.12 | 5.71 | 5.0 | 5.39, 6.54 |

The DC path's rest (0.47 and 0.44 µV) and the channel's rest (0.27 and 0.59 µV) are one line here. The budget counts XSL with the sink, since it carries part of the sink's current and its shot noise is that current's (`measure budget` puts xsk and xsl in one term). Against 247d9a4 the servo fell by area and by the leak device (attempt 21), OTA1's other devices by area where the bias lines stay fast (attempts 20 and 22), and stage 2 rose, since its pair is thin oxide again (stage 2 notes). The extracted channel gives about 0.2 µV more than this schematic budget at fast_hot (5.92 against 5.71 µV at code 3).

Attempts on the noise row (calibrate):

| Attempt | Change | tt | fast_hot |
|---|---|---|---|
| 0 | servo with 0.5/4 µm tail, 1/20 µm mirror, 4/20 µm source diode | 6.71 µV | 7.69 µV |
| 1 | servo tail 2/16 µm, mirror 2/40 µm, source diode 8/40 µm (same W/L, more area) | 6.13 µV | 7.03 µV |
| 2 | calibration retune (12 tail units in the OTA, VTH = 108 units), not aimed at noise | 6.23 µV | 7.53 µV |
| 3 | and servo non-inverting input 8/8 µm (in the netlist) | 5.90 µV | 7.15 µV |
| 4 | and one pseudores for R_in with a 4/4 µm inverting input | 5.61 µV | 6.80 µV |
| 5 | quarter-step sensor and stage 2's new pair, VTH = 46 in place of 44 ladder units so tt calibrates one code higher (code 7, 201.3 Hz), stage 1 extracted | 6.33 µV | 7.71 µV |

Attempt 5 tested whether a higher fH at tt cuts stage 2's share near the band edge. It does not (6.31 µV at code 6 against 6.33 µV at code 7), so the ladder stays at 44 units. Attempt 4 halves R_in, so a four times larger inverting input leaves out1's offset where it was (−39.5 mV at tt). Its operating point failed at slow_cold, and so did two variants of it (non-inverting input 16/16 µm, inverting input 3/3 µm), so attempt 3 stays in the netlist.

With attempt 3 the row was met at tt and slow_cold and missed at fast_hot by 1.15 µV. At fast_hot the inverting input device makes 3.6 µV (its gate term alone 2.3 µV into 360 pF), the servo amplifier 2.8 µV, the OTA's other devices 3.2 µV (the sink bias device XPB1 and the tail give 1.4 and 1.2 µV through imperfect common-mode rejection) and stage 2 2.6 µV. The servo's share reaches the input as the sink's gm times the amplifier's input noise, with a noise gain near one. A larger inverting input would cut it, but its gate current times R_in sets out1's offset, which already uses most of the pseudo-resistor's budget. An NMOS follower at that input leaks under 20 fA and would allow a large device, but that version did not converge at tt and slow_cold.

Attempts after the third design, each on the stage 1 of attempts 0 to 5, which 247d9a4 kept, unless it says otherwise. Calibrate runs are `signoff sim signoff/alacortexamp.toml calibrate --corner C --samples 0` on the working tree of the attempt, with `--schematic` where the table says schematic, and the budgets are `channel_noise` at codes 7 and 3 then `measure budget`:

| Attempt | Change | tt | fast_hot | Kept |
|---|---|---|---|---|
| 13 | servo with thick-oxide NMOS inputs (section "Thick-oxide servo"), schematic | 5.98 µV | 7.07 µV | no |
| 14 | and stage 2's pair of thick oxide, 2 fingers of 20/8 µm (stage 2 notes), budget, schematic | 4.98 µV | 6.01 µV | no |
| 15 | and the source level sink at twice the servo's tail, against the latched state, extracted | | | no: tt sample 1 found no op at any step factor tried (1.1, 1.3, 2 and 10) |
| 16 | 14 with a thick-oxide sink of 0.3/100 µm, extracted (`signoff run`) | 4.96 µV | 5.95 µV | no: tone gain 44.88 dB at fast_hot, no op at slow_cold (nominal, 6 of 24 samples, model bench) |
| 17 | the lv servo with the thick-oxide sink, its source on vss, and 14's pair, extracted | | 6.51 µV | no: out1 rose 333 mV over the tone at fast_hot (tone gain 30.46 dB) |
| 18 | the stage 1 of attempts 0 to 5 with 14's pair of stage 2 alone, extracted (`signoff run`) | 5.38 µV | 6.81 µV | no: 5 of 8 slow_cold samples and the model bench at slow_cold found no op |
| 19 | and a 1/1 µm thin-oxide gate from stage 2's summing node to vref2 (stage 2 notes), extracted (`signoff run`) | 5.38 µV | 6.81 µV | for one commit (247d9a4): every op found, 4.68 µV at slow_cold; taken out, since thick oxide is outside the specification |

Attempts 13 to 19 used thick-oxide devices, which the specification's device list does not include (section "Thick-oxide servo (not kept)"); they are kept here as a record. Attempt 16 met the noise row at every corner (4.68 µV at slow_cold for attempt 18, 4.44 to 4.54 µV on the slow_cold samples of 16 that converged): the servo's share falls to 0.9 µV with inputs of thick oxide, and stage 2's to 0.3 µV with a pair of thick oxide. What stops both is the same pair of problems. A servo whose inputs draw no gate current loses the offset step that lets the lv servo follow the change of code within 1 ms (section "Thick-oxide servo"), and gates that draw no current take away the conductance that the gmin path of the operating point leaned on, so ops at slow_cold are lost. A wider pair of 80/8 µm for stage 2 (attempt 18) did not bring them back: on copies of the five failing slow_cold runs one converged. For stage 2 a thin-oxide gate of 1 µm² from the summing node to vref2 gives that conductance back, and attempt 19 with it found every operating point of the sign-off benches. It was kept for one commit and then taken out with the thick-oxide pair. The budget of attempt 18 (schematic, tt and fast_hot, µV): pair 3.92 and 4.60 (gate term 1.21 and 2.35), sink 1.16 and 1.39, servo 2.33 and 2.88, OTA1's other devices 2.56 and 3.25, stage 2 0.18 and 0.29, the rest 0.55 and 0.86, total 5.39 and 6.54.

Attempts within the specification's devices (sg13_lv MOS, cap_cmim, rppd), each on the row before it. Extracted runs are `signoff sim signoff/alacortexamp.toml calibrate --corner C --samples 8` on the working tree of the attempt; the budgets are `channel_noise` on the schematic then `measure budget`:

| Attempt | Change | tt | fast_hot | Kept |
|---|---|---|---|---|
| 20 | ota_fc: sink diode of 7 units fed by 7 bias units (the fold margin of the sensor notes), bias units 4/8 µm in place of 2/4 µm, with stage 2's thick-oxide pair of 247d9a4, extracted | 5.34 µV | 6.68 µV | yes; OTA1's other devices 3.25 to 2.80 µV at fast_hot (schematic) |
| 21 | servo: leak device XSL 3/40 µm, non-inverting input 16/16 µm, tail 4/32 µm (section DC path), on 247d9a4's OTA, extracted, nominal | 5.31 µV | 6.22 µV | yes; servo 2.88 to 1.68 µV at fast_hot, every op found (also `op_codes` at slow_cold and 1.32 V, 32 of 32) |
| 21b | and a PMOS diode of 4/40 µm in the sink's source to halve its gm, schematic budget | | 5.995 µV | no: `channel_noise` found no op at tt and slow_cold, as in the third design's attempt 8 |
| 21c | 21 with the servo mirror at 4/80 µm | | 6.19 µV | no: out1 at −48.8 mV at fast_hot and −69.5 mV at fast_hot and 1.08 V |
| 22 | 20, 21 and stage 2's thin-oxide pair with its tunnelling return (stage 2 notes), with ota_fc's folding sinks, sink diode and sink replicas in 2/160 µm units (four times the area at the same W/L), extracted, 8 samples | 5.13 µV | 5.92 µV | yes: 4.48 µV at slow_cold; the sinks' 1/f fell from 1.20 to 0.60 µV each at fast_hot |
| 23 | servo inverting input XAN 4/4 µm, schematic (`calibrate --corner fast_hot --at vdd=1.08 --schematic`) | | 5.79 µV at 1.08 V | no: calibrate at tt found no op (transient fallback before the calibration, then no op at the latched code) |
| 24 | leak device XSL 3/28 and 3/20 µm, screen deck, schematic | | 5.91 and 5.78 µV at 1.08 V | no: at code 0 and 1.32 V the sink kept 3.1 and 0.03 pA of the 15 pA gate current, and out1 rose to +73 mV with 3/20 µm |
| 25 | XAN 4/4 µm, XSD 8/160 µm (W/L 0.05), tail 8/64 µm, mirror and XSI 4/80 µm, non-inverting input 24/24 µm, screen deck, schematic | | 5.67 µV at 1.08 V | no: no op at ss, 0 C, code 0 and at ff, 0 C, 1.08 V |
| 26 | 25's XAN, tail and XSD with the sink XSK at 0.3/200 µm, screen deck, schematic | | 5.66 µV at 1.08 V | no: no op at slow_cold |
| 27 | XAN 3/3 µm, XSD 8/80 µm (W/L 0.1), tail 8/64 µm, mirror and XSI 4/80 µm, non-inverting input 24/24 µm, extracted, nominal | | 5.82 µV at 1.08 V | no: LU.a on the drawn cell, the 24 µm finger of the non-inverting input is too far from its well tie |
| 27b | 27 with the non-inverting input back at 16/16 µm (in the netlist), extracted, 8 samples | 4.86 µV | 5.66 µV | yes: 5.82 µV at ff, 1.08 V, 70 C (5.80 to 5.86 µV on 8 samples), 4.39 µV at slow_cold, every op of calibrate, thd, function and stability found; `op_codes` at slow_cold and 1.32 V found 31 of 32 (sample 3, code 15 not) |

Attempt 22 meets the row at every corner with stage 1 extracted, with 1.3% of margin at fast_hot. The 2/160 µm sinks had slowed vbn in the third design, when one 12 nA diode drove it. With the 7-unit diode of attempt 20 (84 nA) vbn settles about as fast as it did with 1/80 µm units on one diode, and calibrate's samples stay inside the fH row (sensor notes). The price is area: ota_fc grows from 47,481 µm² (247d9a4) to 110,630 µm². Without attempt 21 the schematic budget at fast_hot would be about 6.17 µV, so the leak device is needed, and its cut of the sink's gm slows the servo's following of the change of code: out1's mean moves by about 30 mV over the function bench's three periods at fast_hot (`function` then `measure stages`), and stage 2 carries that to out2 (section "Settling after calibration").

At fast_hot the row was met at 1.32 V and missed at 1.08 V (6.20 µV, `calibrate --corner fast_hot --at vdd=1.08`, extracted). The input device's gate current rises from 23.0 to 31.9 pA when the supply falls (operating point of `channel_noise` at code 3, schematic). Its drain part, which flows the other way, follows Vgd, and the gate follows vref = vdd/2 while the fold node stays one sink Vgs above vss, so Vgd falls from 0.48 to 0.36 V and that part from 15.7 to 6.4 pA. The leak device passes a fixed 6.7 pA, so the sink carries 22.2 in place of 13.8 pA and its gm rises by 1.6. Every servo device and the sink's own 1/f reach the summing node through that gm, and each share rose by the same factor (XAN 1.45 to 2.29 µV, XAM 0.41 to 0.65 µV, the sink's flicker 0.44 to 0.70 µV) while the servo's operating point stayed where it was. A leak that follows the supply would mend the cause, but in one-device decks (not kept) PMOS leaks with the well at vdd or at ibias and NMOS leaks with the gate at vss passed pA of junction or overlap current that grows with the supply, the wrong way. The leak cannot grow at both supply ends (attempt 24), so attempt 27b lowers the servo's input noise instead: servo 2.50 to 1.76 µV and total 6.03 to 5.74 µV at ff, 1.08 V, 70 C (screen deck, code 3). The screen deck is calibrate's run deck (schematic) with its .control block replaced by an op at the latched code (acmode 1), prints of the DC path's currents and `noise v(out) vin dec 20 1 200 1000`, run outside signoff at 15 points (the three corners, their supply ends, codes 0 and 15, and the 0 and 70 C crossings) and not kept.

What limits the row now: the inverting servo input XAN (1.48 µV of flicker at ff, 1.08 V, 70 C) cannot grow much further, since its net gate current is a small difference of a source-side and a drain-side part whose balance flips between corners (2/2 µm: +201, −46 and −27 fA at fast_hot, tt and slow_cold; 4/8 µm: +11, −224 and −117 fA, a one-device sweep), and through R_in that current moves out1. The leak device is capped at about half of the smallest gate current at fast_hot. The input pair's own 1/f (2.31 and 2.27 µV at fast_hot) and its gate term (2.38 µV) are the trade of finding R1.

## Settling after calibration

`bench/dev/settling.sp` runs the calibration from the operating point, then 30 s with 5 ms steps, and takes each output's final level from the operating point at the latched code. `python3 -m alacortexamp.measure settle` reports the time from reset release until out, out1 and out2 stay within 1 mV of their final levels. Schematic (`signoff sim bench/dev/dev.toml settling --corner C --schematic`), on the sources of 491ec0c (the DC path of attempt 27b and stage 2's return F4b), with the earlier runs beside them:

| Corner | Code | out | out1 | out2 | 980d0c4: out, out1, out2 | 247d9a4: out, out1, out2 |
|---|---|---|---|---|---|---|
| tt | 6 | 8.99 s | 6.11 s | 8.99 s | 26.1, 26.3, 26.1 s | 9.3, 8.5, 9.3 s |
| fast_hot | 3 | 25.1 s | 0.98 s | 25.1 s | 2.39, 1.78, 2.39 s | 29.8, 0.84, 29.8 s |

On 491ec0c the output at fast_hot is within 2 mV of its final level from 1.41 s on and then wanders by about 1 mV, which the 1 mV criterion reads as 25.1 s. At tt it is within 2 mV from 8.2 s. On the way the output swings far from its final level: 112 mV at 0.5 s at tt and −144 mV at 0.15 s at fast_hot (settle.dat of the same runs). The rows of the specification are met from the operating point, and a tone in this interval clips, so the datasheet asks for the output to settle before a recording.

On 247d9a4 at fast_hot out and out2 stayed within 2 mV after 1.4 s but wandered by up to 1.5 mV until the end of the 30 s run, so the 1 mV criterion read 29.8 s there; the lv pair of stage 2 before it gave 9.7 and 28.6 s for out. On 980d0c4 the servo's leak device (attempt 21) lowered the sink's share of the gate current and with it the servo's gm, and out1 took 26 s at tt. Over the function bench's three periods at fast_hot out1's mean moved from +7 to +37 mV and out2's from −84 to −125 mV against their references (`function --corner fast_hot`, then `measure stages`, extracted), which lifted THD at fast_hot to 1.40% (stage 2 notes). With the DC path of attempt 27b out1 settles faster (6.1 s at tt, 0.98 s at fast_hot), and the thd bench gives 0.10% at fast_hot (below).

This is far above 1 s, and it is not mended. Stage 1's share is the step of the input pair's gate current when the search moves the tail from code 8 to the latched code. At that moment the servo's sink still carries the old current, and the difference flows through the pseudo-resistor across C2 until the servo takes it back. The servo's loop has a fast pole near k·gm/C2 + 1/(R·C2), which sets fL, and a slow one near gm/(R_in·C_int) divided by the first, so its last millivolts take seconds. On 247d9a4 stage 1 settled within 0.84 s at fast_hot, and the rest was stage 2's output wandering within 1.5 mV.

A linear servo cannot settle to 1 mV within 1 s without pushing fL toward 2 Hz. The mend has to hold the loops fast while the code changes: during the search and for a few cycles after done, R_in and the pseudo-resistors across C2 and C2b switched low (for stage 1 about 70 GΩ and 1 GΩ, so ω0 is near 180 rad/s and damped), released once the sink carries the new current. That needs a signal from the logic that outlasts done, and switches in both feedback cells that leak far less than a pA when off. The switched values must also leave out1's offset where it is (the servo input's gate current times R_in is 27 mV at tt), or out1 drifts again after the release.

We tried the hold on copies of the settling deck, with ideal switches driven by a source in time, before building any switch:

- R2 (the pseudo-resistor across C2) shorted during the search: out1 stays at vref, but the servo's integrator keeps running on its input offset, so the sink's gate drifts and out1 went to the rail at the release.
- R_in shorted with this commit's servo: out1 went to the rail at the release, since the 33 mV that the inverting input's gate current sets across R_in has to build up again through R_in itself.
- With R_in shorted, C_int couples the sink's gate to out1 directly. That is positive feedback around C2 (a damping of −gm/C2 with gm the sink's), so a hard short of R_in is unstable with any servo, the thick-oxide one included. A hold that was already asserted at the operating point (time 0) also put the channel's op in a wrong state.

So the hold needs R_in switched to about 10 GΩ rather than shorted (far above the 23 MΩ of 1/gm of the servo's input), with 6 to 8 pF more of C_in switched in for damping. It must be asserted only after reset is released, and it needs a logic output that outlasts done while the clock still runs, with longer clk_cycles in the benches. None of this is built. The thick-oxide servo (attempt 13, schematic, same bench) settled in 7.4 s at tt (out1 in 2.2 s, stage 2's pseudo-resistor setting the rest) and 1.7 s at fast_hot (out1 in 1.3 s).

## Thick-oxide servo (not kept)

The specification builds the channel from sg13_lv MOS, cap_cmim and rppd ("alacortexamp specification", second paragraph). Thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos) are outside that list, so neither this servo nor stage 2's thick-oxide pair can come back, and attempts 13 to 19 below, which used them, show what such devices would give and not a way open to this design.

The servo amplifier's share of the noise is its input noise times the sink's gm, so it falls with the inverting input's area. An lv PMOS input cannot grow, because its gate current flows through R_in and moves out1 (section DC path). We built a servo with thick-oxide NMOS inputs, whose gate current is below a fA, and ran it in the channel with stage 2's thick-oxide pair (stage 2 notes). It met the noise row at every corner with stage 1 drawn and extracted, and it is not in this commit, for the three reasons below.

| Device | Size | Reason |
|---|---|---|
| Inputs XAP, XAN | sg13_hv_nmos, 4 fingers of 10/4 µm (160 µm² each) | 1/f noise, no gate current through R_in |
| Tail reference and tail | lv NMOS 2/40 µm diode on 3 nA from XAT, and a 2/40 µm tail | atail 0.1 V above vss at slow_cold |
| Mirror load | lv PMOS 4/40 µm | 160 µm² for 1/f |
| Sink | sg13_hv_nmos 0.3/100 µm, source one PMOS diode below vref | no gate tunnelling (first reason below) |
| Source level sink | lv NMOS 2/80 µm on the tail reference, 1.5 nA | |

Calibrate with stage 1 extracted (`signoff run signoff/alacortexamp.toml` on the working tree of this design, not committed):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Noise, 1 to 200 Hz | 4.96 µV | no op | 5.95 µV |
| Noise, 8 samples | 4.83 to 5.03 µV (7 of 8) | 4.44 to 4.54 µV (samples 1, 3 and 6) | 5.91 to 5.99 µV |
| fH after calibration, 8 samples | 183.8 to 204.2 Hz (7 of 8) | 188.0 to 200.1 Hz (samples 1, 3 and 6) | 180.4 to 206.2 Hz |
| out1 − vref at the latched code | −3.7 mV | | −11.6 mV |
| Gain of a 20 Hz, 1 mV tone (function) | 46.38 dB | | 44.88 dB |

The servo's share of the budget fell from 2.22 and 2.87 µV to 0.86 and 0.90 µV at tt and fast_hot (`channel_noise` at codes 6 and 3, schematic, with stage 2's old pair).

- Latched state. With an lv sink (0.15/100 µm), calibrate at fast_hot with stage 1 extracted (attempts 13 and 14) found the operating point of code 3 with out1 at 55 mV (gain 8.68 and 8.73 dB), the sink's gate at 1.27 V and its source 10 mV above vref. The sink's gate tunnelled 1.30 nA into its source and 1.29 nA into the summing node, and its channel passed the same 1.3 nA on from the summing node, so the source level sink's 2.6 nA came from the gate and none from the diode. The sink then had no drain-source voltage left to pull the summing node down. A 2 s transient from that point, with a 20 nA pulse into the gate for 30 ms, stayed there, so it is a second stable state and not an artefact of the op. A source level sink of twice the servo's tail removed it at this point but lost other operating points (attempt 15). The thick-oxide sink has no gate current, and the operating point of the same run came out in regulation (out1 11.6 mV below vref). Its gate then sits 0.3 to 0.55 V above its source, and the servo's output must reach about 0.9 V at slow_cold.
- Settling of the tone. After calibration at fast_hot, out1 rose by about 100 mV over the function bench's three periods (+40, +82 and +101 mV in the mean of each period, `measure stages`) and out2 went down with it by the gain of stage 2, so the tone met stage 2's floor and its gain fell to 44.88 dB. The search changes the code from 8 to 3 at fast_hot, and the input pair's gate current falls with the tail current. The sink's source level follows the code through its 1.5 nA and rose by 15 mV, which cut the sink's current but not by as much as the gate current fell. The lv servo of 247d9a4 adds a step of its own: its input offset moves by −8 mV with the code (integ − vref from −13.3 to −21.2 mV), and the integrator carries that to the sink's gate within 1 ms, so the sink's gate-source voltage falls by 23 mV in all, and out1 moves by only 20 mV. That step is a property of the lv inputs and not a design choice. These traces come from a copy of the function bench that saves the servo's nodes (fast_hot, schematic, with the lv sink), not kept. A servo that keeps out1 within 1 mV of its level across a change of code needs the hold of section "Settling after calibration". A capacitor from a node that steps with the code into integ would give the thick-oxide servo a step of its own (the integrator keeps that charge on C_int), but the step the sink needs changes in size and sign between the corners, and the capacitor would bring the bias line's noise into the loop, so we did not try it.
- Operating points. The slow_cold nominal run, 6 of 24 mismatch runs (tt sample 5 among them) and the model bench at slow_cold found no operating point. With the lv sink, tt sample 1 converged at gminfactor = 10 and not at 1.1. Doubling the source level sink, against the latched state, made that point fail at every step factor tried (1.3, 2 and 10).

The lost operating points are not the thick-oxide servo's alone: stage 2's pair of thick oxide with 247d9a4's stage 1 (attempt 18) lost 5 of 8 slow_cold samples and the model bench's stage 1 deck at slow_cold. On that deck, ops found from scratch at a fixed shunt on every node converged in regulation from 1e-8 down to 1e-15 S (out1 23 mV below vref, out2 4 mV above vref2 at 1e-15 S) and failed at the sign-off shunt of 1e-16 S. With the shunt at 1e-15 S (rshunt = 1e15) in copies of the failing runs, the model deck and slow_cold samples 2 and 7 converged, samples 4, 5 and 8 still lost their small-signal ops, and attempt 14's tt sample 1 converged. The fast_hot latched state was found at both shunts. A shunt of 1 fS is 0.2% of the smallest pseudo-resistor conductance, so it would be a fair setting, but it does not get every point through, and it stays at 1e-16 S.

The attempts on this servo are numbered 13 to 17 in the section "Noise budget".

## Third design (not kept)

We built and drew a third stage 1 for the noise row, following the plan's "Second revision: the noise budget". It is not in this commit, because the channel's output did not settle after calibration: at fast_hot the function bench's tone met stage 2's swing limit and the tone's gain fell to 43.6 dB with stage 1 drawn (21.3 dB on the schematic without the leakage device), against 45 dB. Its sizes and the notes below are the record for the next attempt.

### OTA

The third design kept the folded cascode and put a PMOS cascode on each input device, so its drain sits at the gate's level and the gate current has one sign at every corner.

| Item | Value | Reason |
|---|---|---|
| Bias | diode of 10 units (4/8 µm) on ibias | 12 nA a unit at code 8, four times the area of 2/4 µm for 1/f |
| Tail | 12 units, 132 nA into the pair at code 8 | the wide pair has more Gm a nA than 40/15 µm, so one unit fewer keeps code 8 near 200 Hz |
| Input pair | 8 fingers of 10/7.5 µm a side (600 µm²), wells at the tail | 1/f noise, low Vsg and gate current |
| Input cascodes | 24/4 µm in 6 fingers, wells at their sources | drains within 20 mV of vref at every corner |
| Cascode bias | a 10/7.5 µm finger and a 4/4 µm cascode, both diode-connected from the tail, on a 12 nA sink unit | vcas follows the input common mode, so the replica in the sensor gets it too |
| Folding sinks | 7 units of 1/80 µm a side (84 nA) | gm/ID near 10; larger units slowed vbn (below) |
| Cascode branches | 18 nA; NMOS cascodes 2/8 µm, PMOS 2/4 µm | L of 8 µm for the DC gain at fast_hot |
| PMOS mirror | 2 fingers of 4/20 µm | 160 µm²; a larger mirror slows the replica |

Gate current of the inverting input and the levels that the cascodes set (`stage1_op` with three more probes, stage 1 alone at 120 nA, schematic):

| Corner | Gate current | Drain − vref | vcas | Tail | Fold node |
|---|---|---|---|---|---|
| tt | 12.6 pA | −16 mV | 0.31 V | 0.85 V | 0.22 V |
| slow_cold | 4.9 pA | −13 mV | 0.19 V | 0.86 V | 0.26 V |
| fast_hot | 34.4 pA | −20 mV | 0.46 V | 0.82 V | 0.18 V |

The net current leaves the gate at every corner, as the one-device runs of the plan's table predicted (5 to 39 pA). The tail keeps 0.22 V at slow_cold (1.08 V). `signoff sim signoff/ota_fc.toml ota_gain --schematic`: 74.9, 75.0 and 72.7 dB at tt, slow_cold and fast_hot, where the 2/4 µm NMOS cascodes gave 71.7 dB at fast_hot.

The bias lines vbn and vcp follow the code, and the replica in the sensor is this same cell, so each trial of the search must find them settled. Sinks and bias units of 2/160 µm (four times the area at the same W/L) cut their noise by 17% but put about 60 pF on vbn, driven by one 12 nA diode. The replica then read trial 2 (code 4 after code 8) about 7% high, and the tt samples calibrated to 174.7 to 212.8 Hz with the nominal at 190.5 Hz. With 1/80 µm units the nominal is 198.6 Hz and the samples 191.1 to 212.0 Hz. A 1:1 reference of 2/160 µm units at 84 nA kept vbn fast, but the OTA's gain at fast_hot fell to 72.0 dB. Units of 1/160 µm (same area, stronger inversion) left two of eight slow_cold samples 10 to 25% low in Gm, from sinks at the edge of saturation.

### DC path

The servo, R_in and the integrator stayed. A PMOS of 10/40 µm at Vsg = 0 from the summing node to the sink's source level, with its well on the summing node. It passes about 27 pA at fast_hot, 1.5 pA at tt and almost none at slow_cold (`leak_dc`), and carries that part of the gate current without a gate to drive. The servo's noise reaches the input as the sink's gm times its input noise, and that gm follows the current that the servo's own sink carries, so at fast_hot, where the gate current is largest, the servo's share falls from 3.9 to 0.6 µV. Its well on its source keeps the body effect, and so the supply, out of its current. An NMOS pair at Vgs = 0 with its source at the same level passed 30 pA at fast_hot and 1.08 V, more than the gate current, and the servo railed.

### Noise

The channel's .noise summary by term (`channel_noise` at the code that calibrate latched, `noise v(out) vin dec 20 1 200 1000`, then `python3 -m alacortexamp.measure --dir RUN budget`, which groups the devices by term and sums their input-referred shares from 1 to 200 Hz in quadrature). Schematic of the third design's last netlist (attempt 12 below), against the plan's budget at fast_hot for C1 = 400 units:

| Term (µV rms) | tt, code 6 | fast_hot, code 2 | Plan, fast_hot |
|---|---|---|---|
| Input pair (both devices, gate term included) | 3.82 | 4.27 | 4.11 |
| of which the inverting input's gate term | 0.81 | 1.53 | 1.54 |
| DC path sink and leakage device | 0.86 | 1.77 | 1.54 |
| Servo amplifier | 1.29 | 0.60 | 1.0 |
| OTA1's other devices | 2.80 | 3.06 | 1.5 |
| Stage 2 | 3.33 | 3.58 | 0.8 |
| The rest (DC path bias, pseudo-resistors, bias, buffer, electrode) | 0.39 | 0.49 | 0.5 |
| Total | 6.01 | 6.64 | 5.0 |

The physics terms land where the plan put them: the cascode took the gate term at fast_hot from 2.35 to 1.53 µV, and the sink's shot noise is the second gate term of finding S2. The servo meets its line at fast_hot by the leakage device, which leaves the servo's own sink a few pA there. Two allocation terms miss. OTA1's other devices (folding sinks 1.7 µV each, mirror 1.3 µV each at fast_hot) are split about evenly between flicker and channel noise, so area alone buys little, and larger sinks or mirror slow the bias lines that the replica must follow within one trial (OTA section). Stage 2 stayed at its 0.15 µm² pair (doc/notes/stage2.md, where a return of its own for a 4 µm² pair is recorded).

### C1 trade

Calibrate on the schematic of attempt 12 with C1 and C2 changed together (C2 = C1/100, the half unit of 350 as one 0.5 pF cap_cmim), at tt and fast_hot (`signoff sim signoff/alacortexamp.toml calibrate --corner C --schematic --samples 0`):

| C1 | MIM of C1 and C2 | Noise, tt | Noise, fast_hot | fL, tt | fL, fast_hot | fH after calibration, tt |
|---|---|---|---|---|---|---|
| 300 units | 201,700 µm² | 6.19 µV | 7.08 µV | 0.50 Hz | 1.41 Hz | 211.0 Hz |
| 350 units | 235,300 µm² | 6.06 µV | 6.82 µV | 0.42 Hz | 1.25 Hz | 204.2 Hz |
| 400 units | 268,900 µm² | 5.98 µV | 6.65 µV | 0.37 Hz | 1.14 Hz | 197.7 Hz |

Every C1 meets the trade's fL criterion (1.8 Hz or less at fast_hot), and none meets its noise criterion (5.4 µV). C1 stays at 400 units, the lowest noise, so the 22 by 22 array is unchanged. fH after calibration rises as C1 falls because the replica does not see stage 1's load, so a smaller C1 would also need the ladder trimmed again.

### Attempts on the third design

Every attempt below is a change to the netlist of the row before it, unless it says otherwise, with `channel_noise` at fast_hot and tt on the schematic (codes 2 and 5 unless given).

| Attempt | Change | tt | fast_hot | Kept |
|---|---|---|---|---|
| 6 | cascoded pair of 8 fingers of 10/7.5 µm, cascode bias from the tail, 12 tail units | 6.04 µV | 7.84 µV | yes |
| 7 | servo inputs 16/2 µm (8 times the inverting input's area) | op at slow_cold not found | | no: out1 at −76 mV (tt) and +528 mV (fast_hot) from the inverting input's gate current through R_in |
| 8 | a PMOS diode (20/20 µm) in the sink's source to halve its gm, source level diode 2/80 µm | 5.95 µV | 7.46 µV | no: 2 of 8 slow_cold samples found no op in `stage1_op` |
| 9 | OTA1's bias units 4/8 µm, mirror 16/40 µm, sinks 2/160 µm units | 5.77 µV | 7.47 µV | bias units only (OTA section) |
| 10 | leakage sink: two NMOS 0.15/100 µm at Vgs = 0 (on 8 and 9) | 5.58 µV | 6.27 µV | no: at fast_hot and 1.08 V it passed more than the gate current and railed the servo |
| 11 | leakage sink: one PMOS 10/40 µm at Vsg = 0, well on the summing node (on 6 and 9) | 5.72 µV | 6.32 µV | yes |
| 12 | sinks and mirror back to 1/80 and 4/20 µm units, NMOS cascodes 2/8 µm (codes 6 and 2) | 6.01 µV | 6.64 µV | last tried |

Attempt 12 gives back 0.3 µV at fast_hot so that the replica follows each code within a trial (OTA section) and the OTA keeps 72 dB at fast_hot. Calibrate on the schematic: 5.98, 5.60 and 6.65 µV at tt, slow_cold and fast_hot.

### Layout

Both cells were drawn to attempt 12 by layout/stage1.py: ota_fc 397.5 by 89.1 µm (35,398 µm²), DRC clean, LVS matched and 74.91, 74.98 and 72.88 dB of DC gain, and stage1_feedback 702.2 by 819.2 µm, DRC clean but for MIM.gR, LVS matched, C1/C2 99.89 to 99.90, and the planted fault layout_c1 still failing LVS. Extracted, the tt calibrate ran (code 6, 193.5 Hz, 2.1% below the schematic). At fast_hot out1 sat 490 mV above vref. The drawn OTA's netlist with `pre_layout=1` gave −1.1 mV and with `pre_layout=0`, as Magic writes it, +497 mV, so the kit's post-layout device setting lowers the pair's gate current, and the leakage device, sized on the schematic's 34 pA, then passes more than the gate and rails the servo.

### Why it was not kept

`bench/dev/settling.sp` runs the calibration from the operating point, then 30 s with 5 ms steps, and takes the final level from the operating point at the latched code. `python3 -m alacortexamp.measure settle` reports the time from reset release until out, out1 and out2 stay within 1 mV of their final levels. On the schematic of attempt 12 (`signoff sim bench/dev/dev.toml settling --corner C --schematic`):

| Corner | Code | out | out1 | out2 |
|---|---|---|---|---|
| tt | 6 | 18.3 s | 9.8 s | 18.3 s |
| fast_hot | 2 | 27.1 s | 25.1 s | 27.1 s |

This is far above 1 s. The cause is the step of the input pair's gate current when the search moves the tail current from code 8 to the latched code: the gate current follows Vsg, about 2 pA of 12.6 pA at tt. At that moment the servo's sink still carries the old current, and the difference flows through the pseudo-resistor across C2 (R·C2 about 0.6 s at tt), so out1 moves by up to 240 mV at tt over the next second. The servo then takes it back along its slow pole. With the proportional path and R_in, its loop has a fast pole near k·gm/C2 + 1/(R·C2) (about 4 rad/s at tt, which sets fL) and a slow one near gm/(R_in·C_int) divided by that, about 0.2 rad/s, so the last 20 mV take seconds. The second design moved out1 by about 50 mV the same way, since its 40/15 µm pair's gate current moved less with Vsg.

A linear servo cannot settle to 1 mV within 1 s without pushing fL toward 2 Hz. The mend has to hold the loop fast while the code changes: during the search and a few cycles after done, R_in and the pseudo-resistor across C2 switched to about 70 GΩ and 1 GΩ (ω0 near 180 rad/s, damped), released once the sink carries the new current. That needs a signal from the logic that outlasts done and switches in stage 1's feedback cell, and the switched values must not move out1's offset (the servo input's gate current times R_in is 27 mV at tt), or out1 drifts again after the release.

On top of this, the channel's small-signal operating points were found less often. On the schematic, 1 to 3 of 8 slow_cold samples lost the op of a small-signal pass in each netlist state, against none for the second design, and with both cells drawn the nominal slow_cold run lost it too. The gmin path of section "Gmin path on the mismatch samples" passes or fails on small differences between netlists.

What the next attempt needs, in order: a hold of the servo during and after the search (above), the leakage device sized against the extracted gate current with margin at every corner, and an operating point found on every sample.

## Other benches

Stage 1 extracted, `signoff run signoff/alacortexamp.toml` of 491ec0c in the working tree:

| Bench | Corner | Figure |
|---|---|---|
| stability | tt, codes 0 and 15 | pm1 91.5 and 91.8 deg, pm2 81.0 and 81.7 deg |
| stability | slow_cold, codes 0 and 15 | pm1 91.6 and 92.0 deg, pm2 82.5 and 83.3 deg |
| stability | fast_hot, codes 0 and 15 | pm1 91.7 and 91.7 deg, pm2 78.9 and 79.3 deg |
| psrr | tt, slow_cold, fast_hot | 77.2, 75.8 and 79.7 dB |
| thd | tt | 0.07% (0.25% at slow_cold and 0.09% at fast_hot, the row thd_pct_corners) |
| function | tt, slow_cold, fast_hot | 46.57, 46.53 and 46.52 dB; 3.90 µW and code 7 at tt |

THD at fast_hot was 1.40% on 980d0c4, where out1 still moved by about 30 mV over the tone after calibration. With the DC path of attempt 27b out1 settles in 0.98 s at fast_hot (section "Settling after calibration"), and the thd bench gives 0.09%.

None of these runs shows a transient operating point.

## Open issues

- noise_uvrms is met at every corner with stage 1 extracted (4.87, 4.39 and 5.66 µV, and 5.81 µV at ff, 70 C and 1.08 V, `signoff run` of 491ec0c), with 3% of margin at that crossing, and 5.77 to 5.93 µV on its 8 samples (`signoff sim signoff/alacortexamp.toml calibrate --corner fast_hot --at vdd=1.08 --samples 8` on 491ec0c). The row rests on the servo's leak device and on attempt 27b's larger servo input.
- The latched state of the DC path (section DC path): a 6 nA pulse did not latch the netlist of 247d9a4, a stronger one was not run, and neither was rerun with the leak device XSL. Recovery from that pulse took seconds.
- Settling after calibration: the output takes 9.0 s at tt and 25.1 s at fast_hot to stay within 1 mV (within 2 mV from 8.2 and 1.4 s) on 491ec0c (section "Settling after calibration"). The rows hold from the operating point, and a tone clips while the output settles. The mend, a hold of the loops during and after the search, is not built.
- Large-signal drift with stage 2's 0.15/1 µm lv pair of 41892bb, traced (`signoff sim signoff/alacortexamp.toml function --corner tt,fast_hot --samples 0 --at ain=0,0.25m,1m`, then `python3 -m alacortexamp.measure --dir RUN stages` on each run folder, which fits the fundamental and the offset of each stage about its reference in each of the tone's three periods from stages.dat; sources of 41892bb. The runs at ain = 0 print no tone gain, since the function post finds no input tone). Two effects, neither of them stage 1's. (1) The mean drift is the channel settling after calibration, and it is there without the tone: with ain = 0, out1 − vref goes from −30.3 to −54.0 mV and out2 − vref2 from −15.1 to +34.0 mV over the three periods at tt (−24.2 to −44.7 and −29.2 to +9.1 mV at fast_hot), against −31.8 and +13.8 mV at the operating point of the latched code. So 150 ms after calibration the channel has not settled to its operating point; the slow poles are the servo's and stage 2's pseudo-resistor (fL2 about 0.1 Hz). (2) The fall of the tone is stage 2 compressing: out1's amplitude holds (96.6, 97.5, 97.5 mV at tt; 96.8, 97.8, 97.8 mV at fast_hot), while out2/out1 falls from 2.14 to 2.09 at tt and from 2.03 to 1.83 at fast_hot over the periods with ain = 1 mV (about ±200 mV at out2). With ain = 0.25 mV it stays at 2.15 at tt and goes from 2.13 to 2.11 at fast_hot. The stage 2 notes trace it to the pair's headroom while out2's mean follows out1's settling ("Open issue: compression at the 1 mV tone" and "Attempt: a pair of thick oxide"). The function row still holds (45.35 dB at fast_hot against 45), and THD at tt is 0.10%. The bench's tone starts 0.3 ms after calibration ends, so its gain includes the settling; the specification sets no settling time.
- Operating point margin. Every op still rests on one gmin path whose servo returns from its rail near a shunt of 1e-12 S. itl2 = 1000 got every point through (96 op-only points and 33 calibrate runs), and itl2 = 500 missed one of 96. An R_in that carries the shunt's pA without saturating would remove the return, but every such element tried so far failed in other ways (section Attempts). With the step factor at 1.1 (section Step factor) two of 192 ops at slow_cold and fast_hot mismatch points find no op (slow_cold, 1.32 V, sample 5, codes 0 and 6), and with ngspice's factor of 10 one other does; no CI run meets them. With stage 2's thick-oxide pair and XGL, whose devices moved the later instances' draws, `signoff sim bench/dev/dev.toml op_codes --corner slow_cold --samples 8 --at vdd=1.32` found 31 of 32 ops: sample 5 converges at every code, and sample 3 at code 8 does not. The third design's netlists lost small-signal ops on 1 to 3 of 8 slow_cold samples in every state we ran.
- fh_cal_hz_mismatch is met on the 24 samples of 491ec0c (185.4 to 208.9 Hz) after the fold margin of ota_fc (sensor notes).
- `op_codes` at slow_cold and 1.32 V with the DC path of attempt 27b (on stage 2's return C5) found 31 of 32 ops: sample 3 at code 15 did not. The signoff run of 491ec0c found every op.
- The calibrate figures dcpath_pa and pseudores_pa read device currents by their schematic instance names, so calibrate prints them only with `--schematic --at probe_devices=1`. out1_offset_mv is printed in every run.

## First cut

Stage 1 is a capacitive-feedback amplifier with C1 = 100 units of 1 pF and C2 = 1 unit around ota_fc, an explicit load of 31 units of 250 fF (stage 2's C1b makes up the rest of CL) and a pseudo-resistor across C2. The netlist is split into `stage1_feedback` (capacitors, pseudo-resistor, load) and the OTA, so the stability bench can open the loop at the OTA output with the very same parts.

The first cut runs with a 2 um2 input pair and no gate-current return, with a two-element pseudo-resistor whose gate biases track the corners (see the last sections). Its operating point converges at the three corners, and stage 1 alone gives 39.7 dB at every corner. fL is met at tt and slow_cold and missed at fast_hot. Noise is not met, because the small pair has a large 1/f term. The sections below keep the history, including the return path that was tried first and removed.

### OTA (ota_fc)

| Item | Value | Reason |
|---|---|---|
| Bias | diode of 8 units (2/4 um) on ibias, tail 8 units | tail 1:1 with ibias, unit 15 nA at code 8 |
| Input pair | 4 units of 5/5 um per side, well at the tail node | small area for gate current in this first cut |
| Folding sinks | 5 units of 0.5/40 um per side, 75 nA | gm/ID near 10 so the sinks add little noise |
| Cascode branches | 15 nA, NMOS and PMOS cascodes 2/4 um | low Vds, output resistance for A0 |
| PMOS mirror | 4/10 um | gm/ID near 15 |
| Cascode bias | 15 nA branches, stacked replica diodes; PMOS mirror Vds from a 0.15/100 um triode device | mirror Vds 0.125 V (tt) to 0.136 V (slow_cold) |

The input-pair well is tied to the tail node, not to inp. With the well at inp the source junction is forward biased by about 0.28 V and carries 9 pA at tt and 110 pA at fast_hot (900 um2 device). That current would flow into the gate-current copy in stage 1 and load the sensor ladder.

Figures from the OTA alone (`bench/dev/ota_gm.sp`, inn driven, out held at vref, 120 nA, with the OTA of the first cut):

| Corner | Gm | Gm 3 dB | Tail node | Fold nodes | Mirror Vds |
|---|---|---|---|---|---|
| tt | 1.76 uS | 317 kHz | 0.879 V | 0.250 / 0.245 V | 0.125 V |
| slow_cold | 1.92 uS | 348 kHz | 0.888 V | 0.294 / 0.290 V | 0.136 V |
| fast_hot | 1.53 uS | 281 kHz | 0.850 V | 0.198 / 0.191 V | 0.136 V |

Gm at tt is 25% above the 1.4 uS target (gm/ID 29), so fH would be near 250 Hz. A longer input unit at the same area lowers gm/ID and is the planned change.

### Gate current of the input device

One-device operating points (60 nA, gate 0.6 V, drain 0.25 V unless stated) gave the gate current that reaches the summing node:

| Device | Well | tt | fast_hot | slow_cold |
|---|---|---|---|---|
| 30/30 um (900 um2) | at gate | 43 pA | 92 pA | 21 pA |
| 30/30 um | at source | 72 pA | 143 pA | 38 pA |
| 20/20 um | at gate | 18 pA | 37 pA | 8.9 pA |
| 20/10 um | at gate, drain 0.15 to 0.45 V | 3.8 to 5.8 pA | -5.6 to 12 pA | 1.9 to 2.7 pA |
| 20/5 um | at gate, drain 0.15 to 0.45 V | 0.1 to 2.1 pA | -6.5 to 3.5 pA | 0.5 to 0.9 pA |

Negative values flow into the gate. Two facts follow:
- A 900 um2 pair gives 43 pA at tt, so its shot noise alone is about 5.7 uV rms through 100 pF. The 900 um2 plan does not fit the 6 uV row, and the area must come down to a few hundred um2.
- Below about L = 10 um the gate-drain overlap current flows into the gate and wins at fast_hot, so the net current changes sign with the corner and the drain voltage. A return path that can only sink then fails at fast_hot.

### Pseudo-resistor

Two PMOS elements of 0.15/10 um in parallel, opposite in direction, wells on a. The gate of the element that conducts from a to b follows b through a PMOS follower, and the other gate follows ref, each about 0.2 V above (1 nA followers, gates at 0.798 V for ref = 0.6 V at tt). Ports are `pseudores a b ref vbp vdd vss`, with a on the node that stays at ref (the summing node), vbp the PMOS gate of the stage bias diode.

The DC sweep of the pseudo-resistor alone (R at 0 V and +/-0.1 V at three corners) has not been run yet.

### Gate-current return

A half-size copy D of the inverting input half runs at the same current density. A small PMOS-input servo amplifier holds the copy gate at vref through an NMOS sink N1, and N2 (two units of N1, drain on the summing node) draws twice the copy gate current out of the summing node. N1 and N2 have their sources on the copy drain node (0.24 V), because an NMOS of 0.15/20 um already leaks 2 pA at Vgs = 0.

Power-up transient, 200 ms, code 8 (bench stage1_op):

| Corner | Input gate current | Return current | Copy gate | out at 200 ms |
|---|---|---|---|---|
| tt | 1.91 pA | 1.95 pA | 0.5998 V | 0.667 V, still moving |
| slow_cold | 1.34 pA | 1.60 pA | 0.5405 V | 0.638 V, still moving |
| fast_hot | -5.2 pA | 2.7 pA | 0.446 V (servo at its rail) | 0.771 V |

The return matches to 2% at tt and 19% at slow_cold. At fast_hot the input gate current flows into the gate, the copy cannot source it, and the servo saturates.

### Failures met

- Fixed-gate pseudo-resistor. With both element gates at vref + 0.2 V, an element whose source is the summing node (held at vref by the loop) can pass at most its leakage, about 0.1 fA at tt. The operating point went to out = 0.09 V. Fixed by referring the gate of the a-to-b element to b.
- Source-connected return sink. A PMOS sink with its source on the summing node has a conductance of Ig/(n UT), about 30 pS, against about 0.01 pS for the pseudo-resistor. The DC feedback factor fell to about 3e-4 and the output railed. Fixed by a drain-connected NMOS sink (N2).
- DC operating point. With gmin = 1e-15 the .op of stage 1 fails gmin and source stepping and falls back to a transient operating point with the servo at its rail. Nodesets, rshunt = 1e15 and more steps did not help. The figures above therefore come from a power-up transient, and the .ac, .noise and loop-gain benches are not yet run.

### Open issues

- Output offset. The residue between the input gate current and the return flows through the pseudo-resistor. With the elements 0.2 V off, the tt leakage is near 0.1 fA, so even 0.04 pA of residue needs out to move by nearly 0.2 V before one element conducts. The limits of 1 TOhm at fast_hot and 0.3 pA of residue together imply this offset at tt. A gate bias that tracks the element leakage over the corners, or a return that is far more exact, is needed.
- Sign of the gate current at fast_hot. A longer input unit (L of 10 um or more, drain near 0.25 V) keeps the gate current out of the gate at every corner, at the cost of more current and shot noise.
- Not run: .ac (gain, fL, fH at three corners and codes 0, 8, 15), pseudo-resistor DC sweep, .noise, loop-gain phase margin.

### Second cut: small pair and a tracking pseudo-resistor

The return path above was removed. Its servo never converged at gmin = 1e-15 and could not source current at fast_hot. The first cut instead keeps the input gate current near 0.1 pA with a 2/1 um input device, so the pseudo-resistor alone can carry it.

One-device sweeps (60 nA, gate 0.6 V, source swept, drain 0.25 V, well at source, `bench/dev/input_gate_current.sp`) gave the gate current out of the gate:

| W/L (um) | tt | fast_hot | slow_cold | gm/ID at tt |
|---|---|---|---|---|
| 1/1 | 0.10 pA | 0.06 pA | 0.05 pA | 26.6 |
| 2/1 | 0.12 pA | -0.10 pA | 0.07 pA | 28.7 |
| 4/2.5 | 0.55 pA | 0.44 pA | 0.30 pA | 28.0 |
| 8/10 | 7.1 pA | 13.6 pA | 3.7 pA | 24.9 |

With the follower-biased pseudo-resistor of the first cut, the 2/1 pair worked at tt (39.7 dB, fL 0.6 Hz, out 0.24 V below vref) and fast_hot (fL 3.9 Hz). At slow_cold the element needed more than 0.4 V across it to pass 0.07 pA and the output railed at 0.13 V (gain 30 dB). A gate held at a fixed offset from a terminal cannot serve both ends, because the element's leakage moves by two decades over the corners.

The pseudo-resistor now biases its element from a translinear loop. Vsg(E) = Vsg(A) - Vsg(B) + Vsg(C) with A and C wide diodes and B a narrow follower, every device a weak-inversion PMOS of one length with its well at its source. The threshold and the slope cancel, so the element saturates at a fixed fraction of a 3.75 nA bias current. Attempts, from the pseudo-resistor DC bench (`bench/dev/pseudores_dc.sp`, a held at 0.6 V, b swept) at tt / fast_hot / slow_cold, saturation current at 0.1 V:

| Attempt | Change | Saturation current | R at 0 V (fast_hot) |
|---|---|---|---|
| 1 | A, C 70 um of 10/4, B and E 0.5/4, NMOS sinks 1/4 | 3.2 / 9.4 / 1.4 pA | 3 GOhm |
| 2 | B and E 0.15/4 | 0.09 / 1.4 / 0.011 pA | 21 GOhm, tracking lost |
| 3 | all units 1/4, A and C 137 um | 2.5 / 4.8 / 1.6 pA | 6 GOhm |
| 4 | NMOS sinks 0.5/40 (1/4 sinks leak at fast_hot, where the lv NMOS sits near Vgs = 0) | | |
| 5 | A, C 16 units of 10/4, B and E 1/4, 3.75 nA, sinks 0.5/40 | 0.41 / 1.1 / 0.27 pA | 23 GOhm |

The early runs of attempts 1 to 3 fed vbp from a diode one eighth the real size, so their absolute levels are high by about 4 times. Attempt 5 is in the netlist. A floor of about 0.25 pA at fast_hot and zero bias comes from the element's own gate leakage, and it keeps fast_hot at about three times tt.

Stage 1 alone (`bench/dev/stage1_ac.sp`, in driven directly, 2 pF on out for C1b, ibias from a bench sink):

| Corner | ibias | Gain | fL | fH | out (vref) | Pseudo-resistor current |
|---|---|---|---|---|---|---|
| tt | 80 / 120 / 155 nA | 39.77 dB | 1.15 / 1.49 / 1.78 Hz | 168 / 244 / 307 Hz | 0.590 V (0.6) | 0.12 pA |
| slow_cold | 80 / 120 / 155 nA | 39.76 dB | 0.67 / 1.00 / 1.28 Hz | 170 / 246 / 308 Hz | 0.531 V (0.54) | 0.08 pA |
| fast_hot | 80 / 120 / 155 nA | 39.73 dB | 9.8 / 8.8 / 8.3 Hz | 169 / 241 / 301 Hz | 0.667 V (0.66) | -0.58 pA |

At fast_hot the input gate current reverses to -0.58 pA (into the gate) and flows in the element's exponential direction, so fL is 8.8 Hz. The 20 Hz gain of stage 1 falls by 0.56 dB there.

### Open issues after the second cut

- fL at fast_hot, 8.8 Hz against 2 Hz. The gate current of the input pair and the element's own gate leakage at fast_hot set it. A second element biased from the output side, a smaller element gate, or C2 = 2 pF with C1 = 200 pF are the candidates.
- Noise. The 2 um2 pair is far from the 900 um2 that the noise budget assumes, so 1/f noise dominates. The DC path for the gate current of a large pair is still the open design problem of this stage.
- The replica in the sensor shares the small pair, so its offset (a few mV against a 30 mV step) spreads the calibrated fH under mismatch.

### Rules for the DC path still to be built

- The path must carry the input pair's gate current with at most 0.3 pA left through the pseudo-resistor at every corner, and the sign of that current changes between tt and fast_hot for a short input device.
- Its own shot noise counts in the noise budget. A matched dummy with a 1:1 mirror adds about 3.8 uV rms at 6 pA, which breaks the 6 uV row. A dummy with four times the gate current and a 4:1 mirror adds about 2.7 uV, and the input area has to be chosen again with that figure in the budget.

### Third cut: two elements in series

The single element conducts exponentially once out rises a few UT above the summing node, which gave most of the 1.13% THD of the channel (a linear 200 GOhm in its place gave 0.13%) and most of fL at fast_hot, where the input gate current reverses. The pseudo-resistor is now two elements in series. E1 saturates from the summing node towards the middle and is biased from vref as before. E2 saturates from out towards the middle, and its translinear bias starts from a follower whose gate is on out, so the gate of E2 tracks the output without loading it. Attempts, stage 1 alone (`bench/dev/stage1_ac.sp` and `stage1_op.sp`), fL over ibias of 80 to 155 nA:

| Attempt | Change | fL tt | fL slow_cold | fL fast_hot | Offset of out at tt |
|---|---|---|---|---|---|
| 6 | two elements, E 1/4, sinks 0.5/40 | 0.64 to 1.02 Hz | 0.36 to 0.68 Hz | 4.2 to 4.4 Hz | -17 mV |
| 7 | input pair 1/1 in place of 2/1 (gate current -0.25 pA at fast_hot in place of -0.71) | 0.62 to 1.06 Hz | 0.39 to 0.71 Hz | 4.1 to 4.3 Hz | -16 mV |
| 8 | and A, C 23 units | 0.21 to 0.35 Hz | 0.15 to 0.29 Hz | 2.8 to 3.4 Hz | -42 mV |
| 9 | and E 1/8 (A, C back to 16) | 0.25 to 0.41 Hz | 0.16 to 0.32 Hz | 2.3 to 2.6 Hz | -34 mV |
| 10 | and E 1/16 | railed | 0.01 to 0.06 Hz | 1.3 to 1.7 Hz | -444 mV |
| 11 | and sinks 0.15/100, E 1/8 | 0.11 to 0.20 Hz | 0.11 to 0.25 Hz | 1.7 to 2.1 Hz | -55 mV |
| 12 | input pair 2/1, E 1/4, sinks 0.15/100 | 0.44 to 0.70 Hz | 0.27 to 0.55 Hz | 3.2 to 3.5 Hz | -26 mV |
| 13 | and E 0.5/2 | 0.46 to 0.73 Hz | 0.23 to 0.47 Hz | 2.5 to 3.3 Hz | -22 mV |

Attempt 13 is in the netlist. The NMOS sinks of the bias loops were the main cause of poor tracking: at fast_hot a 0.5/40 lv NMOS diode at 3 nA sits near Vgs = 0.1 V, below 4 UT, so its sinks run above it and the element's current rises with the product of two sink currents. The long and narrow 0.15/100 sinks keep the diode saturated. A smaller input pair or a longer element brings fast_hot under 2 Hz, but then the element's saturation current at tt falls to within 15% of the input gate current (offsets of -55 mV and more, and a rail at attempt 10), which mismatch would break. The input gate current at tt sets the floor of the element's current, and fast_hot, at about 5 times tt, sets its ceiling.

The two-element pseudo-resistor alone (`bench/dev/pseudores_dc.sp`, a at vdd/2, b swept):

| Corner | Current at b = a - 0.1 V | at b = a + 0.1 V | R at 0 V |
|---|---|---|---|
| tt | -0.31 pA | 0.35 pA | 155 GOhm |
| slow_cold | -0.21 pA | 0.22 pA | 225 GOhm |
| fast_hot | -0.92 pA | 1.50 pA | 49 GOhm |

In the whole channel (`signoff run`, calibrate) this cut gives fL of 1.11 Hz at tt, 0.62 Hz at slow_cold and 4.45 Hz at fast_hot, against 1.73, 1.02 and 9.89 Hz with the single element, and THD falls from 0.28% to 0.11%.
