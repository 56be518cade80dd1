# Tests of the ngspice runner of the command benches

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts ngspice_run.tcl]
set cases [file join [file dirname [info script]] cases]
set folder [tcltest::makeDirectory runs]

test figures-known {printed figures are read in order, and other lines are passed over} -body {
    figures "running bench\npower_mw = 7.91e-01\nnot a figure = abc\n  gain_db = 115.6\nugb_mhz = 2.5\n"
} -result {power_mw 7.91e-01 ugb_mhz 2.5}

test figure-missing {a figure that was not printed fails} -body {
    figure "power_mw = 0.79\n" supply
} -returnCodes error -result {no figure supply}

test figure-garbled {a figure that is not a number fails} -body {
    figure "power_mw = 0.7.9\n" power_mw
} -returnCodes error -result {no figure power_mw}

test run-deck-known {a divider deck prints its known answer} -body {
    set log [run_deck $folder divider "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nlet middle = v(b)\nprint middle\n.endc\n.end"]
    format %.4f [figure $log middle]
} -result 1.2000

test run-deck-unknown-subcircuit {a deck that instantiates an unknown subcircuit fails} -body {
    run_deck $folder missing "* missing\nv1 a 0 1.8\nx1 a 0 nothing\n.control\nop\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice failed on missing*}

cleanupTests
