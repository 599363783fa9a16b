# The port delays count from the mean clock arrival at the registers, which exists only once
# the tree is built, so the SDC is read again before timing repair.
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
