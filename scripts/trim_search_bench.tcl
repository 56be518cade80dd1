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
    # The step is capped at 500 ns, a twentieth of the clock period, where 50 ns held it through
    # every compare window. The pin moves at 2 to 3 mV/us there, and the clock and bridge edges are
    # breakpoints, so each decision is still sampled at its own edge. Only the measured lines are saved.
    set measures "[code_measures 940u]meas tran supply find v(vdd) at=940u\n"
    set saves {done trim_mode trim5 trim4 trim3 trim2 trim1 trim0 vdd}
    set log [run_deck $folder search [cosim_deck "* trim search\n$header$buffer" 0.9 950u $measures "" 500n $saves]]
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
