# Trim search co-simulated with the buffer

source [file join [file dirname [info script]] seeded_ops.tcl]

# Buffer with the search through Icarus, 100 pF on the pin
# The input source and the control lines after the search are the caller's, and so is the
# buffer itself where it is not the transistors' subcircuit (an empty buffer). A caller can
# also set the step ceiling and the vectors saved, which default to 50 ns and every node.
proc cosim_deck {header input stop measures {buffer ""} {ceiling 50n} {saves {}}} {
    if {$buffer eq ""} {
        set buffer "xbuffer vdd 0 in out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode decision buffer"
    }
    set transient "tran $ceiling $stop 0 $ceiling"
    if {[llength $saves] > 0} {
        set transient "save [join $saves]\n$transient"
    }
    return [string map [list @HEADER@ $header @INPUT@ $input @TRANSIENT@ $transient @MEASURES@ $measures @BUFFER@ $buffer] {@HEADER@
vdd vdd 0 {vdd}
vin src 0 @INPUT@
rsource src in 10k
@BUFFER@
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
@TRANSIENT@
@MEASURES@
.endc
.end
}]
}

# Link the logic into the run folder, where ngspice runs
# ngspice lowers the case of sim_args, so the path must be short and lower case.
proc link_logic {root folder} {
    set vvp [file join $root build logic trim_search_cosim.vvp]
    if {![file exists $vvp]} {
        error "$vvp is missing; run make logic"
    }
    file delete [file join $folder trim_search.vvp]
    file link -symbolic [file join $folder trim_search.vvp] $vvp
}

# Closed-loop offset at every code, from the trim DAC bench
proc sweep_codes {root folder header} {
    set log [seeded::closed_loop $folder $header [file join $root benches trim_dac.sp]]
    set records [trim_figures::read_records [file join $folder trim_dac.log] trim_code 2]
    if {[llength $records] != 63} {
        error "the sweep gave [llength $records] codes, not 63"
    }
    return $records
}

# Measures of the search's outputs at one time
proc code_measures {time} {
    set lines "meas tran done_level find v(done) at=$time\nmeas tran mode_level find v(trim_mode) at=$time\n"
    foreach name {5 4 3 2 1 0} {
        append lines "meas tran bit$name find v(trim$name) at=$time\n"
    }
    return $lines
}

# The finished search's code, read from those measures
proc read_code {log supply} {
    if {[figure $log done_level] < $supply / 2} {
        error "the search did not finish"
    }
    if {[figure $log mode_level] > $supply / 2} {
        error "trim mode is still on after the search"
    }
    return [trim_figures::code_from_levels [lmap name {bit5 bit4 bit3 bit2 bit1 bit0} {figure $log $name}] $supply]
}

# Run folder and netlist includes of a command bench
proc bench_context {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    return [list $env(SIGNOFF_DIR) ".include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"]
}
