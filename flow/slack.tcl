# Worst setup and hold slack of the routed gr_seq at one corner (openroad -exit)

set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An unclocked register or an unconstrained port would leave its paths out of
# the worst slack, so any complaint of check_setup voids the figures.
if {![check_setup -verbose]} {
    puts stderr "slack: check_setup found unconstrained or unclocked paths"
    exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"
