# ==============================================================================
# layout_checks.tcl  antenna check of the final database
# ==============================================================================
# Run through the flow's `make run`; FLOW_REPORT names the file that receives
# the figure.
set report $::env(FLOW_REPORT)
file delete -force $report

read_db $::env(RESULTS_DIR)/6_final.odb
set antenna_nets [check_antennas]

set output [open $report w]
puts $output "antenna_violations = $antenna_nets"
close $output
