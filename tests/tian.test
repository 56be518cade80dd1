# Tests of the double-injection loop measure

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]

# Run a deck and read its printed figures, each name with its values in the order printed
proc figures {deck} {
    set log [exec ngspice -b $deck 2>@1]
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict lappend found $name $value
        }
        if {[regexp {^loop at input (\S+) V} $line -> level]} {
            dict lappend found level $level
        }
    }
    return $found
}

# Run a copy of a case with another list of input levels, its include made absolute
proc level_figures {case levels} {
    global here
    set handle [open [file join $here cases $case] r]
    set text [read $handle]
    close $handle
    set text [string map [list "( 2 1 )" "( $levels )" "../../benches/" "[file dirname $here]/benches/"] $text]
    set path [file join [temporaryDirectory] tian_levels_copy.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    try {
        return [figures $path]
    } finally {
        file delete $path
    }
}

# Compare each printed figure with the expected one of its level
proc matches {found levels} {
    set result {}
    foreach level $levels gain [dict get $found gain_db] crossover [dict get $found ugb_mhz] margin [dict get $found pm_deg] {
        lassign [expected [expr {1000.0 * $level}]] want_gain want_crossover want_margin
        lappend result [expr {abs($gain - $want_gain) < 0.05 && abs($crossover / $want_crossover - 1) < 0.01 && abs($margin - $want_margin) < 0.5}]
    }
    return $result
}

# Expected figures of gain*1000/1100/((1+s/w1)(1+s/w2))
proc expected {{amplifier 1000.0}} {
    set gain [expr {$amplifier * 1000.0 / 1100.0}]
    set low 1e3
    set high 1e6
    set frequency 1e4
    for {set i 0} {$i < 200} {incr i} {
        set magnitude [expr {$gain / sqrt((1 + ($frequency/$low)**2) * (1 + ($frequency/$high)**2))}]
        set frequency [expr {$frequency * $magnitude ** 0.5}]
    }
    set phase [expr {-(atan($frequency/$low) + atan($frequency/$high)) * 180 / acos(-1)}]
    return [list [expr {20 * log10($gain)}] [expr {$frequency / 1e6}] [expr {180 + $phase}]]
}

test tian-known-loop {gain, crossover and margin of a known loop} -body {
    set found [figures [file join $here cases tian_known.sp]]
    lassign [expected] gain crossover margin
    list [expr {abs([lindex [dict get $found gain_db] 0] - $gain) < 0.05}] \
         [expr {abs([lindex [dict get $found ugb_mhz] 0] / $crossover - 1) < 0.01}] \
         [expr {abs([lindex [dict get $found pm_deg] 0] - $margin) < 0.5}]
} -result {1 1 1}

test tian-positive-feedback {the same loop with its sign swapped has a negative margin} -body {
    set found [figures [file join $here cases tian_positive.sp]]
    lassign [expected] gain crossover margin
    list [expr {abs([lindex [dict get $found ugb_mhz] 0] / $crossover - 1) < 0.01}] \
         [expr {abs([lindex [dict get $found pm_deg] 0] - ($margin - 180)) < 0.5}]
} -result {1 1}

test tian-levels {each input level prints its own figures, in the order listed} -body {
    set found [figures [file join $here cases tian_levels.sp]]
    list [dict get $found level] [matches $found {2 1}]
} -result {{2 1} {1 1}}

test tian-levels-reversed {the levels in the other order give each level the same figures} -body {
    set found [level_figures tian_levels.sp "1 2"]
    list [dict get $found level] [matches $found {1 2}]
} -result {{1 2} {1 1}}

test tian-levels-no-crossover {a level whose loop never crosses unity prints no crossover, not the last one} -body {
    set found [level_figures tian_levels.sp "1 0.0001"]
    list [dict get $found level] [llength [dict get $found gain_db]] [llength [dict get $found ugb_mhz]] [llength [dict get $found pm_deg]]
} -result {{1 0.0001} 2 1 1}

cleanupTests
