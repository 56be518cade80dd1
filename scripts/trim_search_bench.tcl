# Co-simulated trim search against the best code

source [file join [file dirname [info script]] trim_figures.tcl]
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] trim_cosim.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "Error: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set header ".include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"
set buffer ".include \"$root/spice/buffer.spice\"\n"

if {[catch {
    cd $folder
    link_logic $root $folder

    # Run the search and read its code
    set measures {
meas tran done_level find v(done) at=940u
meas tran bit5 find v(trim5) at=940u
meas tran bit4 find v(trim4) at=940u
meas tran bit3 find v(trim3) at=940u
meas tran bit2 find v(trim2) at=940u
meas tran bit1 find v(trim1) at=940u
meas tran bit0 find v(trim0) at=940u
meas tran supply find v(vdd) at=940u
}
    set log [run_deck $folder search [cosim_deck "* trim search\n$header$buffer" 0.9 950u $measures]]
    set supply [figure $log supply]
    if {[figure $log done_level] < $supply / 2} {
        error "the search did not finish"
    }
    set found [trim_figures::code_from_levels [lmap name {bit5 bit4 bit3 bit2 bit1 bit0} {figure $log $name}] $supply]

    # Sweep every code with the loop closed
    set best [trim_figures::best_code [sweep_codes $root $folder $header]]
} message]} {
    puts stderr "Error: $message"
    exit 1
}

puts "found_code = $found"
puts "best_code = $best"
puts "code_error_lsb = [expr {abs($found - $best)}]"
