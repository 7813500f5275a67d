Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults they could show. The table keeps each finding, the fix that the design carries and the test or run that covers it. A run named here is one of the benches of ``signoff/alacortexamp.toml``, or a block-level deck of ``bench/dev/dev.toml``. Rows 12 and 13 are the two cases of a second review of the plan, and rows R1 to R5 those of the review of its revision after the first cut. Rows S1 to S5 are the findings of the review of the second revision, on the noise budget of a third stage 1, which was built and not kept. Rows X1 and X2 are faults found after the corners were closed, at crossings of the supply and temperature ranges that no locked corner holds. Where no test covers a finding yet, the row says so and the item stands in ``signoff/pending``. Figures marked extracted come from runs with both stage 1 cells drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 1
     - Gate current of the thin-oxide input pair flows into stage 1's summing node, whose only DC path is the pseudo-resistor. The element then falls to n·UT/Ig, so fL rises to about 100 Hz with C2 = 200 fF, and the gate shot noise reaches about 10 µV rms through C1 = 20 pF.
     - high
     - C2 = 4 pF and C1 = 400 pF (second design). The input pair is 600 µm² a device (four 10/15 µm fingers, so the net gate current leaves the gate at every corner), and a slow servo of out1 onto an NMOS sink on the summing node carries its 10 to 30 pA, so the pseudo-resistor carries about 0.13 pA.
     - Gate current per µm² in the gm/ID tables (``make gmid``). ``calibrate --schematic --at probe_devices=1`` prints the DC path's and the pseudo-resistor's currents (18.5 and 0.134 pA at tt), and every calibrate run prints out1_offset_mv. ``calibrate`` fl_hz at every corner, extracted: 0.59, 0.31 and 1.39 Hz at tt, slow_cold and fast_hot (``signoff run`` of 491ec0c). noise_uvrms is open (R1).
   * - 2
     - One lv PMOS pseudo-resistor element is about 750 GΩ at tt but 10 GΩ at fast_hot, so fL reaches tens of Hz there. ngspice's default gmin of 1e-12 S hides the true value.
     - high
     - Two elements in series, each biased by a translinear loop of weak-inversion PMOS of one length, so threshold and slope cancel. R at 0 V is 155, 225 and 49 GΩ at tt, slow_cold and fast_hot, where a fixed gate offset moved it by two decades. gmin is 1e-15 in the ``[spice]`` options of every run.
     - ``bench/dev/pseudores_dc.sp`` at the three corners (current at 0 V and ±0.1 V). ``calibrate`` fl_hz at fast_hot, extracted: 1.39 Hz, and 1.38 Hz at the fast-hot-at-1.08 V crossing (``signoff run`` of 491ec0c).
   * - 3
     - An .ac or .noise after the transient recomputes the operating point with the logic back in reset, so fH is that of code 8. A free-running bench clock through the 150 ms tone costs 10 to 35 CPU-minutes a run.
     - high
     - ``bench/hookup.inc`` puts the latched state on the logic's inverter inputs for the small-signal passes (``acmode``), and ``calibrate`` prints ``code_ac`` read from the bias block's code pins beside ``code``. The bench clock is a burst of 40 cycles, then held low, and the tone runs with a 20 µs maximum step. ``function`` prints ``done`` at the end of the tone.
     - ``calibrate`` at every corner prints code and code_ac. The CPU time of each bench is recorded in ``doc/notes/benches.md``.
   * - 4
     - The SAR keeps the largest code that does not trip, so quantization is 0 to −1 step, not ±½ step. With the replica's offset this stacks to −12.5 % of fH at fast_hot.
     - medium
     - The ladder's VTH/ΔV carries half a step more. The replica is the stage 1 OTA with its full-size input pair.
     - ``fh_cal_hz_mismatch`` (8 samples). ``calibrate`` prints fH at the chosen code and at the next one (fh_next_hz). With the 600 µm² pair and a quarter of the ladder step on the replica, the eight samples give 179.9 to 207.8 Hz (extracted).
   * - 5
     - A settling time taken against the run's own final current passes a bias that never starts.
     - medium
     - ``bench/startup.sp`` compares the final current with the beta multiplier's own equation at the corner and prints the run's length when they differ by more than 10 %.
     - The planted fault ``tests/faults/startup_dead.patch`` must fail startup_us. The clean design runs at every corner with ramps of 10 µs and 1 ms.
   * - 6
     - A planted fault of C_S drawn as 16 units moves the model and the transistors alike, so the model's agreement row cannot catch it.
     - high
     - The model's fault is a wiring slip in ``ip/channel.spice`` (stage 1's ibias taken from a fixed bias output), which no block simulation sees.
     - The planted fault ``tests/faults/model_ibias.patch`` (stage 1 on the fixed buffer line) must fail model_fh_error_pct; it gave 42.8 to 48.2 % against 8 % (``doc/notes/model.md``). The model bench's block simulations bias ota_fc from the bias block alone, so they do not see the slip.
   * - 7
     - The headroom table used 0.37 V for a weak-inversion lv PMOS, while the slow corner at 0 C gives about 0.42 V. The tail then has 0.12 V and the buffer's source 10 mV.
     - medium
     - Levels use 0.42 V, VREF2 = 0.6·VREF, a buffer in deep weak inversion, and the replica's inputs at VMID ± ΔV/2 from the calibration ladder, so both OTAs share one common mode.
     - ``function`` at slow_cold. The crossings outside CI (``bench/dev/crossings.toml``) calibrate inside the limits. The sensor's shift over the supply was mended and is kept as the row fh_cal_hz_supply (tt at 1.08 and 1.32 V). The .op of Vds − Vdsat of every tail at the positive peak is not run yet.
   * - 8
     - 1/f noise cannot meet its share with Cin ≤ 1 pF: the kit's PMOS flicker coefficient needs about 630 µm² a device.
     - medium
     - C1 = 400 pF tolerates the 600 µm² pair's input capacitance. The row is met at slow_cold (5.70 µV) and missed at tt (6.32 µV) and fast_hot (7.72 µV), extracted (.ci/run of 0eb7968), open in ``signoff/pending``.
     - ``bench/dev/input_noise.sp``, the input device alone. ``bench/dev/channel_noise.sp``, the channel's .noise summary by device at three corners (table in ``doc/notes/stage1.md``). ``calibrate`` noise_uvrms at every corner.
   * - 9
     - The model's fH from Gm and the cap ratios alone leaves out β and the effective load, about −8.6 %.
     - medium
     - The model takes β and the effective load from stage 1's own loop-gain run.
     - ``model`` at every corner prints the model's β and CL_eff and fh_error_pct over the 16 codes: 0.68, 0.90 and 0.33 % at tt, slow_cold and fast_hot (``doc/notes/model.md``).
   * - 10
     - A stage 2 gain trim by unit count changes CL while C_S stays fixed.
     - medium
     - CL is held at 40 units of 250 fF. Any trim unit comes out of stage 1's explicit load.
     - ``calibrate`` gain_db and fh_hz at every corner.
   * - 11
     - The integration lasts the clock's low phase, so fH follows the clock's duty cycle. CI's clock is exactly 50 %.
     - medium
     - The datasheet states 50 ± 1 % as a condition of use. ``bench/hookup.inc`` has a ``duty`` parameter.
     - ``calibrate`` at tt with ``--at duty=0.48,0.52``, outside CI: code 7 and 194.3 Hz, code 9 and 209.3 Hz (notes in ``doc/notes/sensor.md``).
   * - 12
     - Gate current through stage 2's pseudo-resistor pulls its output below VREF2, by up to 170 mV at slow_cold, out of the available swing.
     - high
     - Stage 2 has a pseudo-resistor of its own (``ip/pseudores_stage2.spice``, elements 0.15/12 µm). Its input pair is thin oxide, 1/4 µm with wells on vdd, and a return of lv gates biased the other way round (XK 0.70/48 µm on a replica's Vsg, XKV on vss, a small junction trim XJ) takes the pair's gate current out of the summing node (stage 2 notes, "Thin-oxide pair with a tunnelling return"). A thick-oxide pair that drew no gate current was taken out, since the specification's devices are sg13_lv MOS, cap_cmim and rppd. The drop is judged against ±20 mV at every corner, on the nominal netlist and on the mismatch samples, by two rows of the project's own configuration.
     - ``stage2_drop_mv`` (calibrate, every corner, extracted): 1.6 mV at tt, 14.2 mV at slow_cold and 4.0 mV at fast_hot, met, and ``stage2_drop_mv_slow_hot``: −2.3 and 2.8 mV at ss, 70 C, 1.08 and 1.32 V. ``stage2_drop_mv_mismatch``: −15.4 to 15.3 mV on 20 of the 24 samples; slow_cold samples 3, 4, 7 and 8 give 26.4 to 34.7 mV, open in ``signoff/pending`` (``signoff run`` of 491ec0c).
   * - 13
     - A gate-current mirror at 6 pA adds its own shot noise, about 3.8 µV with a 1:1 mirror and a matched dummy, and breaks the noise limit.
     - medium
     - The DC path is a servo, not a mirror, so no device matches pA currents. The sink's shot noise and the servo amplifier's noise are in the noise budget (1.2 and 2.3 µV at tt).
     - ``bench/dev/channel_noise.sp`` (noise by device) and ``calibrate`` noise_uvrms at every corner.
   * - R1
     - Each part of the input device's gate current makes its own shot noise, so a 60/10 µm device at fast_hot draws 15 pA net and makes the noise of 116 pA. With C1 = 200 pF at bcs that term alone is 5.4 µV.
     - high
     - C1 = 400 units and C2 = 4 units. The pair is four 10/15 µm fingers a side, whose gate noise at fast_hot is 77 pA equivalent (``bench/dev/input_gate_noise.sp``). The attempts on the noise are recorded in ``doc/notes/stage1.md`` ("Noise budget"). With OTA1's bias units, sink diode and folding sinks given area, a leak device beside the DC path's sink and more area in the servo (attempts 20 to 22), the row is met at every corner.
     - ``bench/dev/input_gate_noise.sp`` at the three corners (gate short-circuit noise). ``bench/dev/channel_noise.sp`` at tt, fast_hot and slow_cold. ``calibrate`` noise_uvrms, extracted: 4.87, 4.39 and 5.66 µV at tt, slow_cold and fast_hot and 5.81 µV at ff, 70 C and 1.08 V (``signoff run`` of 491ec0c; 5.13, 4.48 and 5.92 µV on 980d0c4; 6.32, 5.70 and 7.72 µV in the .ci/run of 0eb7968).
   * - R2
     - The device table was taken at tt's node voltages. At fast_hot a 150/4 µm device reverses its gate current, and the net current moves 0.14 pA per mV of drain voltage.
     - high
     - L = 15 µm in 10 µm fingers, so the current leaves the gate with 5 pA of margin at a fold node of 0.15 V. The DC path does not copy the input device, so no drain voltage must match.
     - ``bench/dev/input_gate_noise.sp`` at each corner's own fold node. ``calibrate`` at the three corners and the four crossings (``bench/dev/crossings.toml``), all converged with the sink carrying the current.
   * - R3
     - A plain copy of the input device with a mirror sits with its gate near vss, draws 50.8 pA at fast_hot against 15 pA and rails the output.
     - high
     - A slow servo of out1 onto an NMOS sink on the summing node (``ip/stage1_dcpath.spice``), with the pseudo-resistor in parallel.
     - ``calibrate --schematic --at probe_devices=1``: 18.5 pA through the sink and 0.134 pA through the pseudo-resistor at tt. ``calibrate`` fl_hz and gain_db at every corner, extracted: met. On three of eight mismatch samples the operating point is not found (R5).
   * - R4
     - Stage 2's elements leak about 0.39 pA onto its summing node at fast_hot, which fixes fL2 at 1.64 Hz or more at a 20 mV drop.
     - high
     - A pseudo-resistor of stage 2's own with 0.15/12 µm elements and 8/4 µm followers: 0.093 pA on the summing node at fast_hot with the 0.15/1 µm lv pair of that time. C1b = 18 and C2b = 8 units. The pair is now 1/4 µm of thin oxide, whose gate current (0.35 and 1.25 pA at tt and fast_hot) a return of lv gates biased the other way round takes out of the summing node (stage 2 notes).
     - ``bench/dev/stage2_leak.sp`` at fast_hot (summing-node current against the pseudo-resistor's DC sweep). ``stage2_drop_mv`` and ``fl_hz`` at every corner: 4.0 mV and 1.39 Hz at fast_hot, extracted, and ``stage2_drop_mv_mismatch`` on the 8 samples of each corner: −15.4 to 34.7 mV, open at four slow_cold samples (``signoff run`` of 491ec0c).
   * - R5
     - The .ac, .noise and loop-gain benches linearise at .op, and a failed .op silently falls back to a transient operating point with the servo at its rail.
     - medium
     - ``calibrate``, ``stability``, ``psrr`` and the model bench switch the fallback off (``optran 1 1 1 0 0 0``), so a failed op stops the run. The decks' small-signal ops run at ngspice's default reltol (1e-3), since at 1e-4 the servo's op was found only by chance. Each gmin step gets up to 1000 Newton iterations (``itl2``), since the servo's return from its rail near a shunt of 1e-12 S took more than the default 50 on three extracted samples (``bench/dev/op_gmin_path.sp``, stage 1 notes). The step factor of the gmin stepping is held at 1.1 (``gminfactor``), which takes a third of the CPU of ngspice's 10 at the same rate of failed ops on mismatch draws (stage 1 notes, "Step factor").
     - ``calibrate`` at every corner, at both supply ends of tt and at the crossings: every op converged. ``stability`` at the three corners and both codes: every op converged. ``calibrate --samples 8``: 8 of 8 at each of the three corners with stage 1 extracted (``signoff run`` of 491ec0c). Outside CI, ``bench/dev/op_codes.sp`` on 288 mismatch points (8 samples, three supplies, four codes, three corners) found 286 ops before stage 2's thick-oxide pair; with the servo of attempt 21 (stage 1 notes) its slow_cold points at 1.32 V found 32 of 32 on the stage 2 of 247d9a4, and with the DC path of attempt 27b 31 of 32 (sample 3 at code 15 found none). Thick-oxide gates, which the specification's device list does not include, lost ops at slow_cold (attempts 16 and 18 of the stage 1 notes). On 491ec0c every op of ``signoff run`` was found. Stage 2's return F4d lost the op of slow_cold sample 3 at its latched code with that DC path, and F4b, which is kept, found it; an earlier draft of the thin-oxide stage 2 lost the op of ``stability`` at slow_cold and code 15 with the servo of 247d9a4 (stage 2 notes).
   * - S1
     - Filtered bias lines hold an old code. vbn and vcp follow ibias, which the code sets, and a filter slow enough to cut 1/f noise (τ ≥ 0.3 s) still holds code 8's level when a later code latches. The replica is the same cell and gets 8 cycles to settle at power-up.
     - high
     - No filter on any bias line of ota_fc. OTA1's other devices got area only where the bias lines stay fast. In the third design (stage 1 notes, "Third design (not kept)") sinks of 2/160 µm units put about 60 pF on vbn behind one 12 nA diode, the replica read the previous trial's code, and they went back to 1/80 µm. In this commit vbn is driven by a sink diode of 7 units at 84 nA (sensor notes, "Fold margin"), so the sinks are 2/160 µm units again and vbn settles about as fast as it did with 1/80 µm units on one diode. The calibrate bench can start from a supply ramp (``ramp_us``) instead of its operating point.
     - ``calibrate --schematic`` from its operating point against ``--at ramp_us=10`` (a 10 µs supply ramp) on 980d0c4: 201.53 and 201.53 Hz at slow_cold (1.08 V), 207.40 and 207.40 Hz at fast_hot (1.32 V). ``calibrate --samples 8`` with stage 1 extracted, every sample inside 176 to 224 Hz at the three corners (185.4 to 208.9 Hz, ``signoff run`` of 491ec0c). The replica's trials against the settled sensor: ``bench/dev/calibrate_trace.sp`` and ``sensor_kickback --at code=4,6,7,9`` (sensor notes, "Replica settling between trials"), not rerun since 980d0c4.
   * - S2
     - The DC path's sink carries the net gate current in weak inversion and adds 2q times it as shot noise at the summing node, a second gate term.
     - high
     - Budgeted as its own term of the channel's noise budget. In the third design the drains sat at vref, the gate's noise followed its net current (34 pA at fast_hot), and the sink with a leakage device carried that same current.
     - ``bench/dev/channel_noise.sp`` then ``python3 -m alacortexamp.measure budget`` at tt and fast_hot (stage 1 notes, "Noise budget"): on 980d0c4 gate term 1.22 and 2.38 µV, sink with its leak device 1.15 and 1.40 µV; on the third design gate term 0.81 and 1.53 µV, sink and leakage device 0.86 and 1.77 µV. ``calibrate`` noise_uvrms at every corner: 4.87, 4.39 and 5.66 µV, met (``signoff run`` of 491ec0c).
   * - S3
     - A low-pass between the servo and the sink cannot cut the amplifier's noise without taking the loop's phase margin from 71° to about 17°.
     - high
     - No filter in the servo loop. A PMOS leak device of 3/40 µm at Vsg = 0 (XSL) carries a fixed part of the gate current where it is largest, at fast_hot, so the servo's own sink carries less and its gm, which scales the servo's noise, falls; it is sized against the extracted gate current and passes at most 41% of the smallest at fast_hot (the third design's 10/40 µm device, sized on the schematic, passed more than the extracted gate and railed the servo). The servo's non-inverting input and tail got area. The servo's share was 2.10 and 1.60 µV at tt and fast_hot on 980d0c4, against 1.0 µV in the plan. Its inverting input can grow only a little, since its gate current through R_in moves out1: at 3/3 µm with the source level diode at W/L 0.1 (attempt 27b) the servo gives 1.76 µV at ff, 70 C and 1.08 V, and 4/4 µm lost operating points. A PMOS diode in the sink's source that met 1.0 µV lost operating points at tt and slow_cold. A servo with thick-oxide inputs took the share to 0.90 µV, and it is outside the specification's devices (stage 1 notes, "Thick-oxide servo (not kept)").
     - Servo share from the budget (stage 1 notes). ``calibrate`` fl_hz and fl_hz_mismatch at every corner. On the third design the channel's response from ``calibrate`` (ac.dat) rose to midband with no peaking below 10 Hz at tt and fast_hot, and its settling, which the leakage device slowed at fast_hot, is in the stage 1 notes.
   * - S4
     - The C1 trade ignored the low cut-off: at 250 units fL reaches about 2.3 Hz at fast_hot.
     - high
     - The trade ran at 300, 350 and 400 units with fL at fast_hot as a pass criterion (1.8 Hz or less) and C2 at a ratio of 100, on the third design's schematic.
     - Trade table in the stage 1 notes ("C1 trade", ``calibrate --schematic`` at tt and fast_hot with C1 and C2 changed): fL 0.50 and 1.41 Hz at 300 units, 0.37 and 1.14 Hz at 400. No C1 met 5.4 µV at fast_hot, so C1 stays at 400 units.
   * - S5
     - The 500 Hz range as planned fails: scaling OTA1's tail alone by 5/2 overloads its sinks, and Gm rises slower than the current, which the replica would not see.
     - high
     - Open: the 500 Hz range is not built. The plan now scales OTA1's tail and folding sinks together with the replica's and switches C_S from 10 to 25 units.
     - Open. To be covered by ``calibrate`` in the 500 Hz range at every corner and on the mismatch samples, and ``stability`` at codes 0 and 15 in that range.
   * - X1
     - Stage 2's junction-leak return took 0.2 pA too much at ss and 70 C: gain 39.45 dB.
     - high
     - A return of lv gates that track the pair, the junction leak only a trim.
     - ``gain_db_slow_hot``, ``stage2_drop_mv_slow_hot``; datasheet crossings.
   * - X2
     - At ff, 70 C and 1.08 V the sink's gm rose with the gate current: noise 6.20 µV.
     - medium
     - Servo input 3/3 µm, source level diode at W/L 0.1.
     - ``noise_uvrms_fast_low``: 5.81 µV.
