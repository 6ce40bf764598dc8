# the timing repair that SKIP_CTS_REPAIR_TIMING leaves out, under the SDC as read once the
# tree is built (propagated clock)
set ::clock_tree_built 1
source $::env(PAMTRI_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
