# One corner of the routed calibration logic
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Parasitics: the kit's own rule set where one is given, else the flow's extraction
if {[info exists ::env(STA_RULES)]} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(STA_RULES)
  write_spef $::env(STA_SPEF)
}
read_spef $::env(STA_SPEF)

# Reports for the log
# rst_n has no input delay on purpose, so that one check is left out.
check_setup -verbose -no_clock -multiple_clock -unconstrained_endpoints -loops -generated_clocks \
  -no_output_delay
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_tns -digits 3

# Figures
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
