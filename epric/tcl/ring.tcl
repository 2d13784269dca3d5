# epric: read a ring (Liberty + Verilog + SPEF) and report what is annotated.
# env: EPRIC_LIB, EPRIC_V, EPRIC_TOP, EPRIC_SPEF
read_liberty $::env(EPRIC_LIB)
read_verilog $::env(EPRIC_V)
link_design $::env(EPRIC_TOP)
read_spef $::env(EPRIC_SPEF)
# break the loop at the enable stage's ring input, on purpose (not silently)
set_disable_timing -from A -to Y [get_cells u0]
report_parasitic_annotation -report_unannotated
report_check_types -max_slew -max_capacitance -violators
