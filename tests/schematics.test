# Tests that generated schematics are up to date

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

test trim-dac-schematic {the committed trim DAC schematic is the script's output} -body {
    set fresh [file join [tcltest::temporaryDirectory] trim_dac.sch]
    exec python3 [file join $root scripts trim_dac_schematic.py] $fresh
    set handle [open $fresh r]
    set made [read $handle]
    close $handle
    set handle [open [file join $root xschem trim_dac.sch] r]
    set committed [read $handle]
    close $handle
    expr {$made eq $committed}
} -cleanup {
    file delete $fresh
} -result 1

cleanupTests
