# SAR logic timing at one corner

# Load the final layout with its parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# List what the constraints leave out
check_setup -verbose

# Show the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# Report the worst slacks
puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Time the clock tree with and without the derate
# The tree's latency is cell and wire delay alone, so its ratio to the nominal latency is the derate that was applied.
puts "== derated clock latency"
report_clock_latency -digits 6
unset_timing_derate
puts "== nominal clock latency"
report_clock_latency -digits 6
