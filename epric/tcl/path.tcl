# epric: time one input->output path of a structural netlist with a Liberty (and optional SPEF).
# env: EPRIC_LIB, EPRIC_V, EPRIC_TOP, EPRIC_IN, EPRIC_OUT, EPRIC_SLEW (lib time units),
#      EPRIC_LOAD (lib cap units), EPRIC_ONE, EPRIC_ZERO (space-separated ports), EPRIC_SPEF (opt),
#      EPRIC_NETLOADS (opt: 'net cap net cap ...', wire capacitance per net, lib cap units)
read_liberty $::env(EPRIC_LIB)
read_verilog $::env(EPRIC_V)
link_design $::env(EPRIC_TOP)
if {[info exists ::env(EPRIC_SPEF)] && $::env(EPRIC_SPEF) ne ""} { read_spef $::env(EPRIC_SPEF) }
create_clock -name vclk -period 100
foreach p $::env(EPRIC_ONE)  { set_case_analysis 1 [get_ports $p] }
foreach p $::env(EPRIC_ZERO) { set_case_analysis 0 [get_ports $p] }
set_input_delay 0 -clock vclk [get_ports $::env(EPRIC_IN)]
set_output_delay 0 -clock vclk [get_ports $::env(EPRIC_OUT)]
set_input_transition $::env(EPRIC_SLEW) [get_ports $::env(EPRIC_IN)]
set_load $::env(EPRIC_LOAD) [get_ports $::env(EPRIC_OUT)]
if {[info exists ::env(EPRIC_NETLOADS)]} {
  foreach {net c} $::env(EPRIC_NETLOADS) { set_load $c [get_nets $net] }
}
foreach edge {rise fall} {
  puts "EPRIC_EDGE $edge"
  report_checks -${edge}_from [get_ports $::env(EPRIC_IN)] -to [get_ports $::env(EPRIC_OUT)] \
    -path_delay max -digits 6 -fields {slew cap}
}
