# Timing repair after the tree, with port budgets at the registers' mean clock arrival

set ::clock_tree_built 1
read_sdc $::env(BIST_SDC_FILE)

repair_timing_helper

detailed_placement
check_placement -verbose
