read_liberty $::env(CORNER_LIBERTY)
read_verilog $::env(FINAL_NETLIST)
link_design cal_sar
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# Derate set here as well, so that the figures never rest on the SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ANNOTATION
# The clock tree's dummy loads drive no net, so they alone may lack parasitics.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq "" || [$pin net] ne "NULL"} {
    error "no parasitics for $name"
  }
}

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -violators

# FIGURES
puts "corner_setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "corner_hold_slack_ns = [format %.4f [worst_slack -min]]"
