# Tests of the seeded operating points and the rounding count

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts seeded_ops.tcl]
source [file join [file dirname [info script]] .. scripts trim_figures.tcl]

test level-buffer {a deck with a buffer puts the nets below it, and its fourth node is the output} -body {
    seeded::level "vdd vdd 0 1.8\nxbuffer vdd 0 in pin t5 t4 t3 t2 t1 t0 mode decision buffer\ncload pin 0 100p"
} -result {xbuffer. pin}

test level-core {a deck with the core's blocks at its top level takes its fifth node as the output} -body {
    seeded::level "xbias vdd 0 nbias pbias bias\nxcore vdd 0 inp inn pin t5 t4 t3 t2 t1 t0 mode nbias core"
} -result {{} pin}

test level-none {a deck with neither is refused} -body {
    seeded::level "xbias vdd 0 nbias pbias bias"
} -returnCodes error -match glob -result {*neither a buffer nor a core*}

test nets-held {the pin, the feedback input, the bias, the stages and the DAC's reference are held, the bias's vn is not} -body {
    seeded::nets xb. out
} -result {out xb.inn xb.nbias xb.pbias xb.xcore.diode xb.xcore.drive xb.xcore.drive_b xb.xcore.n1 xb.xcore.n2 xb.xcore.xdac.nunit xb.xcore.xdac.pref xb.xcore.xdac.ncopy}

test nets-extracted {in the extraction the DAC's nets are the core's labels} -body {
    set seeded::dac xcore.xdac_
    set nets [seeded::nets "" out]
    set seeded::dac xcore.xdac.
    lrange $nets end-2 end
} -result {xcore.xdac_nunit xcore.xdac_pref xcore.xdac_ncopy}

test cards-guess {the parameters start at the first guess, and a net below the supply is held against nodeset_vdd} -body {
    set seeded::dac xcore.xdac_
    lassign [split [seeded::cards "" pin 1.62] "\n"] params card
    set seeded::dac xcore.xdac.
    list [lrange $params 0 2] [lindex $params end] [lrange $card 1 2] [lindex $card 5] [lindex $card 10]
} -result {{.param nodeset_vdd=1.62 nodeset_out=0.9000} nodeset_ncopy=0.6820 {v(pin)={nodeset_out} v(inn)={nodeset_inn}} v(xcore.diode)={nodeset_vdd-nodeset_diode} v(xcore.xdac_nunit)={nodeset_nunit}}

test cards-every-net {every held net has its parameter} -body {
    lassign [split [seeded::cards x. out 1.8] "\n"] params card
    list [llength $params] [llength $card]
} -result {14 13}

test adopt-lines {adoption reads a net below the supply from vdd, and any other from ground} -body {
    set lines [split [string trim [seeded::adopt x. out]] "\n"]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 8] [lindex $lines 9]
} -result {24 {let nodeset_value = v(out)} {alterparam nodeset_out = $&nodeset_value} {let nodeset_value = v(vdd)-v(x.xcore.diode)} {alterparam nodeset_diode = $&nodeset_value}}

test guess-complete {the first guess has a value for every held net} -body {
    set missing {}
    foreach net [seeded::nets x. out] {
        if {![dict exists $seeded::guess [seeded::key $net out]]} {
            lappend missing $net
        }
    }
    set missing
} -result {}

test code-sources-negative {code -5 sets the sign, bit 2 and bit 0} -body {
    seeded::code_sources -5 1.8
} -result "alter vtrim5 dc = 1.8\nalter vtrim4 dc = 0\nalter vtrim3 dc = 0\nalter vtrim2 dc = 1.8\nalter vtrim1 dc = 0\nalter vtrim0 dc = 1.8\n"

test code-sources-positive {code +18 leaves the sign low and sets bits 4 and 1} -body {
    string map {"\n" ;} [seeded::code_sources 18 1.62]
} -result {alter vtrim5 dc = 0;alter vtrim4 dc = 1.62;alter vtrim3 dc = 0;alter vtrim2 dc = 0;alter vtrim1 dc = 1.62;alter vtrim0 dc = 0;}

