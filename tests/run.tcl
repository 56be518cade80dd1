# Own tests

set here [file dirname [file normalize [info script]]]
set env(SPICE_USERINIT_DIR) $here
set passed 0
set failed 0

# Run each test file in its own interpreter and add up its totals
foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        puts $output
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "[file tail $file] gave no totals"
        incr failed
        continue
    }
    if {$fail > 0 || $skip > 0} {
        puts $output
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
