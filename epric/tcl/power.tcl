# epric: power of a mapped netlist with a Liberty: write its SDF, or read a VCD and report power.
# env: EPRIC_LIB, EPRIC_V, EPRIC_TOP, EPRIC_SLEW (lib time units, every input),
#      EPRIC_LOAD (lib cap units, every output), EPRIC_SDF (write it, or ""),
#      EPRIC_VCD + EPRIC_SCOPE (read_vcd and report_power, or ""), EPRIC_PERIOD (lib time units:
#      a virtual clock, which report_power requires; the activity is the VCD's)
read_liberty $::env(EPRIC_LIB)
read_verilog $::env(EPRIC_V)
link_design $::env(EPRIC_TOP)
create_clock -name vclk -period $::env(EPRIC_PERIOD)
set_input_transition $::env(EPRIC_SLEW) [all_inputs]
set_load $::env(EPRIC_LOAD) [all_outputs]
if {$::env(EPRIC_SDF) ne ""} {
  write_sdf -digits 6 $::env(EPRIC_SDF)
}
if {$::env(EPRIC_VCD) ne ""} {
  read_vcd -scope $::env(EPRIC_SCOPE) $::env(EPRIC_VCD)
  report_power -digits 8
}
