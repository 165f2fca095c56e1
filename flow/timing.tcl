#------------------------------------------------------------------------------
# timing.tcl  --  sign-off timing of the routed logic, one corner
#------------------------------------------------------------------------------
read_liberty $::env(KAKIA_LIB)
read_db      $::env(KAKIA_ODB)
read_sdc     $::env(KAKIA_SDC)
read_spef    $::env(KAKIA_SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

#------------------------------------------------------------------------------
# Reports
#------------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

#------------------------------------------------------------------------------
# Figures of this corner
#------------------------------------------------------------------------------
puts "corner_setup_ns = [format %.4f [worst_slack -max]]"
puts "corner_hold_ns = [format %.4f [worst_slack -min]]"
puts "corner_slew_violations = [sta::max_slew_violation_count]"
puts "corner_cap_violations = [sta::max_capacitance_violation_count]"
puts "corner_fanout_violations = [sta::max_fanout_violation_count]"
puts "corner_endpoints = [llength [sta::endpoints]]"
