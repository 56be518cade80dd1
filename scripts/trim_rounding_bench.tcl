# Rounding of the trim search, in one seeded run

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
    lassign [seeded::split_deck $deck] circuit
    lassign [seeded::level $circuit] level output
    set residuals [deck_list $deck residual_steps]
    set expected [deck_list $deck expected_codes]
    if {[llength $residuals] == 0 || [llength $residuals] != [llength $expected]} {
        error "the deck's residuals and expected codes do not pair up"
    }
    set level_high [seeded::supply]

    # Offset at +0 from the first guess, then the loop held at its solution
    set control ".control\nop\nlet offset_zero = v(out)-v(in)\nprint offset_zero\nset offset_zero = \"\$&offset_zero\"\n"
    append control "[seeded::adopt $level $output]reset\n"

    # Step from codes +1 and -1
    append control "[seeded::code_sources 1 $level_high]op\nlet offset_plus = v(out)-v(in)\nprint offset_plus\nset offset_plus = \"\$&offset_plus\"\n"
    append control "[seeded::code_sources -1 $level_high]op\nlet offset_minus = v(out)-v(in)\nprint offset_minus\n"
    append control "let trim_step = (\$offset_plus - offset_minus)/2\nset trim_step = \"\$&trim_step\"\n"
    append control "set trim_level = $level_high\nset decision_test = \"v(out) gt v(in)\"\n.endc\n"

    # Search each residual with the servo on, then read what is left with the code applied
    set rule [read_text [file join $benches trim_rule.inc]]
    set index 0
    foreach residual $residuals {
        append control ".control\nlet shift = $residual * \$trim_step - \$offset_zero\nalter vshift dc = \$&shift\nalter vservo dc = 1\n.endc\n"
        append control "$rule\n.control\nalter vservo dc = 0\necho \"trim_found \$trim_code\"\nop\n"
        append control "let left[incr index] = (v(out)-v(in)) / \$trim_step\nprint left$index\n.endc\n"
    }
    set log [seeded::run $folder trim_rounding "* trim rounding\n$includes$circuit\n[seeded::cards $level $output $level_high]\n$control.end"]

    set step [expr {500.0 * ([figure $log offset_plus] - [figure $log offset_minus])}]
    puts [format "trim step %.5f mV" $step]
    set codes [regexp -all -inline -line {^trim_found (-?\d+)\s*$} $log]
    set codes [lmap {line code} $codes {set code}]
    if {[llength $codes] != [llength $residuals]} {
        error "the searches gave [llength $codes] codes for [llength $residuals] residuals"
    }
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
