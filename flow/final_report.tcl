# Final timing and antennas at one corner

# Load the routed block with one corner's Liberty
# Each corner runs in its own session, so no clock latency of one corner is
# mixed into the other.
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Report constraints, slack and paths
puts "corner $::env(FLOW_CORNER)"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Check antennas of the routed nets
check_antennas
