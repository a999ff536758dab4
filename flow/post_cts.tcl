# ----------------------------------------------------------------------------
# post_cts.tcl   Port budgets on the built tree, then timing repair
# ----------------------------------------------------------------------------
# The port budgets count from the registers' mean clock arrival, which exists
# only once the tree is built. The constraints are therefore read again here,
# and the flow's own repair after the tree is skipped.
set ::clock_tree_built 1
source $::env(TDC_SDC)

# The SDC's loads are timed wrongly until the parasitics are estimated again.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
