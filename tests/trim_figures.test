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

test best-code {the best code has the smallest offset magnitude, in either order} -body {
    list [trim_figures::best_code {{-2 -0.4e-3} {-1 0.1e-3} {0 0.5e-3}}] \
         [trim_figures::best_code {{0 0.5e-3} {-1 -0.3e-3} {-2 0.2e-3}}]
} -result {-1 -2}

test best-code-empty {no codes fail} -body {
    trim_figures::best_code {}
} -returnCodes error -result {no codes to choose from}

test levels-negative {sign and magnitude levels give a signed code} -body {
    list [trim_figures::code_from_levels {1.8 0 0 1.8 1.8 0} 1.8] \
         [trim_figures::code_from_levels {0 1.62 0 0 0 1.62} 1.62] \
         [trim_figures::code_from_levels {1.8 0 0 0 0 0} 1.8]
} -result {-6 17 0}

test levels-undecided {a level between the rails fails} -body {
    trim_figures::code_from_levels {0 0.9 0 0 0 0} 1.8
} -returnCodes error -match glob -result {trim level 0.9 V is neither*}

test levels-short {a missing level fails} -body {
    trim_figures::code_from_levels {0 0 0 0 0} 1.8
} -returnCodes error -match glob -result {expected 6 trim levels*}

cleanupTests
