# Offset after trim, in one seeded run

source [file join [file dirname [info script]] seeded_ops.tcl]
source [file join [file dirname [info script]] trim_figures.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    lassign [seeded::context] folder includes
    lassign [seeded::split_deck [seeded::expand [file join $root benches trim_offset.sp]]] circuit sections
    lassign [seeded::level $circuit] level output

    # Hold the loop at the first guess for the offset before trim, then at its solution
    # The reset that applies the solution also undoes the trim condition, so that is set again.
    set cards [seeded::cards $level $output 1.8]
    set adopt ".control\n[seeded::adopt $level $output]reset\n.endc"
    set control [join [linsert $sections 2 $adopt [lindex $sections 0]] "\n"]
    set log [seeded::run $folder trim_offset "* offset before and after trim\n$includes$circuit\n$cards\n$control\n.end"]

    set pretrim [figure $log offset_pretrim_mv]
    if {![regexp -line {^trim_found (-?\d+)\s*$} $log -> code]} {
        error "the search printed no code"
    }
    set records [trim_figures::read_records [file join $folder trim_offset.log] trim_condition 3]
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
