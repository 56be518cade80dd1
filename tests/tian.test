# Tests of the double-injection loop measure

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]

# Run a deck and read its printed figures
proc figures {deck} {
    set log [exec ngspice -b $deck 2>@1]
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Expected figures of 909.09/((1+s/w1)(1+s/w2))
proc expected {} {
    set gain [expr {1000.0 * 1000.0 / 1100.0}]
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
    list [expr {abs([dict get $found gain_db] - $gain) < 0.05}] \
         [expr {abs([dict get $found ugb_mhz] / $crossover - 1) < 0.01}] \
         [expr {abs([dict get $found pm_deg] - $margin) < 0.5}]
} -result {1 1 1}

test tian-positive-feedback {the same loop with its sign swapped has a negative margin} -body {
    set found [figures [file join $here cases tian_positive.sp]]
    lassign [expected] gain crossover margin
    list [expr {abs([dict get $found ugb_mhz] / $crossover - 1) < 0.01}] \
         [expr {abs([dict get $found pm_deg] - ($margin - 180)) < 0.5}]
} -result {1 1}

cleanupTests
