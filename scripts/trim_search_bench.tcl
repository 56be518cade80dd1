# Co-simulated trim search against the best code

source [file join [file dirname [info script]] trim_figures.tcl]
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] trim_cosim.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    lassign [bench_context] folder header
    set buffer ".include \"$root/spice/buffer.spice\"\n"
    cd $folder
    link_logic $root $folder

    # Run the search and read its code
    set measures "[code_measures 940u]meas tran supply find v(vdd) at=940u\n"
    set log [run_deck $folder search [cosim_deck "* trim search\n$header$buffer" 0.9 950u $measures]]
    set found [read_code $log [figure $log supply]]

    # Sweep every code with the loop closed
    set best [trim_figures::best_code [sweep_codes $root $folder $header]]
} message]} {
    puts stderr "Error: $message"
    exit 1
}

puts "found_code = $found"
puts "best_code = $best"
puts "code_error_lsb = [expr {abs($found - $best)}]"
