# Seeded operating points of the buffer

source [file join [file dirname [info script]] ngspice_run.tcl]

namespace eval seeded {
    # Nets that place the loop, besides the pin: the feedback input, the bias and each gain stage's output
    # The bias's inner node vn is left free: held at its value at one temperature, it kept Newton from
    # the bias's solution at another (design notes, operating-point benches in one run).
    variable loop_nets {inn nbias pbias xcore.diode xcore.drive xcore.drive_b xcore.n1 xcore.n2}

    # The DAC's reference, and the DAC's place in the core: a subcircuit on the schematic, labelled
    # nets of the core in the extraction
    variable dac_nets {nunit pref ncopy}
    variable dac xcore.xdac.

    # Nets that sit a set voltage below the supply: the PMOS gate lines and the nodes that follow them
    variable supply_nets {pbias diode drive drive_b n1 n2 pref}

    # First guess of the held nets, read from the benches' own card
    variable guess {}

    # Net names of the netlist in use, where known, and of its core alone
    variable names {}
    variable core_names {}
}

# The first guess as a dictionary of net and volts, from the .param card of an include
proc seeded::read_guess {path} {
    set text [string map {"\n+" " "} [read_text $path]]
    set guess [dict create]
    foreach {match name value} [regexp -all -inline {\mguess_(\w+)=(\S+)} $text] {
        if {![string is double -strict $value]} {
            error "guess_$name in $path is not a number"
        }
        dict set guess $name $value
    }
    if {[dict size $guess] == 0} {
        error "$path holds no guess"
    }
    return $guess
}
set seeded::guess [seeded::read_guess [file join [file dirname [file dirname [file normalize [info script]]]] benches guess.inc]]

# Run folder and the sign-off's header and netlist as includes
proc seeded::context {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    seeded::labels $env(SIGNOFF_NETLIST)
    return [list $env(SIGNOFF_DIR) ".include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"]
}

# The DAC's place in a netlist and the net names that it holds
# An extraction under a layout fault keeps only the top cell's labels, so its inner nets go unnamed
# and the seeds fall back to the nets that remain.
proc seeded::labels {path} {
    set handle [open $path r]
    set netlist [read $handle]
    close $handle
    set seeded::dac [expr {[regexp -nocase -line {^\.subckt\s+trim_dac\s} $netlist] ? "xcore.xdac." : "xcore.xdac_"}]
    set seeded::names [dict create]
    foreach word [regexp -all -inline {[^\s=()]+} [string tolower $netlist]] {
        dict set seeded::names $word 1
    }
    set seeded::core_names [dict create]
    set text [string tolower "\n$netlist"]
    set start [string first "\n.subckt core " $text]
    if {$start >= 0} {
        set end [string first "\n.ends" $text $start]
        foreach word [regexp -all -inline {[^\s=()]+} [string range $text $start $end]] {
            dict set seeded::core_names $word 1
        }
    }
}

