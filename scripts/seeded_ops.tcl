# Seeded operating points of the buffer

source [file join [file dirname [info script]] ngspice_run.tcl]

namespace eval seeded {
    # Nets that place the closed loop: the feedback input, the bias and each gain stage's output
    variable loop_nets {inn nbias pbias xbias.vn xcore.diode xcore.drive xcore.drive_b xcore.n1 xcore.n2}

    # Nets that keep their place in trim mode, where the open loop's own outputs sit at a rail
    variable trim_nets {nbias pbias xbias.vn xcore.diode}

    # The DAC's reference, held in both kinds, and the DAC's place in the core: a subcircuit on the
    # schematic, labelled nets of the core in the extraction
    variable dac_nets {nunit pref ncopy}
    variable dac xcore.xdac.

    # Net names of the netlist in use, where known, and of its core alone
    variable names {}
    variable core_names {}
}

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

# Cards of a deck outside its control sections
proc seeded::circuit {text} {
    return [lindex [seeded::split_deck $text] 0]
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

# Nets of one kind, loop or trim, at a level, that the netlist in use names
proc seeded::nets {kind level output} {
    set nets [expr {$kind eq "loop" ? [list $output] : {}}]
    foreach net [set seeded::${kind}_nets] {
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

# Control lines that print every net of the loop kind
proc seeded::printing {level output} {
    set lines ""
    foreach net [seeded::nets loop $level $output] {
        append lines "print v($net)\n"
    }
    return $lines
}

# Nodeset card of one kind from a log that printed the nets
proc seeded::nodeset {log kind level output} {
    set card ".nodeset"
    foreach net [seeded::nets $kind $level $output] {
        append card " v($net)=[figure $log "v\\([string map {. \\.} $net]\\)"]"
    }
    return $card
}

# Run one deck and report how many of its operating points fell back to gmin stepping
# A search takes a trim-mode decision that converged only by the transient fallback, as the sign-off
# command takes such a point in a deck bench, and prints how many there were. Every other run fails on it.
proc seeded::run {folder name text {decisions 0}} {
    set log [run_deck $folder $name $text]
    set settled [regexp -all {Transient op finished successfully} $log]
    if {[regexp -all {Transient op started} $log] != $settled} {
        error "$name: the transient fallback did not finish"
    }
    if {$settled > 0 && !$decisions} {
        error "$name: an operating point converged only by the transient fallback"
    }
    puts "$name: [regexp -all {Starting dynamic gmin stepping} $log] operating points needed gmin stepping"
    if {$settled > 0} {
        puts "note: $name: $settled decisions converged only by the transient fallback"
    }
    return $log
}

# Control sections of a deck, each with its .control and .endc lines, in order
proc seeded::sections {text} {
    return [lindex [seeded::split_deck $text] 1]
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

# A closed-loop deck run with its loop held at the solution of its first point, returning the log
proc seeded::closed_loop {folder includes path} {
    global env
    if {[dict size $seeded::names] == 0} {
        seeded::labels $env(SIGNOFF_NETLIST)
    }
    set name [file rootname [file tail $path]]
    set deck [seeded::expand $path]
    set circuit [seeded::circuit $deck]
    lassign [seeded::level $circuit] level output

    set control ".control\nop\n[seeded::printing $level $output].endc\n"
    set log [seeded::run $folder ${name}_seed "* $name, first point\n$includes$circuit\n$control.end"]

    set nodeset [seeded::nodeset $log loop $level $output]
    return [seeded::run $folder $name "* $name\n$includes$deck\n$nodeset\n.end"]
}
