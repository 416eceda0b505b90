# the stock repair after the tree reads the SDC of placement, whose port delays count from
# ideal clocks; read it again with the tree built, then repair
set ::clock_tree_built 1
read_sdc $::env(LANE_SDC_FILE)
estimate_parasitics -placement

# setup repair is capped by count, because a far-missed path would otherwise take the
# repair's whole budget; hold repair runs to its end
repair_timing_helper -setup -max_iterations $::env(LANE_SETUP_REPAIR_ITERATIONS)
repair_timing_helper -hold
detailed_placement
check_placement -verbose
