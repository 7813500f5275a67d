current_design cal_sar

# CLOCK
set clk_period 30517.578
set io_fraction 0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT BUDGETS
# cmp_out follows cmp_clk and rst_n comes from the power-on reset, both in the
# clk domain. The minimum delay is 0 because cmp_out can change just after the
# rising edge.
set inputs [get_ports {rst_n cmp_out}]
set outputs [all_outputs]
set_input_delay -clock clk -max [expr {$clk_period * $io_fraction}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {$clk_period * $io_fraction}] $outputs
set_output_delay -clock clk -min 0 $outputs

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
