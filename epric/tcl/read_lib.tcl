# epric: read a Liberty file and list each cell's timing arcs.
# usage: sta -no_init -no_splash -exit read_lib.tcl  (with env EPRIC_LIB=path)
read_liberty $::env(EPRIC_LIB)
foreach lib [get_libs *] {
  foreach cell [get_lib_cells [get_name $lib]/*] {
    report_lib_cell [get_full_name $cell]
  }
}
