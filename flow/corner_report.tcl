set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
    foreach {kind min_max} {setup max hold min} {
        set heading [open $corner_report a]
        puts $heading "corner $corner $kind"
        close $heading
        report_checks -corner $corner -path_delay $min_max -group_path_count 1 \
            -format full_clock_expanded -digits 4 >> $corner_report
    }
}
