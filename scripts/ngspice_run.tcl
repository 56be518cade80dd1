# ngspice runs for command benches

# Write a deck, run it in batch and return its log, failing on any error line
proc run_deck {folder name text} {
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    puts "running $name"
    if {[catch {exec ngspice -b $deck > [file join $folder $name.log] 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    set handle [open [file join $folder $name.log] r]
    set log [read $handle]
    close $handle
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|could not find|unknown subckt} $line]} {
            error "$name: $line"
        }
    }
    return $log
}

# Whole text of a file
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read one printed figure
proc figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

# Every printed figure, in the order printed
proc figures {log} {
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            lappend found $name $value
        }
    }
    return $found
}

# Subcircuit names that a netlist defines
proc subcircuits {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text]
}
