# Worst slack of the routed sequencer at one Liberty corner

# load the routed block, its parasitics and the constraints
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

# refuse a path that no check covers
check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks -loops
report_checks -path_delay $::env(SLACK_DELAY) -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -from [get_ports en] -path_delay max -format full_clock_expanded

# print the worst slack, every path group and check type included
puts "worst_slack_ns [sta::worst_slack_cmd $::env(SLACK_DELAY)]"
