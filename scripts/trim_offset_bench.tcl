# Offset after trim, in three seeded runs

source [file join [file dirname [info script]] seeded_ops.tcl]
source [file join [file dirname [info script]] trim_figures.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]

if {[catch {
    lassign [seeded::context] folder includes
    set deck [seeded::expand [file join $benches trim_offset.sp]]
    set circuit "$includes[seeded::circuit $deck]"
    lassign [seeded::sections $deck] condition pretrim
    lassign [seeded::level $circuit] level output

    # Offset before trim, with the simulator's own fallbacks, and the loop's nets
    set control "$condition\n$pretrim\n.control\n[seeded::printing $level $output].endc\n"
    set log [seeded::run $folder seed "* offset before trim\n$circuit\n$control.end"]
    set pretrim [figure $log offset_pretrim_mv]
    set loop [seeded::nodeset $log loop $level $output]
    set trim [seeded::nodeset $log trim $level $output]

    # Search in trim mode, where the open loop's outputs sit at a rail, so only the bias, the mirror and the DAC's reference are held
    set rule [read_text [file join $benches trim_rule.inc]]
    set control "$condition\n$rule\n.control\necho \"trim_found \$trim_code\"\n.endc\n"
    set log [seeded::run $folder search "* trim search\n$circuit\n$trim\n$control.end" 1]
    if {![regexp -line {^trim_found (-?\d+)\s*$} $log -> code]} {
        error "the search printed no code"
    }

    # Offset with the code applied over temperature and supply
    set conditions [read_text [file join $benches trim_conditions.inc]]
    set control ".control\nset trim_code = $code\n[seeded::code_sources $code 1.8].endc\n$conditions"
    set log [seeded::run $folder conditions "* offset after trim\n$circuit\n$loop\n$control.end"]

    set records [trim_figures::read_records [file join $folder conditions.log] trim_condition 3]
    if {[llength $records] != 9} {
        error "expected 9 trim conditions, found [llength $records]"
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
puts "offset_pretrim_mv = $pretrim"
puts "trim_code = $code"
puts [format "offset_mv = %.6g" [trim_figures::worst_offset $records]]
