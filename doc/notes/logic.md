# Calibration logic

## Glitches on int_rst and cmp_clk

The first version decoded int_rst and cmp_clk from the phase register and clk itself, so that the integration window followed the clock's low phase exactly. The self-checking testbench (`tb/cal_sar_tb.sv`, Verilator) counted 8 comparator clocks and 12 integrator releases for 4 bits. At each rising edge the decode saw the new clk level with the old phase for one clock-to-Q delay, which gave a pulse on cmp_clk at the end of DECIDE and on int_rst at the end of INTEGRATE. In silicon the first would fire the StrongARM a second time and the second would reset the integrator while it is being compared. The ngspice cosimulation did not show it, because Verilator evaluates the whole step at once.

Fix: int_rst now comes from a flip-flop on the falling edge and cmp_clk from one on the rising edge. The window runs from the falling edge inside INTEGRATE to the rising edge that ends it, so it is still the low phase, and the two clock-to-Q delays cancel. The state encoding changes one bit on each transition, so sensor_en and done cannot glitch either. The testbench now checks the window length at every decision (within 1 ns of half a period) and counts decisions and releases.

## Reset at time zero in the cosimulation

Verilator starts every signal at zero and sees no falling edge on a reset that is low from the start, so the asynchronous reset never ran and the search started from code 0. The benches therefore start the clock while rst_n is still low, as a power-on reset does, and the first rising edge applies the reset. The Icarus reset test starts from unknown registers and passes on the falling edge at time zero.