test sections-order {control sections come back in order, outside lines dropped} -body {
    llength [lindex [seeded::split_deck "v1 a 0 1\n.control\nop\n.endc\nr1 a b 1k\n.control\nprint v(a)\n.endc"] 1]
} -result 2

test circuit-cards {the circuit keeps no control lines} -body {
    lindex [seeded::split_deck "v1 a 0 1\n.control\nop\n.endc\nr1 a b 1k"] 0
} -result "v1 a 0 1\nr1 a b 1k"

test rounding-clean {right codes with residuals under half a step count nothing} -body {
    trim_figures::rounding_errors {-1 1 2} {-1 1 2} {0.41 -0.39 0.28}
} -result 0

test rounding-wrong-code {a code off by one counts once} -body {
    trim_figures::rounding_errors {-1 2 2} {-1 1 2} {0.41 0.2 0.28}
} -result 1

test rounding-residual-sign {a residual past half a step counts, whichever its sign} -body {
    list [trim_figures::rounding_errors {-1 1} {-1 1} {0.6 0.1}] [trim_figures::rounding_errors {-1 1} {-1 1} {0.1 -0.6}]
} -result {1 1}

test rounding-unpaired {lists that do not pair up fail} -body {
    trim_figures::rounding_errors {-1 1} {-1 1 2} {0.1 0.1}
} -returnCodes error -match glob -result {*do not pair up*}

test rounding-garbled {a garbled residual fails} -body {
    trim_figures::rounding_errors {-1} {-1} {abc}
} -returnCodes error -match glob -result {*garbled*}

test labels-fault {under a layout fault the core's unnamed nets drop out of the seeds} -body {
    set path [file join [temporaryDirectory] seeded_fault.spice]
    set handle [open $path w]
    puts $handle ".subckt core vdd vss inp inn out nbias\nX0 net_1_4 inn net_2_7 vss nfet\n.ends\n.subckt bias vdd vss nbias pbias\nX1 vn vn vss vss nfet\n.ends"
    close $handle
    seeded::labels $path
    set nets [seeded::nets xb. out]
    set seeded::names {}
    set seeded::core_names {}
    file delete $path
    set nets
} -result {out xb.inn xb.nbias xb.pbias}

test labels-extracted {a labelled extraction keeps the core's nets and the DAC's labels} -body {
    set path [file join [temporaryDirectory] seeded_labels.spice]
    set handle [open $path w]
    puts $handle ".subckt core vdd vss inp inn out nbias\nX0 xdac_nunit xdac_nunit xdac_pref vss nfet\nX1 n1 diode n2 vss nfet\nX2 drive drive_b xdac_ncopy vss nfet\n.ends\n.subckt bias vdd vss nbias pbias\nX1 vn vn vss vss nfet\n.ends"
    close $handle
    seeded::labels $path
    set nets [seeded::nets xb. out]
    set seeded::names {}
    set seeded::core_names {}
    set seeded::dac xcore.xdac.
    file delete $path
    llength $nets
} -result 12

test guess-card {the first guess is read from a .param card with continuation lines} -body {
    set path [file join [temporaryDirectory] guess_card.inc]
    set handle [open $path w]
    puts $handle "* guess\n.param guess_out=0.9 guess_n1=0.62\n+ guess_pref=1.373"
    close $handle
    set guess [seeded::read_guess $path]
    file delete $path
    set guess
} -result {out 0.9 n1 0.62 pref 1.373}

test guess-garbled {a guess that is not a number fails} -body {
    set path [file join [temporaryDirectory] guess_bad.inc]
    set handle [open $path w]
    puts $handle ".param guess_out=0.9v"
    close $handle
    set result [catch {seeded::read_guess $path} message]
    file delete $path
    list $result $message
} -match glob -result {1 *not a number*}

cleanupTests
