# ROUTED DESIGN AT ONE CORNER
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An unclocked register or an endpoint without a constraint would drop out of the worst slack.
if {![check_setup -verbose]} {
  error "check_setup found untimed parts of the design"
}

# REPORTS
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -fields {slew cap}

# FIGURES
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
