# Closed-loop bench seeded from a first solution

source [file join [file dirname [info script]] seeded_ops.tcl]

if {$argc != 1} {
    puts stderr "usage: seeded_bench.tcl DECK"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    lassign [seeded::context] folder includes
    set log [seeded::closed_loop $folder $includes [file join $root [lindex $argv 0]]]
} message]} {
    puts stderr "Error: $message"
    exit 1
}
foreach {figure value} [figures $log] {
    puts "$figure = $value"
}
