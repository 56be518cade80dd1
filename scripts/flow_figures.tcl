# Flow figures from the final reports

namespace eval flow_figures {}

proc flow_figures::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read a metrics file, in which a later value of a key replaces the earlier one
proc flow_figures::read_metrics {path} {
    set metrics {}
    set lines [split [string trim [flow_figures::read_text $path]] "\n"]
    if {[lindex $lines 0] ne "\{" || [lindex $lines end] ne "\}"} {
        error "garbled metrics file $path"
    }
    foreach line [lrange $lines 1 end-1] {
        if {![regexp {^\s*"([^"]+)":\s*(.*?),?\s*$} $line -> key value]} {
            error "garbled metrics line in $path: $line"
        }
        dict set metrics $key $value
    }
    return $metrics
}

# One numeric metric
proc flow_figures::metric {metrics key path} {
    if {![dict exists $metrics $key]} {
        error "no $key in $path"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "$key in $path is not a number: $value"
    }
    return $value
}

# Worst slack of each corner and side from the corner report
proc flow_figures::read_corner_slack {path} {
    set slacks {}
    set corner {}
    set side {}
    set table 0
    foreach line [split [flow_figures::read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            set table 0
        } elseif {[regexp {^Corner: (\S+)$} $line -> corner]} {
            set side {}
        } elseif {[regexp {^Path delay: (max|min)$} $line -> side]} {
            if {$corner eq {}} {
                error "path delay before any corner in $path"
            }
            if {[dict exists $slacks $corner $side]} {
                error "corner $corner $side is given twice in $path"
            }
        } elseif {[regexp {^Group\s+Slack$} $line]} {
            if {$side eq {}} {
                error "slack table without a corner and side in $path"
            }
            set table 1
        } elseif {[regexp {^-+$} $line] && $table} {
            continue
        } elseif {$table && [regexp {^(\S+)\s+(\S+)$} $line -> group slack]
                  && [string is double -strict $slack]} {
            if {![dict exists $slacks $corner $side] || $slack < [dict get $slacks $corner $side]} {
                dict set slacks $corner $side $slack
            }
        } else {
            error "unread line in $path: $line"
        }
    }
    return $slacks
}

# Worst slack of one side over the named corners
proc flow_figures::worst_slack {slacks side corners} {
    set worst {}
    foreach corner $corners {
        if {![dict exists $slacks $corner $side]} {
            error "no $side slack at corner $corner"
        }
        set slack [dict get $slacks $corner $side]
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq {}} {
        error "no corners to take the worst of"
    }
    return $worst
}

# Violations listed in the detailed router's DRC report
# Each violation starts a line, and its details follow on indented lines.
proc flow_figures::count_drc {path} {
    set count 0
    foreach line [split [flow_figures::read_text $path] "\n"] {
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count > 0 && [regexp {^\s+(srcs|bbox|congestion information)\M} $line]} {
            continue
        } elseif {[string trim $line] ne ""} {
            error "unread line in $path: $line"
        }
    }
    return $count
}

# Check that two figures of one quantity agree
proc flow_figures::agree {name first second tolerance} {
    if {abs($first - $second) > $tolerance} {
        error "$name differs between reports: $first and $second"
    }
}

# Every figure of a finished run
proc flow_figures::figures {reports logs corners} {
    set corner_report [file join $reports 6_corner_slack.rpt]
    set slacks [flow_figures::read_corner_slack $corner_report]
    set figures {}
    foreach corner $corners {
        dict set figures setup_slack_${corner}_ns [flow_figures::worst_slack $slacks max [list $corner]]
        dict set figures hold_slack_${corner}_ns [flow_figures::worst_slack $slacks min [list $corner]]
    }
    set setup [flow_figures::worst_slack $slacks max $corners]
    set hold [flow_figures::worst_slack $slacks min $corners]

    # The final metrics must give the same worst slack
    set final_path [file join $logs 6_report.json]
    set final [flow_figures::read_metrics $final_path]
    flow_figures::agree setup_slack_ns $setup [flow_figures::metric $final finish__timing__setup__ws $final_path] 0.01
    flow_figures::agree hold_slack_ns $hold [flow_figures::metric $final finish__timing__hold__ws $final_path] 0.01

    # Routing and antenna violations after the last detailed route
    set route_path [file join $logs 5_2_route.json]
    set route [flow_figures::read_metrics $route_path]
    set drc [flow_figures::metric $route detailedroute__route__drc_errors $route_path]
    set antenna [flow_figures::metric $route detailedroute__antenna__violating__nets $route_path]
    set listed [flow_figures::count_drc [file join $reports 5_route_drc.rpt]]
    if {$listed != $drc} {
        error "the DRC report lists $listed violations and the metrics give $drc"
    }

    dict set figures setup_slack_ns $setup
    dict set figures hold_slack_ns $hold
    dict set figures drc_violations [expr {int($drc)}]
    dict set figures antenna_violations [expr {int($antenna)}]
    dict set figures route_violations [expr {int($drc) + int($antenna)}]
    return $figures
}

proc flow_figures::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
