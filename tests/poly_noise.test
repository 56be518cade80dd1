# Test that the bias resistor's kit device makes thermal noise

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]

test poly-noise {res_high_po shows the thermal noise of its resistance at 27 C} -body {
    set log [exec ngspice -b [file join $here cases poly_noise.sp] 2>@1]
    regexp -line {^resistance\s*=\s*(\S+)} $log -> resistance
    regexp -line {^input_noise\s*=\s*(\S+)} $log -> noise
    set thermal [expr {sqrt(4 * 1.380649e-23 * 300.15 * $resistance)}]
    expr {abs($noise / $thermal - 1) < 0.1}
} -result 1

cleanupTests
