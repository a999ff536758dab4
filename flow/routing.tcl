# ----------------------------------------------------------------------------
# routing.tcl   Routing checks of the final tdc_control database
# ----------------------------------------------------------------------------
# Run by openroad with FLOW_RESULTS and FLOW_REPORT set.

read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]
set report $::env(FLOW_REPORT)

# ---- Design rules ----------------------------------------------------------
drt::check_drc -output_file $report.drc
set drc 0
foreach category [$block getMarkerCategories] {
    if {[$category getName] eq "DRC"} {
        incr drc [$category getMarkerCount]
    }
}

# ---- Antennas --------------------------------------------------------------
set antenna [check_antennas -report_file $report.antenna]

# ---- Unrouted nets ---------------------------------------------------------
# A signal net with two pins or more must carry a wire, as for design_is_routed.
set routed 0
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    } else {
        incr routed
    }
}

set out [open $report w]
puts $out "drc_violations $drc"
puts $out "antenna_violations $antenna"
puts $out "unrouted_nets $unrouted"
puts $out "routed_nets $routed"
close $out
