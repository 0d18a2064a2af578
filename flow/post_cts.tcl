# timing repair after the clock tree, on the propagated clock
set ::clock_tree_built 1
source $::env(WAKE_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
