# Tests of the model's measurement procs

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts model_figures.tcl]
set two_pi [expr {2 * acos(-1)}]

# Write records as ngspice's wrdata does, the scale before every value
proc write_record {name records} {
    set lines {}
    foreach record $records {
        set line {}
        foreach value [lrange $record 1 end] {
            append line [format " %.8e %.8e" [lindex $record 0] $value]
        }
        lappend lines $line
    }
    return [makeFile [join $lines \n] $name]
}

# Frequencies from 0.01 Hz to 1 GHz, 20 a decade
proc frequencies {} {
    return [lmap step [lsearch -all [lrepeat 221 x] x] {expr {0.01 * 10 ** ($step / 20.0)}}]
}

# Transfer given as numerator and denominator factors (1 + s/w), times a gain
proc transfer {gain zeros poles} {
    global two_pi
    set records {}
    foreach frequency [frequencies] {
        set value [list $gain 0.0]
        foreach zero $zeros {
            set value [model_figures::divide $value [model_figures::divide {1.0 0.0} [list 1.0 [expr {$frequency / $zero}]]]]
        }
        foreach pole $poles {
            set value [model_figures::divide $value [list 1.0 [expr {$frequency / $pole}]]]
        }
        lappend records [list $frequency {*}$value]
    }
    return $records
}

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1) < $tolerance}]
}

# Records read from ngspice
test read-ngspice {an inverting gain of 50 with a 10 kHz pole, and 1 pF, read from ngspice's own file} -setup {
    set folder [makeDirectory ngspice]
    set old [pwd]
    cd $folder
    exec ngspice -b [file join $cases model_one_pole.sp] 2>@1
    cd $old
} -body {
    set records [model_figures::read_record [file join $folder model_one_pole.txt] 4]
    list [near [model_figures::gain $records -1] 50 1e-4] \
         [near [model_figures::corner $records] 1e4 1e-3] \
         [near [model_figures::capacitance $records 1e6 3] 1e-12 1e-4]
} -cleanup {
    removeDirectory ngspice
} -result {1 1 1}

test read-garbled {a line holding nan fails} -body {
    model_figures::read_record [file join $cases model_garbled.txt] 2
} -returnCodes error -match glob -result {garbled line 2 of *}

test read-width {a record of the wrong width fails} -body {
    model_figures::read_record [write_record narrow.txt {{1 2} {10 3}}] 2
} -returnCodes error -match glob -result {garbled line 1 of *}

test read-missing {a missing record fails} -body {
    model_figures::read_record [file join $cases no_such_record.txt] 1
} -returnCodes error -match glob -result {no record *}

test read-empty {an empty record fails} -body {
    model_figures::read_record [makeFile "" empty.txt] 1
} -returnCodes error -match glob -result {no record in *}

# Gain and corner
test gain-sign {an inverting gain read as non-inverting fails} -body {
    model_figures::gain [transfer -64 {} {7.7e3}] 1
} -returnCodes error -match glob -result {the gain at * not of sign 1}

test corner-one-pole {a 7.7 kHz pole is read within 0.5%, and twice it as twice} -body {
    list [near [model_figures::corner [transfer -64 {} {7.7e3}]] 7.7e3 5e-3] \
         [near [model_figures::corner [transfer -64 {} {15.4e3}]] 15.4e3 5e-3]
} -result {1 1}

test corner-none {a flat record has no corner} -body {
    model_figures::corner [transfer 2 {} {1e12}]
} -returnCodes error -match glob -result {the gain never falls to *}

# Mirror doublet
test doublet-exact {a pole at 344 kHz with its zero at 821 kHz is read back} -body {
    lassign [model_figures::doublet [transfer 40.5e-6 {821e3} {344e3}]] pole zero
    list [near $pole 344e3 1e-4] [near $zero 821e3 1e-4]
} -result {1 1}

test doublet-feedthrough {a rise from feedthrough above the doublet is left out of the fit} -body {
    lassign [model_figures::doublet [transfer 40.5e-6 {821e3 3e7} {344e3}]] pole zero
    list [near $pole 344e3 0.05] [near $zero 821e3 0.05]
} -result {1 1}

test doublet-swapped {a zero below its pole raises the gain and fails} -body {
    model_figures::doublet [transfer 40.5e-6 {344e3} {821e3}]
} -returnCodes error -match glob -result {the record holds no doublet*}

test doublet-flat {a flat record fails} -body {
    model_figures::doublet [transfer 40.5e-6 {} {}]
} -returnCodes error -result {the record holds no doublet}

# Capacitance
test capacitance-known {1.04 pF is read at 1 MHz} -body {
    set records [lmap frequency [frequencies] {list $frequency 0.0 [expr {$two_pi * $frequency * 1.04e-12}]}]
    near [model_figures::capacitance $records 1e6] 1.04e-12 1e-6
} -result 1

