# epric dcalc: arrival and transition at every pin of a netlist with one OpenSTA delay calculator
# (one process per calculator).
# env: EPRIC_LIBS (space-separated), EPRIC_V, EPRIC_TOP, EPRIC_SPEF, EPRIC_CALC,
#      EPRIC_LAUNCH (ports launched at 0), EPRIC_SLEW (lib time units), EPRIC_ONE, EPRIC_ZERO
#      (ports held by set_case_analysis), EPRIC_PINS (instance/pin and port names to report),
#      EPRIC_LOADS (opt: 'port cap ...', lib cap units)
foreach l $::env(EPRIC_LIBS) { read_liberty $l }
read_verilog $::env(EPRIC_V)
link_design $::env(EPRIC_TOP)
read_spef $::env(EPRIC_SPEF)
set_delay_calculator $::env(EPRIC_CALC)
create_clock -name vclk -period 1000
foreach p $::env(EPRIC_ONE)  { set_case_analysis 1 [get_ports $p] }
foreach p $::env(EPRIC_ZERO) { set_case_analysis 0 [get_ports $p] }
foreach p $::env(EPRIC_LAUNCH) {
  set_input_delay 0 -clock vclk [get_ports $p]
  set_input_transition $::env(EPRIC_SLEW) [get_ports $p]
}
if {[info exists ::env(EPRIC_LOADS)]} {
  foreach {p c} $::env(EPRIC_LOADS) { set_load $c [get_ports $p] }
}
report_parasitic_annotation -report_unannotated
# arrivals are only there after a search (a pin property read before it crashed sta 3.1.0)
report_checks -path_delay max > /dev/null
foreach name $::env(EPRIC_PINS) {
  # sta::find_pin finds instance pins (u1/A) and top-level port pins (out) alike
  set p [sta::find_pin $name]
  if {$p eq "NULL" || $p eq ""} { puts "Error: no pin $name"; continue }
  puts "EPRIC_PIN $name [get_property $p arrival_max_rise] [get_property $p arrival_max_fall] [get_property $p slew_max_rise] [get_property $p slew_max_fall]"
}