# A deck without its title, with the buffer's netlist included by its whole path and the
# bench's own include files written out
proc seeded::expand {path} {
    set text [read_text $path]
    set folder [file dirname $path]
    set lines {}
    foreach line [lrange [split $text "\n"] 1 end] {
        if {![regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]} {
            lappend lines $line
            continue
        }
        set name [file normalize [file join $folder [string trim $name {"'}]]]
        if {[file extension $name] eq ".spice"} {
            lappend lines ".include \"$name\""
        } else {
            lappend lines [read_text $name]
        }
    }
    return [join $lines "\n"]
}

# Hierarchy prefix of the buffer's nets in a deck, and the net on its output
proc seeded::level {circuit} {
    foreach line [split $circuit "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        set cell [string tolower [lindex $words end]]
        if {[string index $name 0] ne "x"} {
            continue
        }
        if {$cell eq "buffer" && [llength $words] == 14} {
            return [list "$name." [lindex $words 4]]
        }
        if {$cell eq "core" && [llength $words] == 15} {
            return [list "" [lindex $words 5]]
        }
    }
    error "the deck holds neither a buffer nor a core"
}

# Held nets at a level that the netlist in use names
proc seeded::nets {level output} {
    set nets [list $output]
    foreach net $seeded::loop_nets {
        lappend nets "$level$net"
    }
    foreach net $seeded::dac_nets {
        lappend nets "$level$seeded::dac$net"
    }
    if {[dict size $seeded::names] == 0} {
        return $nets
    }
    return [lmap net $nets {
        set path [split [string tolower $net] .]
        set known [expr {[lindex $path end-1] eq "xcore" ? $seeded::core_names : $seeded::names}]
        if {![dict exists $known [lindex $path end]]} {
            continue
        }
        set net
    }]
}

# The supply of the run's corner, or of the condition that the row names
proc seeded::supply {} {
    global env
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $env(SIGNOFF_VDD)
}

# Parameter and nodeset cards, each held net at a parameter that starts at the first guess
# A net below the supply is held at nodeset_vdd less its parameter, so that the card follows the
# supply when both are altered and the circuit reset.
proc seeded::cards {level output supply} {
    set params ".param nodeset_vdd=$supply"
    set card ".nodeset"
    foreach net [seeded::nets $level $output] {
        set name [seeded::parameter $net $output]
        append params [format " %s=%.4f" $name [dict get $seeded::guess [seeded::key $net $output]]]
        if {[seeded::below_supply $net]} {
            append card " v($net)={nodeset_vdd-$name}"
        } else {
            append card " v($net)={$name}"
        }
    }
    return "$params\n$card"
}

# Control lines that move each held net's parameter to the present solution, for the next reset
proc seeded::adopt {level output} {
    set lines ""
    foreach net [seeded::nets $level $output] {
        if {[seeded::below_supply $net]} {
            append lines "let nodeset_value = v(vdd)-v($net)\n"
        } else {
            append lines "let nodeset_value = v($net)\n"
        }
        append lines "alterparam [seeded::parameter $net $output] = \$&nodeset_value\n"
    }
    return $lines
}

# The parameter that holds a net, and the net's key in the first guess
proc seeded::parameter {net output} {
    return "nodeset_[seeded::key $net $output]"
}

proc seeded::key {net output} {
    return [expr {$net eq $output ? "out" : [seeded::short_name $net]}]
}

# Whether a net sits a set voltage below the supply
proc seeded::below_supply {net} {
    return [expr {[seeded::short_name $net] in $seeded::supply_nets}]
}

# A net's name within its block: the DAC's nets lose the prefix that the extraction gives them
proc seeded::short_name {net} {
    set name [lindex [split $net .] end]
    regsub {^xdac_} $name {} name
    return $name
}

# Run one deck and report how many of its operating points fell back to gmin stepping
# A point settled only by ngspice's transient fallback fails the run: that fallback takes the state at
# the end of a 10 us transient, which can leave the DAC's start-up path part way (design notes,
# systematic offset, attempt 2).
proc seeded::run {folder name text} {
    set log [run_deck $folder $name $text]
    if {[regexp {Transient op started} $log]} {
        error "$name: an operating point converged only by the transient fallback"
    }
    puts "$name: [regexp -all {Starting dynamic gmin stepping} $log] operating points needed gmin stepping"
    return $log
}

# A deck's cards outside its control sections, and the sections themselves
proc seeded::split_deck {text} {
    set kept {}
    set sections {}
    set control 0
    foreach line [split $text "\n"] {
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$word eq ".control"} {
            set control 1
            set lines {}
        }
        if {$control} {
            lappend lines $line
        } else {
            lappend kept $line
        }
        if {$word eq ".endc"} {
            set control 0
            lappend sections [join $lines "\n"]
        }
    }
    return [list [join $kept "\n"] $sections]
}

# Control lines that set the six trim sources to a signed code at a logic level
proc seeded::code_sources {code level} {
    set magnitude [expr {abs($code)}]
    set lines "alter vtrim5 dc = [expr {$code < 0 ? $level : 0}]\n"
    foreach bit {4 3 2 1 0} {
        append lines "alter vtrim$bit dc = [expr {($magnitude >> $bit) & 1 ? $level : 0}]\n"
    }
    return $lines
}

# A closed-loop deck run in one pass: its first point from the first guess, then the deck's own
# analyses with the loop held at that point's solution
proc seeded::closed_loop {folder includes path} {
    global env
    if {[dict size $seeded::names] == 0} {
        seeded::labels $env(SIGNOFF_NETLIST)
    }
    set name [file rootname [file tail $path]]
    lassign [seeded::split_deck [seeded::expand $path]] circuit sections
    lassign [seeded::level $circuit] level output
    set cards [seeded::cards $level $output [seeded::supply]]
    set first ".control\nop\n[seeded::adopt $level $output]reset\n.endc"
    return [seeded::run $folder $name "* $name\n$includes$circuit\n$cards\n$first\n[join $sections \n]\n.end"]
}
