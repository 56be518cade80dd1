# Co-simulated trim search against the best code

source [file join [file dirname [info script]] trim_figures.tcl]
source [file join [file dirname [info script]] ngspice_run.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "Error: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vvp [file join $root build logic trim_search_cosim.vvp]
if {![file exists $vvp]} {
    puts stderr "Error: $vvp is missing; run make logic"
    exit 1
}

set header "* trim search\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n.include \"$root/spice/buffer.spice\"\n"

# ngspice lowers the case of sim_args, so the logic is linked into the run folder, where ngspice runs
cd $folder
file delete [file join $folder trim_search.vvp]
file link -symbolic [file join $folder trim_search.vvp] $vvp

set search [string map [list @HEADER@ $header] {@HEADER@
vdd vdd 0 {vdd}
vin src 0 0.9
rsource src in 10k
xbuffer vdd 0 in out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode decision buffer
cload out 0 100p

* Clock of 100 kHz, reset, start
vclock clock 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
vreset reset_n 0 pwl(0 0 22u 0 22.02u {vdd})
vstart start 0 pwl(0 0 41u 0 41.02u {vdd} 51u {vdd} 51.02u 0)

* Trim search through Icarus
aclock_in [clock reset_n start decision] [dclock dreset dstart ddecision] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [dclock dreset dstart ddecision] [dtrim_mode ddone dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] trim_search
.model trim_search d_cosim simulation="ivlng" sim_args=["trim_search.vvp"]
alogic_out [dtrim_mode ddone dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] [trim_mode done trim5 trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=20n

.control
tran 50n 950u 0 50n
meas tran done_level find v(done) at=940u
meas tran bit5 find v(trim5) at=940u
meas tran bit4 find v(trim4) at=940u
meas tran bit3 find v(trim3) at=940u
meas tran bit2 find v(trim2) at=940u
meas tran bit1 find v(trim1) at=940u
meas tran bit0 find v(trim0) at=940u
meas tran supply find v(vdd) at=940u
.endc
.end
}]

set log [run_deck $folder search $search]
set supply [figure $log supply]
if {[figure $log done_level] < $supply / 2} {
    puts stderr "Error: the search did not finish"
    exit 1
}
set found [trim_figures::code_from_levels [lmap name {bit5 bit4 bit3 bit2 bit1 bit0} {figure $log $name}] $supply]

# Sweep every code with the loop closed
set handle [open [file join $root benches trim_dac.sp] r]
set sweep [read $handle]
close $handle
set sweep [regsub {^[^\n]*\n} $sweep ""]
set sweep [string map [list "../spice/buffer.spice" "$root/spice/buffer.spice"] $sweep]
set log [run_deck $folder sweep "* trim sweep\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n$sweep\n.end"]
set records [trim_figures::read_records [file join $folder sweep.log] trim_code 2]
if {[llength $records] != 63} {
    puts stderr "Error: the sweep gave [llength $records] codes, not 63"
    exit 1
}
set best [trim_figures::best_code $records]

puts "found_code = $found"
puts "best_code = $best"
puts "code_error_lsb = [expr {abs($found - $best)}]"
