# the stock repair after the tree reads the SDC of placement, whose port delays count from
# ideal clocks; read it again with the tree built, then repair
set ::clock_tree_built 1
read_sdc $::env(LANE_SDC_FILE)
estimate_parasitics -placement

# setup repair is capped by count, because a far-missed path would otherwise take the
# repair's whole budget; hold repair runs to its end
# setup repair aims LANE_SETUP_SLACK_MARGIN past zero to leave room for the routed parasitics,
# and its last gasp sizes what the capped passes leave; without both, rx_top left the tree at
# -0.3 ns on the training sequencer's paths. Hold repair keeps the stock setup margin of zero.
set ::env(SETUP_SLACK_MARGIN) $::env(LANE_SETUP_SLACK_MARGIN)
repair_timing_helper -setup -max_iterations $::env(LANE_SETUP_REPAIR_ITERATIONS)
unset ::env(SETUP_SLACK_MARGIN)
repair_timing_helper -hold
detailed_placement
check_placement -verbose
