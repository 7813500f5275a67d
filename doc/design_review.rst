Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults they could show. The table keeps each finding, the fix that the design carries and the test or run that covers it. A run named here is one of the benches of ``signoff/alacortexamp.toml``, or a block-level deck of ``bench/dev/dev.toml``. Rows 12 and 13 are the two cases of a second review of the plan. Where no test covers a finding yet, the row says so and the item stands in ``signoff/pending``.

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
     - C2 = 1 pF and C1 = 100 pF. The first cut keeps the input pair at 2 µm², so its gate current stays within about 0.1 pA at tt and slow_cold, and its pseudo-resistor elements are biased by translinear loops. The DC path for the gate current of a large pair is not built yet (``summing_node_dc_path`` in ``signoff/pending``). At fast_hot the gate current reverses to -0.71 pA and fL is 4.45 Hz, open in ``signoff/pending``.
     - Gate current per µm² in the gm/ID tables (``make gmid``, summary in ``doc/gmid.md``). ``bench/dev/stage1_op.sp`` prints the input gate current and the pseudo-resistor's current (0.085 and 0.091 pA at tt, -0.71 and 0.56 pA at fast_hot), and ``bench/dev/stage2_ac.sp`` the same for stage 2. ``calibrate`` prints fl_hz and noise_uvrms at every corner.
   * - 2
     - One lv PMOS pseudo-resistor element is about 750 GΩ at tt but 10 GΩ at fast_hot, so fL reaches tens of Hz there. ngspice's default gmin of 1e-12 S hides the true value.
     - high
     - Two elements in series, each biased by a translinear loop of weak-inversion PMOS of one length, so threshold and slope cancel. R at 0 V is 155, 225 and 49 GΩ at tt, slow_cold and fast_hot, where a fixed gate offset moved it by two decades. gmin is 1e-15 in the ``[spice]`` options of every run.
     - ``bench/dev/pseudores_dc.sp`` at the three corners (current at 0 V and ±0.1 V). ``calibrate`` fl_hz at fast_hot (4.45 Hz, open), and 4.68 Hz at the fast-hot-at-1.08 V crossing (``bench/dev/crossings.toml``).
   * - 3
     - An .ac or .noise after the transient recomputes the operating point with the logic back in reset, so fH is that of code 8. A free-running bench clock through the 150 ms tone costs 10 to 35 CPU-minutes a run.
     - high
     - ``bench/hookup.inc`` puts the latched state on the logic's inverter inputs for the small-signal passes (``acmode``), and ``calibrate`` prints ``code_ac`` read from the bias block's code pins beside ``code``. The bench clock is a burst of 40 cycles, then held low, and the tone runs with a 20 µs maximum step. ``function`` prints ``done`` at the end of the tone.
     - ``calibrate`` at every corner prints code and code_ac. The CPU time of each bench is recorded in ``doc/notes/benches.md``.
   * - 4
     - The SAR keeps the largest code that does not trip, so quantization is 0 to −1 step, not ±½ step. With the replica's offset this stacks to −12.5 % of fH at fast_hot.
     - medium
     - The ladder's VTH/ΔV carries half a step more. The replica is the stage 1 OTA with its full-size input pair.
     - ``fh_cal_hz_mismatch`` (8 samples). ``calibrate`` prints fH at the chosen code and at the next one (fh_next_hz). The 30-sample run outside CI at tt and slow_cold gives 17.6 and 15.3 Hz sigma after calibration, so the row stands open in ``signoff/pending`` (notes in ``doc/notes/sensor.md``).
   * - 5
     - A settling time taken against the run's own final current passes a bias that never starts.
     - medium
     - ``bench/startup.sp`` compares the final current with the beta multiplier's own equation at the corner and prints the run's length when they differ by more than 10 %.
     - The planted fault ``tests/faults/startup_dead.patch`` must fail startup_us. The clean design runs at every corner with ramps of 10 µs and 1 ms.
   * - 6
     - A planted fault of C_S drawn as 16 units moves the model and the transistors alike, so the model's agreement row cannot catch it.
     - high
     - The model's fault is a wiring slip in ``ip/channel.spice`` (stage 1's ibias taken from a fixed bias output), which no block simulation sees.
     - Not built yet: the model and its fault stand in ``signoff/pending``.
   * - 7
     - The headroom table used 0.37 V for a weak-inversion lv PMOS, while the slow corner at 0 C gives about 0.42 V. The tail then has 0.12 V and the buffer's source 10 mV.
     - medium
     - Levels use 0.42 V, VREF2 = 0.6·VREF, a buffer in deep weak inversion, and the replica's inputs at VMID ± ΔV/2 from the calibration ladder, so both OTAs share one common mode.
     - ``function`` at slow_cold. The crossings outside CI (``bench/dev/crossings.toml``) calibrate inside the limits, with the sensor's shift over the supply listed in ``signoff/pending``. The .op of Vds − Vdsat of every tail at the positive peak is not run yet.
   * - 8
     - 1/f noise cannot meet its share with Cin ≤ 1 pF: the kit's PMOS flicker coefficient needs about 630 µm² a device.
     - medium
     - C1 = 100 pF tolerates an input capacitance of a few pF. Not met in the first cut: the 2 µm² pair, kept until the DC path exists, gives 52 to 57 µV rms, open in ``signoff/pending``.
     - ``bench/dev/input_noise.sp``, the input device alone: 37.1 µV rms at tt and 38.7 µV at fast_hot for the first cut's 2/1 µm device, which matches the channel's 53 µV for the pair. ``calibrate`` noise_uvrms at every corner.
   * - 9
     - The model's fH from Gm and the cap ratios alone leaves out β and the effective load, about −8.6 %.
     - medium
     - The model takes β and the effective load from stage 1's own loop-gain run.
     - Not built yet: the model stands in ``signoff/pending``.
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
     - Stage 2's input pair is 0.3 µm², and its pseudo-resistor has two elements in series, the second biased from the output itself. The drop is bounded to ±20 mV at every corner by a row of the project's own configuration.
     - ``stage2_drop_mv`` (calibrate, every corner): 12.6 mV at tt, 6.3 mV at slow_cold, 25.7 mV at fast_hot, where the elements' own gate leakage on the summing node dominates. The row stands open in ``signoff/pending``.
   * - 13
     - A gate-current mirror at 6 pA adds its own shot noise, about 3.8 µV with a 1:1 mirror and a matched dummy, and breaks the noise limit.
     - medium
     - Not built yet: the first cut has no gate-current mirror. Its noise goes into the budget when it is built, with a dummy of four times the gate current and a 4:1 mirror (about 2.7 µV), and the input area is chosen again then. The item stands in ``signoff/pending`` (``summing_node_dc_path``).
     - ``calibrate`` noise_uvrms at every corner, once the path exists.
