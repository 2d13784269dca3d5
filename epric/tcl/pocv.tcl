# epric: statistical (POCV) arrival of one input->output path from an LVF Liberty.
# env as path.tcl (EPRIC_LIB, EPRIC_V, EPRIC_TOP, EPRIC_IN, EPRIC_OUT, EPRIC_SLEW, EPRIC_LOAD,
# EPRIC_ONE, EPRIC_ZERO, EPRIC_NETLOADS).  OpenSTA 3.1.0: POCV is on with sta_pocv_mode normal
# (there is no sta_pocv_enabled); each arrival is reported at mean + sta_pocv_quantile * sigma
# (max paths, late sigma) or mean - quantile * sigma (min paths, early sigma), so quantiles 0 and
# 1 give the mean and the sigma.  The mode is set before anything is timed: switching it after a
# report in the same process left later reports empty (measured).
set sta_pocv_mode normal
read_liberty $::env(EPRIC_LIB)
read_verilog $::env(EPRIC_V)
link_design $::env(EPRIC_TOP)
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
foreach q {0 1} {
  set sta_pocv_quantile $q
  foreach edge {rise fall} {
    foreach pd {max min} {
      puts "EPRIC_PATH $edge $pd $q"
      report_checks -${edge}_from [get_ports $::env(EPRIC_IN)] -to [get_ports $::env(EPRIC_OUT)] \
        -path_delay $pd -digits 6
    }
  }
}
