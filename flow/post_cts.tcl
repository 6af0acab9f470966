# TIMING REPAIR ON THE BUILT TREE
# The SDC is read again so that its port delays count from the tree's arrival. The
# flow has unset SDC_FILE by now, so common.mk passes the path as VARLIN_SDC.
set ::clock_tree_built 1
read_sdc $::env(VARLIN_SDC)
repair_timing_helper
detailed_placement
