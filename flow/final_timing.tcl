source [file join [file dirname [info script]] derate.tcl]

# worst slack at each library corner on the routed, extracted design
set report [open $::env(REPORTS_DIR)/6_yelring_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {side name} {max setup min hold} {
        puts $report [format "%s %s %.4f" $corner $name [sta::worst_slack -$side -corner $corner]]
    }
}

# logic cells (no fill, tap or diode) and core area
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] in {CORE CORE_TIEHIGH CORE_TIELOW BLOCK}} { incr cells }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts $report "cells $cells"
puts $report [format "core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
close $report

set paths $::env(REPORTS_DIR)/6_yelring_paths.rpt
set fields {slew cap fanout}
report_checks -path_delay max -corner slow -fields $fields -format full_clock_expanded > $paths
report_checks -path_delay min -corner fast -fields $fields -format full_clock_expanded >> $paths
report_checks -path_delay max -corner fast -fields $fields -format full_clock_expanded >> $paths
report_checks -path_delay min -corner slow -fields $fields -format full_clock_expanded >> $paths
