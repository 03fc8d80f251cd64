# Timing repair after the clock tree, with the SDC read again so that the clocks are propagated
set ::clock_tree_built 1
read_sdc $::env(CIEL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
