# repair after the clock tree, timed with the tree's own latencies
set ::clock_tree_built 1
read_sdc $::env(MEISSA_SDC)
repair_timing_helper
detailed_placement
