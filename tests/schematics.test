# Tests that generated schematics are up to date

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

test trim-dac-schematic {the committed trim DAC schematic is the script's output} -body {
    set fresh [file join [tcltest::temporaryDirectory] trim_dac_fresh.sch]
    exec [info nameofexecutable] [file join $root scripts trim_dac_schematic.tcl] $fresh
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

test trim-dac-schematic-flag {the generator refuses a flag in place of the output} -body {
    catch {exec [info nameofexecutable] [file join $root scripts trim_dac_schematic.tcl] --stdout} message
    set message
} -match glob -result {usage: *}

test trim-dac-schematic-bare-name {the generator refuses an output that is not a schematic} -body {
    catch {exec [info nameofexecutable] [file join $root scripts trim_dac_schematic.tcl] trim_dac} message
    set message
} -match glob -result {usage: *}

test trim-dac-schematic-no-argument {the generator prints its usage without an output} -body {
    catch {exec [info nameofexecutable] [file join $root scripts trim_dac_schematic.tcl]} message
    set message
} -match glob -result {usage: *}

cleanupTests
