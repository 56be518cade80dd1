# Tests of the settling measure

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]

# Run a deck and read its figures, with nan for a failed measure
proc figures {deck} {
    set log [exec ngspice -b $deck 2>@1]
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict lappend found $name $value
        }
        if {[regexp {meas\s+\w+\s+(\w+)\s.*failed} $line -> name]} {
            dict lappend found $name nan
        }
    }
    return $found
}

set found [figures [file join $here cases settle_known.sp]]

# ln(1000) time constants after a 20 ns edge
test settle-rise {a 100 ns pole settles to 0.1% in 0.70 us} -body {
    expr {abs([lindex [dict get $found rise_us] end] - 0.701) < 0.01}
} -result 1

test settle-fall {a 200 ns pole on the falling edge takes twice as long} -body {
    expr {abs([lindex [dict get $found fall_us] end] - 1.392) < 0.01}
} -result 1

test settle-window-outside {a window that never leaves its band gives no figure, not an old one} -body {
    list [dict exists $found late_us] [lindex [dict get $found band_exit] end]
} -result {0 nan}

cleanupTests
