# Tests of the flow figures

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts flow_figures.tcl]
set cases [file join [file dirname [info script]] cases flow]
set reports [file join $cases reports]
set logs [file join $cases logs]

# Copy the known run, with some files replaced
proc variant {name replacements} {
    set folder [makeDirectory $name]
    file delete -force [file join $folder reports] [file join $folder logs]
    file copy [file join $::cases reports] [file join $::cases logs] $folder
    dict for {path text} $replacements {
        set handle [open [file join $folder $path] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

# Slack table in the corner report's layout
proc table {corner side rows} {
    set text "Corner: $corner\nPath delay: $side\nGroup                                    Slack\n"
    append text "----------------------------------------------\n"
    foreach {group slack} $rows {
        append text [format "%-30s %14s\n" $group $slack]
    }
    return "$text\n"
}

test corner-known {each corner's worst group is read for setup and hold} -body {
    set slacks [flow_figures::read_corner_slack [file join $reports 6_corner_slack.rpt]]
    list [dict get $slacks slow max] [dict get $slacks slow min] [dict get $slacks fast max] [dict get $slacks fast min]
} -result {4997.5000 0.3200 4999.1000 0.1800}

test corner-worst {setup is worst at slow and hold at fast in the known run} -body {
    set slacks [flow_figures::read_corner_slack [file join $reports 6_corner_slack.rpt]]
    list [flow_figures::worst_slack $slacks max {slow fast}] [flow_figures::worst_slack $slacks min {slow fast}]
} -result {4997.5000 0.1800}

test corner-worst-reversed {setup worst at fast and a negative hold at slow, fast listed first} -body {
    set text [table fast max {asynchronous 12.0000 clk 3.2500}]
    append text [table fast min {asynchronous 0.4000 clk 0.2000}]
    append text [table slow max {asynchronous 9.0000 clk 6.5000}]
    append text [table slow min {asynchronous -0.0520 clk 0.3100}]
    set slacks [flow_figures::read_corner_slack [makeFile $text reversed.rpt]]
    list [flow_figures::worst_slack $slacks max {slow fast}] [flow_figures::worst_slack $slacks min {slow fast}] \
         [flow_figures::worst_slack $slacks max {fast slow}] [flow_figures::worst_slack $slacks min {fast slow}]
} -result {3.2500 -0.0520 3.2500 -0.0520}

test corner-one {one corner alone gives its own worst} -body {
    set slacks [flow_figures::read_corner_slack [file join $reports 6_corner_slack.rpt]]
    list [flow_figures::worst_slack $slacks min slow] [flow_figures::worst_slack $slacks max fast]
} -result {0.3200 4999.1000}

test corner-missing {a corner that the report lacks fails} -body {
    set text [table slow max {clk 6.5000}][table slow min {clk 0.3100}]
    flow_figures::worst_slack [flow_figures::read_corner_slack [makeFile $text slow_only.rpt]] min {slow fast}
} -returnCodes error -result {no min slack at corner fast}

test corner-empty-table {a table without rows leaves its side missing} -body {
    set text [table slow max {clk 6.5000}][table slow min {}]
    flow_figures::worst_slack [flow_figures::read_corner_slack [makeFile $text empty_table.rpt]] min slow
} -returnCodes error -result {no min slack at corner slow}

test corner-garbled {a slack that is not a number fails} -body {
    set text [table slow max {clk 6.5000}][table slow min {clk 0.3l00}]
    flow_figures::read_corner_slack [makeFile $text garbled.rpt]
} -returnCodes error -match glob -result {unread line in *: clk*0.3l00}

test corner-unconstrained {a line in place of the table fails} -body {
    set text "Corner: slow\nPath delay: max\nNo paths found.\n"
    flow_figures::read_corner_slack [makeFile $text unconstrained.rpt]
} -returnCodes error -match glob -result {unread line in *: No paths found.}

test corner-twice {a corner and side given twice fails} -body {
    set text [table slow max {clk 6.5000}][table slow max {clk 7.5000}]
    flow_figures::read_corner_slack [makeFile $text twice.rpt]
} -returnCodes error -match glob -result {corner slow max is given twice*}

test corner-missing-report {a missing report fails} -body {
    flow_figures::read_corner_slack [file join $reports absent.rpt]
} -returnCodes error -match glob -result {missing report *absent.rpt}

test metrics-last {a repeated key takes its last value} -body {
    set path [file join $logs 5_2_route.json]
    set metrics [flow_figures::read_metrics $path]
    list [flow_figures::metric $metrics detailedroute__route__drc_errors $path] \
         [flow_figures::metric $metrics detailedroute__antenna__violating__nets $path]
} -result {3 1}

test metrics-missing-key {a missing metric fails} -body {
    set path [file join $logs 6_report.json]
    flow_figures::metric [flow_figures::read_metrics $path] detailedroute__route__drc_errors $path
} -returnCodes error -match glob -result {no detailedroute__route__drc_errors in *}

test metrics-not-number {a metric that is not a number fails} -body {
    set path [makeFile "\{\n\t\"finish__timing__hold__ws\": \"N/A\"\n\}\n" text.json]
    flow_figures::metric [flow_figures::read_metrics $path] finish__timing__hold__ws $path
} -returnCodes error -match glob -result {finish__timing__hold__ws in * is not a number*}

test metrics-garbled {a garbled metrics line fails} -body {
    flow_figures::read_metrics [makeFile "\{\n\t\"finish__timing__hold__ws\" 0.1\n\}\n" garbled.json]
} -returnCodes error -match glob -result {garbled metrics line in *}

test metrics-truncated {a metrics file cut short fails} -body {
    flow_figures::read_metrics [makeFile "\{\n\t\"finish__timing__hold__ws\": 0.1,\n" truncated.json]
} -returnCodes error -match glob -result {garbled metrics file *}

test drc-known {every listed violation is counted once} -body {
    flow_figures::count_drc [file join $reports 5_route_drc.rpt]
} -result 3

test drc-clean {an empty report lists no violation} -body {
    flow_figures::count_drc [makeFile "" clean.rpt]
} -result 0

test drc-garbled {an unknown line in the DRC report fails} -body {
    flow_figures::count_drc [makeFile "violation type: Short\n\tsrcs: net:a net:b\nsegmentation fault\n" drc_garbled.rpt]
} -returnCodes error -match glob -result {unread line in *: segmentation fault}

test drc-missing {a missing DRC report fails} -body {
    flow_figures::count_drc [file join $reports 5_absent.rpt]
} -returnCodes error -match glob -result {missing report *}

test figures-known {the known run gives its slack and 3 DRC plus 1 antenna violation} -body {
    set figures [flow_figures::figures $reports $logs {slow fast}]
    dict map {name value} $figures {format %.4g $value}
} -result {setup_slack_slow_ns 4998 hold_slack_slow_ns 0.32 setup_slack_fast_ns 4999 hold_slack_fast_ns 0.18 setup_slack_ns 4998 hold_slack_ns 0.18 drc_violations 3 antenna_violations 1 route_violations 4}

test figures-hold-disagrees {a final hold slack that differs from the corner report fails} -body {
    set folder [variant hold_disagrees [dict create logs/6_report.json "\{\n\t\"finish__timing__setup__ws\": 4997.5,\n\t\"finish__timing__hold__ws\": 0.36\n\}\n"]]
    flow_figures::figures [file join $folder reports] [file join $folder logs] {slow fast}
} -returnCodes error -result {hold_slack_ns differs between reports: 0.1800 and 0.36}

test figures-drc-disagrees {a DRC count that differs from the metrics fails} -body {
    set folder [variant drc_disagrees [dict create reports/5_route_drc.rpt ""]]
    flow_figures::figures [file join $folder reports] [file join $folder logs] {slow fast}
} -returnCodes error -result {the DRC report lists 0 violations and the metrics give 3}

test figures-missing-route {a missing route metrics file fails} -body {
    set folder [variant missing_route {}]
    file delete [file join $folder logs 5_2_route.json]
    flow_figures::figures [file join $folder reports] [file join $folder logs] {slow fast}
} -returnCodes error -match glob -result {missing report *5_2_route.json}

test figures-missing-corner-report {a missing corner report fails} -body {
    set folder [variant missing_corner {}]
    file delete [file join $folder reports 6_corner_slack.rpt]
    flow_figures::figures [file join $folder reports] [file join $folder logs] {slow fast}
} -returnCodes error -match glob -result {missing report *6_corner_slack.rpt}

cleanupTests