test capacitance-inductive {a negative susceptance fails} -body {
    set records [lmap frequency [frequencies] {list $frequency 0.0 [expr {-$two_pi * $frequency * 1e-12}]}]
    model_figures::capacitance $records 1e6
} -returnCodes error -match glob -result {*not capacitive}

# Fourth and third stages
test two-pole-known {poles at 333 kHz and 52 MHz of an inverting gain of 43.3 are read back} -body {
    set figures [model_figures::two_pole [transfer -43.3 {} {333e3 52e6}] 0.79]
    list [near [dict get $figures gain] 43.3 1e-4] [near [dict get $figures first] 333e3 5e-3] \
         [near [dict get $figures second] 52e6 0.01]
} -result {1 1 1}

test two-pole-double {a second pole at twice the frequency is read as twice} -body {
    near [dict get [model_figures::two_pole [transfer -43.3 {} {333e3 104e6}] 0.79] second] 104e6 0.01
} -result 1

test two-pole-sign {a non-inverting stage fails} -body {
    model_figures::two_pole [transfer 43.3 {} {333e3 52e6}] 0.79
} -returnCodes error -match glob -result {the gain at * not of sign -1}

test two-pole-single {one pole alone gives no second pole} -body {
    model_figures::two_pole [transfer -43.3 {} {333e3}] 0.79
} -returnCodes error -match glob -result {no second pole below *}

test pair-formula {the closed inner loop of 0.79 x 43.3 over poles at 333 kHz and 52 MHz} -body {
    lassign [model_figures::pair 43.3 0.79 333e3 52e6] frequency damping
    list [near $frequency [expr {sqrt(35.207 * 333e3 * 52e6)}] 1e-9] [near $damping [expr {52.333e6 / (2 * $frequency)}] 1e-9]
} -result {1 1}

# Slew
proc ramp {from to rate start} {
    set records {}
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {$step * 2e-9}]
        set value [expr {$time < $start ? $from : $from + ($to > $from ? 1 : -1) * $rate * ($time - $start)}]
        if {($to - $value) * ($to - $from) < 0} {
            set value $to
        }
        lappend records [list $time $value]
    }
    return $records
}

test slew-rise {a rise of 1.5 V/us is read back} -body {
    near [model_figures::slew [ramp 0.7 1.1 1.5e6 0.2e-6] 0.7 1.1 0 2e-6] 1.5e6 1e-3
} -result 1

test slew-fall {a fall of 1.9 V/us is read back as a positive rate} -body {
    near [model_figures::slew [ramp 1.1 0.7 1.9e6 0.2e-6] 1.1 0.7 0 2e-6] 1.9e6 1e-3
} -result 1

test slew-swapped {a fall taken for a rise fails} -body {
    model_figures::slew [ramp 1.1 0.7 1.9e6 0.2e-6] 0.7 1.1 0 2e-6
} -returnCodes error -result {the step runs the other way}

test slew-short {a step that never reaches 80% fails} -body {
    model_figures::slew [ramp 0.7 0.9 1.5e6 0.2e-6] 0.7 1.1 0 2e-6
} -returnCodes error -match glob -result {the step never crosses 1.02* V between 0 and 2e-6 s}

# Netlist reading
test parasitics-mapped {Cc keeps its size, wire loads land on the leaves' nets, other nets are quiet} -body {
    set handle [open [file join $cases model_core.spice] r]
    set text [read $handle]
    close $handle
    model_figures::core_parasitics $text {xdac {nunit pref} xfirst {tail} xthird {sink_gate}}
} -result {{xcc1 n1 out sky130_fd_pr__cap_mim_m3_1 W=20 L=22 MF=1} {cwire1 diode n1 64f} {cwire2 n1 out 5.7e-14} {cwire3 xdac.nunit diode 2e-15} {cwire4 n1 0 3e-15} {cwire5 xfirst.tail 0 5e-15} {cwire6 xdac.nunit xdac.pref 1e-15} {cwire7 0 out 1e-15}}

test parasitics-garbled {a capacitor without a value fails} -body {
    model_figures::core_parasitics [exec cat [file join $cases model_core_garbled.spice]] {}
} -returnCodes error -match glob -result {garbled capacitor:*}

test parasitics-no-cc {a core without Cc from n1 to out fails} -body {
    model_figures::core_parasitics [exec cat [file join $cases model_core_open.spice]] {}
} -returnCodes error -result {the netlist's core holds no Cc from n1 to out}

test parasitics-no-core {a netlist without the core fails} -body {
    model_figures::core_parasitics "* nothing\n.subckt bias vdd vss\n.ends\n" {}
} -returnCodes error -result {the netlist holds no subcircuit core}

test leaf-nets {a leaf's nets are its devices' nodes, without models or parameters} -body {
    model_figures::leaf_nets ".subckt third vdd out\nXMsink out sink_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5\n+ W=30\nr1 a b 1k\n.ends"
} -result {a b out sink_gate vss}

cleanupTests
