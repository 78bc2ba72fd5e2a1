# ==============================================================================
# corners.tcl  --  routed slack and power at each corner
# ==============================================================================

# The stock report gives the worst slack over all corners and the power of the
# last one. This adds each corner on its own, with the extracted parasitics
# of the final report still loaded. The flow sources this file inside a
# procedure, so the report path is passed and never global.
proc papwin_corner_report { path } {
    close [open $path w]
    foreach corner $::env(CORNERS) {
        foreach {kind command} [list \
            setup [list report_checks -path_delay max -scenes $corner -format slack_only -digits 4] \
            hold  [list report_checks -path_delay min -scenes $corner -format slack_only -digits 4] \
            power [list report_power -scene $corner -digits 4]] {
            set channel [open $path a]
            puts $channel "== $corner $kind"
            close $channel
            {*}$command >> $path
        }
    }
}

papwin_corner_report $::env(REPORTS_DIR)/6_corners.rpt
