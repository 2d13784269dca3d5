# epric sdf: what OpenSTA makes of a netlist with our SDF (or with its own delay calculation from
# our Liberty + SPEF): annotation report, every requested arc's delays, arrivals.
# env: EPRIC_LIBS, EPRIC_V, EPRIC_TOP, EPRIC_SDF (opt), EPRIC_SPEF (opt), EPRIC_CALC (opt),
#      EPRIC_ARCS ("from to;from to;..." in inst/pin form), EPRIC_PINS (pins for arrivals),
#      EPRIC_LAUNCH (input ports launched at 0), EPRIC_SLEW (lib time units), EPRIC_DISABLE
#      (opt: "inst from to" arcs disabled on purpose, e.g. a ring's loop break)
foreach l $::env(EPRIC_LIBS) { read_liberty $l }
read_verilog $::env(EPRIC_V)
link_design $::env(EPRIC_TOP)
if {[info exists ::env(EPRIC_SPEF)] && $::env(EPRIC_SPEF) ne ""} { read_spef $::env(EPRIC_SPEF) }
if {[info exists ::env(EPRIC_CALC)] && $::env(EPRIC_CALC) ne ""} { set_delay_calculator $::env(EPRIC_CALC) }
if {[info exists ::env(EPRIC_SDF)] && $::env(EPRIC_SDF) ne ""} { read_sdf $::env(EPRIC_SDF) }
if {[info exists ::env(EPRIC_DISABLE)] && $::env(EPRIC_DISABLE) ne ""} {
  lassign $::env(EPRIC_DISABLE) inst from to
  set_disable_timing -from $from -to $to [get_cells $inst]
}
# clear/preset arcs carry delays too (OpenSTA leaves them out of timing by default)
set sta_preset_clear_arcs_enabled 1
create_clock -name vclk -period 1000
foreach p $::env(EPRIC_LAUNCH) {
  set_input_delay 0 -clock vclk [get_ports $p]
  set_input_transition $::env(EPRIC_SLEW) [get_ports $p]
}
if {[info exists ::env(EPRIC_SDF)] && $::env(EPRIC_SDF) ne ""} {
  puts "EPRIC_ANNOTATION_BEGIN"
  report_annotated_delay -report_unannotated
  report_annotated_check -report_unannotated
  puts "EPRIC_ANNOTATION_END"
}
report_checks -path_delay max > /dev/null
foreach arc [split $::env(EPRIC_ARCS) ";"] {
  lassign $arc from to
  set r 0; set f 0
  foreach e [get_timing_edges -from $from -to $to] {
    set r [expr {max($r, [get_property $e delay_max_rise])}]
    set f [expr {max($f, [get_property $e delay_max_fall])}]
  }
  puts "EPRIC_ARC $from $to $r $f"
}
foreach name $::env(EPRIC_PINS) {
  set p [sta::find_pin $name]
  puts "EPRIC_PIN $name [get_property $p arrival_max_rise] [get_property $p arrival_max_fall]"
}
