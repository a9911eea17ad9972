# After the clock tree: the SDC again with the built tree (propagated clock), then the stock
# timing repair at both corners and a legal placement.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
