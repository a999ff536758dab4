# ----------------------------------------------------------------------------
# timing.tcl   One-corner timing of the routed tdc_control
# ----------------------------------------------------------------------------
# Run by openroad with FLOW_RESULTS, FLOW_REPORT, TDC_SDC and CORNER_LIB set.
# One Liberty corner is loaded, because a second corner in the session mixes
# the latencies that the port budgets count from.

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(TDC_SDC)

# The SDC's set_load is timed wrongly until the parasitics are read again.
read_spef $::env(FLOW_RESULTS)/6_final.spef

# ---- Checks ----------------------------------------------------------------
set report $::env(FLOW_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $report.paths
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $report.paths
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical
check_setup -verbose > $report.setup

# ---- Worst slacks ----------------------------------------------------------
set out [open $report w]
puts $out "liberty $::env(CORNER_LIB)"
puts $out "endpoints [llength [sta::endpoints]]"
close $out
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
