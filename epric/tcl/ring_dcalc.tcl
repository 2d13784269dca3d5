# epric: per-stage delays of a ring with one OpenSTA delay calculator (one process per calculator).
# env: EPRIC_LIBS (space-separated), EPRIC_V, EPRIC_TOP, EPRIC_SPEF, EPRIC_CALC, EPRIC_STAGES
#      ("inst in out load_inst load_pin" per stage, ';'-separated), EPRIC_EN_SLEW (lib time units)
foreach l $::env(EPRIC_LIBS) { read_liberty $l }
read_verilog $::env(EPRIC_V)
link_design $::env(EPRIC_TOP)
read_spef $::env(EPRIC_SPEF)
set_delay_calculator $::env(EPRIC_CALC)
set_disable_timing -from A -to Y [get_cells u0]
set_input_transition $::env(EPRIC_EN_SLEW) [get_ports en]
report_parasitic_annotation -report_unannotated
foreach st [split $::env(EPRIC_STAGES) ";"] {
  lassign $st inst in out li lp
  set cell_edge [get_timing_edges -from $inst/$in -to $inst/$out]
  set wire_edge [get_timing_edges -from $inst/$out -to $li/$lp]
  if {$inst eq "u0"} {
    # the loop is broken here on purpose: the disabled arc has no edge delay, ask report_dcalc
    puts "EPRIC_DCALC_BEGIN"
    report_dcalc -from $inst/$in -to $inst/$out -digits 6
    puts "EPRIC_DCALC_END"
  }
  puts "EPRIC_STAGE $inst [get_property $cell_edge delay_max_rise] [get_property $cell_edge delay_max_fall] [get_property $wire_edge delay_max_rise] [get_property $wire_edge delay_max_fall]"
}
