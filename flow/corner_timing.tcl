# ==============================================================================
# corner_timing.tcl  final database timed at one Liberty corner
# ==============================================================================
# Run through the flow's `make run`, which sets RESULTS_DIR, SDC_FILE and the
# corner's *_LIB_FILES; FLOW_CORNER names the corner and FLOW_REPORT the file
# that receives the figures.
set corner $::env(FLOW_CORNER)
set report $::env(FLOW_REPORT)
set libraries $::env([string toupper $corner]_LIB_FILES)
file delete -force $report

# ------------------------------------------------------------------------------
# Design, one corner, parasitics
# ------------------------------------------------------------------------------
if {[llength $libraries] == 0} {
    error "no Liberty files for corner $corner"
}
foreach library $libraries {
    if {![file exists $library]} {
        error "Liberty file $library is missing"
    }
    read_liberty $library
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Slack and electrical rules
# ------------------------------------------------------------------------------
# An empty timing graph gives an infinite slack, which must not pass.
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained path at corner $corner (worst slack $slack)"
    }
}

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# The violation counts below crash OpenROAD (signal 11) unless this report
# has run first in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators

set output [open $report w]
puts $output "corner = $corner"
puts $output [format "setup_slack_ns = %.4f" $setup]
puts $output [format "hold_slack_ns = %.4f" $hold]
puts $output "max_slew_violations = [sta::max_slew_violation_count]"
puts $output "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts $output "max_fanout_violations = [sta::max_fanout_violation_count]"
close $output
