# epric: setup and hold of a mapped sequential design with one clock.
# env: EPRIC_LIB, EPRIC_V, EPRIC_TOP, EPRIC_CLK (clock port), EPRIC_PERIOD, EPRIC_SLEW (input
#      transition), EPRIC_LOAD (output load), EPRIC_ONE/EPRIC_ZERO (ports held by set_case_analysis),
#      EPRIC_FALSE (ports whose paths are not timed: asynchronous resets)   (library units)
read_liberty $::env(EPRIC_LIB)
read_verilog $::env(EPRIC_V)
link_design $::env(EPRIC_TOP)
create_clock -name clk -period $::env(EPRIC_PERIOD) [get_ports $::env(EPRIC_CLK)]
foreach p $::env(EPRIC_ONE)  { set_case_analysis 1 [get_ports $p] }
foreach p $::env(EPRIC_ZERO) { set_case_analysis 0 [get_ports $p] }
set_input_transition $::env(EPRIC_SLEW) [all_inputs]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_load $::env(EPRIC_LOAD) [all_outputs]
foreach p $::env(EPRIC_FALSE) { set_false_path -from [get_ports $p] }
puts "EPRIC_SETUP"
report_checks -path_delay max -digits 5
puts "EPRIC_HOLD"
report_checks -path_delay min -digits 5
puts "EPRIC_WORST_MAX [worst_slack -max]"
puts "EPRIC_WORST_MIN [worst_slack -min]"
report_check_types -max_slew -max_capacitance -violators
