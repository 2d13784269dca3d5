# epric sdf: the minimum clock period OpenSTA finds on a netlist with our SDF (setup checks).
# env: EPRIC_LIBS, EPRIC_V, EPRIC_TOP, EPRIC_SDF, EPRIC_CLOCK, EPRIC_PERIOD (lib time units),
#      EPRIC_INPUTS (data inputs: they change at 3/4 of the period after the rising edge),
#      EPRIC_SLEW (lib time units)
foreach l $::env(EPRIC_LIBS) { read_liberty $l }
read_verilog $::env(EPRIC_V)
link_design $::env(EPRIC_TOP)
read_sdf $::env(EPRIC_SDF)
set sta_preset_clear_arcs_enabled 1
set p $::env(EPRIC_PERIOD)
create_clock -name clk -period $p [get_ports $::env(EPRIC_CLOCK)]
set_input_transition $::env(EPRIC_SLEW) [all_inputs]
foreach i $::env(EPRIC_INPUTS) { set_input_delay [expr {0.75 * $p}] -clock clk [get_ports $i] }
set rr [sta::worst_slack_cmd max]
puts "EPRIC_SLACK_ALL $rr"
set paths [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max]
set s1 1e30
foreach x $paths { set s1 [expr {min($s1, [get_property $x slack])}] }
puts "EPRIC_SLACK_RR $s1"
if {[llength $::env(EPRIC_INPUTS)]} {
  set paths [find_timing_paths -from [get_ports $::env(EPRIC_INPUTS)] -to [all_registers -data_pins] -path_delay max]
  set s2 1e30
  foreach x $paths { set s2 [expr {min($s2, [get_property $x slack])}] }
  puts "EPRIC_SLACK_IR $s2"
}
