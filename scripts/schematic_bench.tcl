# Bench on the schematics of the core's blocks

source [file join [file dirname [info script]] ngspice_run.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
if {$argc != 1} {
    puts stderr "usage: schematic_bench.tcl DECK"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "Error: $name is not set"
        exit 1
    }
}
set source [file join $root [lindex $argv 0]]
set folder $env(SIGNOFF_DIR)

# Find the core's blocks that the sign-off netlist does not already hold
set defined [lmap {match name} [subcircuits $env(SIGNOFF_NETLIST)] {string tolower $name}]
set handle [open [file join $root spice core.spice] r]
set core [read $handle]
close $handle
set leaves {}
foreach {match name} [regexp -all -inline -line {^x\S+\s.*\s(\w+)\s*$} $core] {
    if {[string match sky130_* $name] || [string tolower $name] in $defined || $name in $leaves} {
        continue
    }
    set path [file join $root build netlist $name.spice]
    if {![file exists $path]} {
        puts stderr "Error: $path is missing; run make netlists"
        exit 1
    }
    lappend leaves $name
}

# Compose the deck: models, sign-off cells, schematic leaves, then the bench with its includes made absolute
set handle [open $source r]
set body [read $handle]
close $handle
set body [regsub {^[^\n]*\n} $body ""]
set benches [file dirname $source]
set body [regsub -all -line {^(\.include\s+)(\S+)$} $body "\\1$benches/\\2"]
set deck "* [file rootname [file tail $source]] on the schematics\n"
append deck ".include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"
foreach name $leaves {
    append deck ".include \"[file join $root build netlist $name.spice]\"\n"
}
append deck ".include \"[file join $root spice core.spice]\"\n" $body "\n.end\n"

if {[catch {set log [run_deck $folder bench $deck]} message]} {
    puts stderr "Error: $message"
    exit 1
}
set found [figures $log]
if {[llength $found] == 0} {
    puts stderr "Error: the bench printed no figures"
    exit 1
}
foreach {name value} $found {
    puts "$name = $value"
}
