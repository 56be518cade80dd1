# Rounding of the trim search, in four seeded runs

source [file join [file dirname [info script]] seeded_ops.tcl]
source [file join [file dirname [info script]] trim_figures.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]

# A list that the deck sets in its control section
proc deck_list {deck name} {
    if {![regexp -line "^set $name = \\((.*)\\)\\s*\$" $deck -> items]} {
        error "the deck sets no $name"
    }
    return [regexp -all -inline {\S+} $items]
}

if {[catch {
    lassign [seeded::context] folder includes
    set deck [seeded::expand [file join $benches trim_rounding.sp]]
    set circuit "$includes[seeded::circuit $deck]"
    lassign [seeded::level $circuit] level output
    set residuals [deck_list $deck residual_steps]
    set expected [deck_list $deck expected_codes]
    if {[llength $residuals] == 0 || [llength $residuals] != [llength $expected]} {
        error "the deck's residuals and expected codes do not pair up"
    }
    set level_high $env(SIGNOFF_VDD)

    # Offset at +0, with the simulator's own fallbacks, and the loop's nets
    set control ".control\nop\nlet offset_zero = v(out)-v(in)\nprint offset_zero\n[seeded::printing $level $output].endc\n"
    set log [seeded::run $folder seed "* offset at +0\n$circuit\n$control.end"]
    set zero [figure $log offset_zero]
    set loop [seeded::nodeset $log loop $level $output]
    set trim [seeded::nodeset $log trim $level $output]

    # Step from codes +1 and -1
    set control ".control\n[seeded::code_sources 1 $level_high]op\nlet offset_plus = v(out)-v(in)\nprint offset_plus\n"
    append control "[seeded::code_sources -1 $level_high]op\nlet offset_minus = v(out)-v(in)\nprint offset_minus\n.endc\n"
    set log [seeded::run $folder step "* trim step\n$circuit\n$loop\n$control.end"]
    set step [expr {1000.0 * ([figure $log offset_plus] - [figure $log offset_minus]) / 2}]
    puts [format "trim step %.5f mV" $step]

    # Search each residual in trim mode, where only the bias, the mirror and the DAC's reference are held
    set rule [read_text [file join $benches trim_rule.inc]]
    set control ".control\nset trim_level = $level_high\n.endc\n"
    foreach residual $residuals {
        set shift [expr {$residual * $step / 1000 - $zero}]
        append control ".control\nalter vshift dc = $shift\n.endc\n$rule\n.control\necho \"trim_found \$trim_code\"\n.endc\n"
    }
    set log [seeded::run $folder search "* trim searches\n$circuit\n$trim\n$control.end" 1]
    set codes [regexp -all -inline -line {^trim_found (-?\d+)\s*$} $log]
    set codes [lmap {line code} $codes {set code}]
    if {[llength $codes] != [llength $residuals]} {
        error "the searches gave [llength $codes] codes for [llength $residuals] residuals"
    }

    # Residual left with each code applied and the loop closed
    set control ".control\n"
    set index 0
    foreach residual $residuals code $codes {
        set shift [expr {$residual * $step / 1000 - $zero}]
        append control "alter vshift dc = $shift\n[seeded::code_sources $code $level_high]op\n"
        append control "let left[incr index] = (v(out)-v(in))*1000/$step\nprint left$index\n"
    }
    set log [seeded::run $folder check "* residuals with the codes found\n$circuit\n$loop\n$control.endc\n.end"]

    set left {}
    set index 0
    foreach code $codes {
        lappend left [figure $log left[incr index]]
    }
    set errors [trim_figures::rounding_errors $codes $expected $left]
} message]} {
    puts stderr "Error: $message"
    exit 1
}
puts "codes found for [join $residuals {, }] steps: [join $codes {, }]"
puts "steps remaining: [join [lmap value $left {format %.3f $value}] {, }]"
puts [format "trim_step_mv = %.5g" $step]
puts "rounding_errors = $errors"
