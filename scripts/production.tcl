# Production trim procedure on the transistors

source [file join [file dirname [info script]] trim_figures.tcl]
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] trim_cosim.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {bench_context} context]} {
    puts stderr "Error: $context"
    exit 1
}
lassign $context folder header
set buffer ".include \"$root/spice/buffer.spice\"\n"

# Post-trim offset limit and search tolerance
set offset_limit_mv 1.5
set code_tolerance 1

# Input held at 0.9 V through the search, then stepped to 0.7 and 1.1 V
set input "pwl(0 0.9 955u 0.9 956u 0.7 995u 0.7 996u 1.1)"
set measures "[code_measures 930u]meas tran supply find v(vdd) at=930u\n"
append measures {meas tran out_mid find v(out) at=950u
meas tran in_mid find v(in) at=950u
meas tran out_low find v(out) at=990u
meas tran in_low find v(in) at=990u
meas tran out_high find v(out) at=1030u
meas tran in_high find v(in) at=1030u
}

if {[catch {
    cd $folder
    link_logic $root $folder

    # Enter trim mode, search, read the code, leave trim mode, then follow three inputs
    puts "searching at $env(SIGNOFF_CORNER)"
    set log [run_deck $folder production [cosim_deck "* production trim\n$header$buffer" $input 1035u $measures]]
    set code [read_code $log [figure $log supply]]
    set offsets {}
    foreach name {low mid high} {
        lappend offsets [expr {1000.0 * ([figure $log out_$name] - [figure $log in_$name])}]
    }

    # Find the best code from every code's closed-loop offset
    puts "sweeping every code"
    set records [sweep_codes $root $folder $header]
    set best [trim_figures::best_code $records]
    set untrimmed {}
    foreach record $records {
        if {[lindex $record 0] == 0} {
            set untrimmed [expr {1000.0 * [lindex $record 1]}]
        }
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}

puts "code = $code"
puts "best_code = $best"
puts "code_error_lsb = [expr {abs($code - $best)}]"
puts [format "offset_untrimmed_mv = %.4f" $untrimmed]
foreach name {offset_0v7_mv offset_0v9_mv offset_1v1_mv} value $offsets {
    puts [format "%s = %.4f" $name $value]
}

# Fail the part outside the limits
set worst [tcl::mathfunc::max {*}[lmap value $offsets {expr {abs($value)}}]]
set misses 0
if {abs($code - $best) > $code_tolerance} {
    puts stderr "code $code is more than $code_tolerance step from the best code $best"
    incr misses
}
if {$worst > $offset_limit_mv} {
    puts stderr [format "offset of %.3f mV exceeds %.1f mV" $worst $offset_limit_mv]
    incr misses
}
puts "production_misses = $misses"
exit [expr {$misses > 0}]
