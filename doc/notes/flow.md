# Calibration logic through OpenROAD

The calibration logic (cal_sar) is taken from RTL to a routed, extracted layout by the kit's stock OpenROAD-flow-scripts on ihp-sg13g2, and then timed with OpenSTA one corner at a time. `bash flow/run_flow.sh`, run from the project root, does all of it and prints three figures:

| Figure | Meaning |
|---|---|
| `violations` | Detailed-routing DRC entries plus nets with antenna violations |
| `setup_slack_ns` | Worst max-delay slack (setup, recovery, gating, outputs) over the slow and fast corners |
| `hold_slack_ns` | Worst min-delay slack (hold, removal, gating) over the slow and fast corners |

## What the script does

- Removes this design's folders from the work folder and runs `make finish` of the stock Makefile with `DESIGN_CONFIG=flow/config.mk`. The work folder is `$SIGNOFF_DIR` when set, else `build/flow`, and is passed as `WORK_HOME`. make runs in `WORK/run`, with HOME and XDG_RUNTIME_DIR pointed there as well, so nothing is written into `$FLOW_HOME` or the user's home.
- Counts the entries of `5_route_drc.rpt` and the nets in `drt_antennas.log`. Both files are empty for a clean layout, so each count must also equal the last summary line of the routing log (DRT-0199 and ANT-0002). A missing file or a disagreement stops the script.
- Runs `sta` on `6_final.v` and `6_final.spef` for each Liberty corner (`sg13g2_stdcell_slow_1p08V_125C`, `sg13g2_stdcell_fast_1p32V_m40C`) with `flow/cal_sar.sdc`, propagated clocks and a 5% derate (`set_timing_derate -early 0.95 -late 1.05`). Every driver must have parasitics except the clock tree's dummy loads (clkload*), which drive no net. The timing reports stay in `WORK/sta/`.
- Prints the three figures only when every step has passed, and exits non-zero otherwise. make is limited to 720 s and each `sta` to 60 s.

## Settings

- Yosys reads the RTL through its built-in slang front end (`SYNTH_HDL_FRONTEND = slang`). The flow's synthesis script calls `read_slang` without loading a plugin, so no workaround was needed.
- FSM extraction is off (`SYNTH_ARGS = -nofsm`), so the state register keeps the RTL's encoding (see the failures below).
- `CORNERS = slow fast` makes placement, clock-tree and routing repairs see both Liberty corners. `HOLD_SLACK_MARGIN = 0.1` ns leaves room for the difference between the flow's timing and the extracted one.
- The die is 141.12 × 147.42 µm with a 100.8 × 102.06 µm core, because the platform's power ring needs a core of at least 100 µm and 20 µm around it. The core edges lie on the 0.48 µm site and the 3.78 µm row, so the floorplan does not snap them.
- `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100`, because the Liberty fanout limit of 8 binds clock nets too.
- Routing tracks on Metal1 to Metal5 follow the cell grid (0.48 µm in x, 0.42 µm in y, `flow/make_tracks.tcl`), and the global-routing layer adjustment is 0.3 (`flow/fastroute.tcl`). With the platform's own tracks and adjustment, global routing took 13 s and detailed routing 20 s, against 4 s and 11 s here.
- Fillers (sg13g2_fill_1 and _2, no decap cells) are placed before detailed routing (`flow/fill_before_route.tcl`), so the routing DRC covers them. The stock flow adds them after routing, where nothing checks them.

The SDC defines clk at 30517.578 ns with 0.2 ns setup and 0.05 ns hold uncertainty. rst_n and cmp_out are inputs on clk with a maximum delay of 20% of the period and a minimum of 0, because cmp_out can change soon after cmp_clk rises. The outputs have the same budget. Inputs are driven by sg13g2_buf_4 and outputs see 10 fF. The SDC carries the 5% derate too, so the flow repairs against it.

## Results

Run `bash flow/run_flow.sh` from the project root (work folder `build/flow`), repeated with `SIGNOFF_DIR` set to a scratch folder, gave the same figures both times:

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow (1.08 V, 125 C) | 9153.82 | 0.363 |
| fast (1.32 V, -40 C) | 9154.54 | 0.125 |

The script printed `violations = 0`, `setup_slack_ns = 9153.8225` and `hold_slack_ns = 0.1248`. The run took 61 s wall, of which the tools used 18 s. The worst setup path is the release of rst_n at the int_rst register, which is clocked on the falling edge, against a 20% input budget. The worst hold path is the loop of a wait counter bit. The block has 15 flip-flops, one latch and 103 cells in all. The flow added four delay cells for hold on rst_n and cmp_out.

The routed netlist (`6_final.v`) passed the logic's own testbench (`tb/cal_sar_tb.sv`, all 16 targets) in Icarus with the kit's cell models, with 0 failures. That run was made by hand and is not part of the script.

## Failures met

- The first floorplan gave a core of 100.8 × 98.28 µm, below the ring's 100 µm. The floorplan snapped the core's lower edge from 20.16 to 22.68 µm (IFP-0028), since 20.16 µm is not a multiple of the 3.78 µm row. The core now starts and ends on the row grid.
- The first violation count looked for a summary line in `drt_antennas.log` and stopped the script, because the report is empty when no net violates. Entries are now counted and checked against the routing log.
- With the flow's default synthesis, Yosys re-encoded state one-hot (three registers). sensor_en then came from two registers that both change from WAIT to TRIAL, so it could glitch, although the RTL's encoding changes one bit on each transition to prevent exactly that. The routed netlist still passed the testbench, because the kit's cell models have zero delay. With `-nofsm` the two state registers keep the RTL's codes, sensor_en is one NAND of them and done its inverse.
- The first runs wrote outside the work folder: KLayout created `~/.klayout`, Yosys its history under `~/.local/state`, and the GUI's image export `/tmp/runtime-root`. HOME and XDG_RUNTIME_DIR now point into the work folder for the flow.

## Caveats

- One SPEF is extracted, with the platform's OpenRCX rules, and is used at both Liberty corners.
- The KLayout deck that the flow carries (`make drc`, not run by the script) reports 15 markers, all of them density rules over the whole die, because the block has no metal or active fill.
- OpenSTA flags minimum capacitance on the three clock-tree dummy loads (0 fF against a 0 fF limit). They drive no net and do not enter the figures.
