# Worst slack at each corner

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set handle [open $report w]
close $handle

# Write each group's worst setup and hold slack under its corner
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        set handle [open $report a]
        puts $handle "Corner: $corner"
        puts $handle "Path delay: $side"
        close $handle
        report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $report
    }
}
