# Calibration logic

## Glitches on int_rst and cmp_clk

The first version decoded int_rst and cmp_clk from the phase register and clk itself, so that the integration window followed the clock's low phase exactly. The self-checking testbench (`tb/cal_sar_tb.sv`, Verilator) counted 8 comparator clocks and 12 integrator releases for 4 bits. At each rising edge the decode saw the new clk level with the old phase for one clock-to-Q delay, which gave a pulse on cmp_clk at the end of DECIDE and on int_rst at the end of INTEGRATE. In silicon the first would fire the StrongARM a second time and the second would reset the integrator while it is being compared. The ngspice cosimulation did not show it, because Verilator evaluates the whole step at once.

Fix: int_rst now comes from a flip-flop on the falling edge and cmp_clk from one on the rising edge. The window runs from the falling edge inside INTEGRATE to the rising edge that ends it, so it is still the low phase, and the two clock-to-Q delays cancel. The state encoding changes one bit on each transition, so sensor_en and done cannot glitch either. The testbench now checks the window length at every decision (within 1 ns of half a period) and counts decisions and releases.

## Reset at time zero in the cosimulation

Verilator starts every signal at zero and sees no falling edge on a reset that is low from the start, so the asynchronous reset never ran and the search started from code 0. The benches therefore start the clock while rst_n is still low, as a power-on reset does, and the first rising edge applies the reset. The Icarus reset test starts from unknown registers and passes on the falling edge at time zero.

## Sensor model of the testbench

The testbench's sensor follows the trip rule of the channel's model. A trial trips when the replica's charge over one low phase lifts C_S by more than VTH:

Gm_rep(code) · ΔV · (T/2) / C_S > VTH, with Gm_rep(code) = gm_unit · (16 + code)

The replica's tail holds 16 fixed DAC units and the code's units, and T is the clock period (1/32768 s). The model answers at each rising cmp_clk with the trial code that the logic applies. The parameters are the design values of the sensor and the ladder at 1.2 V:

| Parameter | Value | Origin |
|---|---|---|
| ΔV | 7.5 mV | a quarter of the 30 mV ladder step (16 units of 1.875 mV) |
| C_S | 2.5 pF | ten 250 fF cmim units |
| VTH | 82.5 mV | 44 ladder units between vmid and vreset, the ladder of the second stage 1 (the sweep covers every code whatever the trip point) |
| T | 30517.578 ns | the testbench clock |

These give a trip point of 1.802 µS for the whole replica. The testbench runs 17 searches, each with one gm_unit halfway between the trip points of two neighbouring codes, gm_unit = Gm_trip / (16 + k + 0.5) for k = −1 to 15 (116.27 down to 57.21 nS a unit). The first search trips at every trial and must end on code 0, the last trips at none and must end on code 15, and the others expect each code from 0 to 15 once. The expected code is the largest code that does not trip by the same function, found by trying all 16 codes. The testbench also fails when the sweep misses a code or either end, so a change of the parameters cannot quietly shrink the coverage. The latched code must then hold for 30 more cycles with the clock running.

`bash tb/run_logic.sh` (Verilator) gave `failures = 0` and `reset_unknowns = 0`, with every search on its expected code. With `tests/faults/sar_polarity.patch` applied to a copy of the worktree it gave `failures = 17`, one wrong code in each search: the faulty search keeps a bit on a trip, so it ends on code 15 wherever code 8 trips and on code 0 elsewhere. The same testbench also passes in Icarus (`iverilog -g2012`), which the bench does not run.
