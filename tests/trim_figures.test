# Tests of the trim figures

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts trim_figures.tcl]
set cases [file join [file dirname [info script]] cases]

# Make a sweep with a given step and sign
proc sweep {step {skip {}}} {
    set records {}
    for {set code -31} {$code <= 31} {incr code} {
        if {$code ne $skip} {
            lappend records [list $code [expr {$step * $code + 0.002}]]
        }
    }
    return $records
}

test dac-nominal {a 0.336 mV step gives its step and a 10.416 mV range} -body {
    set figures [trim_figures::dac [sweep 0.336e-3]]
    format "%.4f %.4f %d" [dict get $figures step_max_mv] [dict get $figures range_mv] [dict get $figures nonmonotonic_steps]
} -result {0.3360 10.4160 0}

test dac-double {a doubled step is seen as doubled} -body {
    format "%.4f" [dict get [trim_figures::dac [sweep 0.672e-3]] step_max_mv]
} -result {0.6720}

test dac-swapped-sign {a DAC of the wrong sign has a negative range and no monotonic step} -body {
    set figures [trim_figures::dac [sweep -0.336e-3]]
    format "%.4f %d" [dict get $figures range_mv] [dict get $figures nonmonotonic_steps]
} -result {-10.4160 62}

test dac-one-large-step {one large step is the largest, whichever side of zero it lies} -body {
    set low [sweep 0.336e-3]
    lset low 10 1 [expr {[lindex $low 10 1] - 0.1e-3}]
    set high [sweep 0.336e-3]
    lset high 50 1 [expr {[lindex $high 50 1] + 0.1e-3}]
    format "%.4f %.4f" [dict get [trim_figures::dac $low] step_max_mv] [dict get [trim_figures::dac $high] step_max_mv]
} -result {0.4360 0.4360}

test dac-missing-code {a missing code fails} -body {
    trim_figures::dac [sweep 0.336e-3 5]
} -returnCodes error -match glob -result {code 5 is missing}

test dac-garbled {a garbled record fails} -body {
    trim_figures::read_records [file join $cases trim_garbled.log] trim_code 2
} -returnCodes error -match glob -result {garbled trim_code record*}

test dac-no-records {a log without records fails} -body {
    trim_figures::read_records [file join $cases trim_conditions.log] trim_code 2
} -returnCodes error -match glob -result {no trim_code records*}

test offset-worst {the worst offset is the largest magnitude, of either sign} -body {
    format "%.3f" [trim_figures::worst_offset [trim_figures::read_records [file join $cases trim_conditions.log] trim_condition 3]]
} -result {1.200}

test offset-worst-order {the worst offset does not depend on the order} -body {
    set first [trim_figures::worst_offset {{27 1.8 -2e-3} {85 1.8 1e-3}}]
    set second [trim_figures::worst_offset {{85 1.8 1e-3} {27 1.8 -2e-3}}]
    list $first $second
} -result {2.0 2.0}

test offset-short {a sweep with missing conditions fails} -body {
    trim_figures::main offset [file join $cases trim_conditions_short.log]
} -returnCodes error -match glob -result {expected 9 trim conditions*}

cleanupTests
