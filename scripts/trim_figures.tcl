# Trim figures from a bench log

namespace eval trim_figures {}

# Read the numeric records that follow a tag, one record a line
proc trim_figures::read_records {path tag width} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set records {}
    foreach line [split $text "\n"] {
        if {[lindex $line 0] ne $tag} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != $width} {
            error "garbled $tag record: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "garbled $tag record: $line"
            }
        }
        lappend records $fields
    }
    if {[llength $records] == 0} {
        error "no $tag records in $path"
    }
    return $records
}

# Step, range and monotonicity of the code sweep, in mV
proc trim_figures::dac {records} {
    foreach record $records {
        lassign $record code offset
        set code [expr {int($code)}]
        if {[info exists offsets($code)]} {
            error "code $code is given twice"
        }
        set offsets($code) [expr {1000.0 * $offset}]
    }
    for {set code -31} {$code <= 31} {incr code} {
        if {![info exists offsets($code)]} {
            error "code $code is missing"
        }
    }

    set step_max 0.0
    set step_min Inf
    set reversed 0
    for {set code -30} {$code <= 31} {incr code} {
        set step [expr {$offsets($code) - $offsets([expr {$code - 1}])}]
        if {$step <= 0} {
            incr reversed
        }
        set step_max [expr {max($step_max, abs($step))}]
        set step_min [expr {min($step_min, $step)}]
    }

    # Each sign's range is counted in the direction that the code should move the offset
    set range [expr {min($offsets(31) - $offsets(0), $offsets(0) - $offsets(-31))}]
    return [dict create range_mv $range step_max_mv $step_max step_min_mv $step_min nonmonotonic_steps $reversed]
}

# Worst offset over the trim sweep, in mV
proc trim_figures::worst_offset {records} {
    set worst 0.0
    foreach record $records {
        set worst [expr {max($worst, abs(1000.0 * [lindex $record end]))}]
    }
    return $worst
}

# The code whose closed-loop offset is smallest
proc trim_figures::best_code {records} {
    set best {}
    foreach record $records {
        lassign $record code offset
        if {$best eq {} || abs($offset) < $smallest} {
            set best [expr {int($code)}]
            set smallest [expr {abs($offset)}]
        }
    }
    if {$best eq {}} {
        error "no codes to choose from"
    }
    return $best
}

# Searches that missed their code, or left more than half a step with it applied
proc trim_figures::rounding_errors {codes expected residuals} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $expected] || [llength $codes] != [llength $residuals]} {
        error "codes, expected codes and residuals do not pair up"
    }
    set errors 0
    foreach code $codes want $expected residual $residuals {
        if {![string is integer -strict $code] || ![string is double -strict $residual]} {
            error "garbled search result: code $code, residual $residual"
        }
        if {$code != $want || abs($residual) > 0.5} {
            incr errors
        }
    }
    return $errors
}

# Signed code from the six trim levels, sign first
proc trim_figures::code_from_levels {levels supply} {
    if {[llength $levels] != 6} {
        error "expected 6 trim levels, got [llength $levels]"
    }
    set bits {}
    foreach level $levels {
        if {$level < 0.1 * $supply} {
            lappend bits 0
        } elseif {$level > 0.9 * $supply} {
            lappend bits 1
        } else {
            error "trim level $level V is neither low nor high at $supply V"
        }
    }
    set magnitude 0
    foreach bit [lrange $bits 1 end] {
        set magnitude [expr {2 * $magnitude + $bit}]
    }
    return [expr {[lindex $bits 0] ? -$magnitude : $magnitude}]
}

proc trim_figures::main {kind path} {
    switch -- $kind {
        dac {
            set figures [trim_figures::dac [trim_figures::read_records $path trim_code 2]]
        }
        offset {
            set records [trim_figures::read_records $path trim_condition 3]
            if {[llength $records] != 9} {
                error "expected 9 trim conditions in $path, found [llength $records]"
            }
            set figures [dict create offset_mv [trim_figures::worst_offset $records]]
        }
        default {
            error "unknown figure kind $kind"
        }
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: trim_figures.tcl dac|offset LOG"
        exit 2
    }
    if {[catch {trim_figures::main {*}$argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
