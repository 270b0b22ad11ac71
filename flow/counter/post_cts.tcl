# port delays follow the built tree, so the SDC is read again before timing repair
set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

repair_timing_helper
detailed_placement
check_placement -verbose
