# ---------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then timing repair
# ---------------------------------------------------------------------------

# The constraints are read again, so that port delays count from the
# tree's mean arrival. The flow has unset SDC_FILE by now.
set ::clock_tree_built 1
source $::env(QPLL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
