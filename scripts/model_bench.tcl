# Verilog-A model against the transistors

source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] model_figures.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "Error: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set osdi [file join $root build model buffer.osdi]
if {![file exists $osdi]} {
    puts stderr "Error: $osdi is missing; run make model"
    exit 1
}
cd $folder

proc write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Compose a deck: models, sign-off cells, extra includes and lines, then the bench with its includes made absolute
proc compose {bench title includes {lines ""}} {
    global env root
    set source [file join $root benches $bench]
    set body [regsub {^[^\n]*\n} [read_text $source] ""]
    set here [file dirname $source]
    set body [regsub -all -line {^(\.include\s+)(\S+)$} $body "\\1$here/\\2"]
    set deck "* $title\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"
    foreach path $includes {
        append deck ".include \"$path\"\n"
    }
    return "$deck$lines$body\n.end\n"
}

proc run {name deck} {
    if {[catch {run_deck [pwd] $name $deck} log]} {
        puts stderr "Error: $log"
        exit 1
    }
    return $log
}

proc measure {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}

# Find the core's leaves that the sign-off netlist does not hold
set defined [lmap {match name} [subcircuits $env(SIGNOFF_NETLIST)] {string tolower $name}]
set leaves {}
set includes {}
foreach {instance cell} {xfirst first_stage xsecond second_stage xfourth fourth_stage xthird third_stage xdac trim_dac} {
    set path [file join $root build netlist $cell.spice]
    if {![file exists $path]} {
        puts stderr "Error: $path is missing; run make netlists"
        exit 1
    }
    dict set leaves $instance [model_figures::leaf_nets [read_text $path]]
    if {$cell ni $defined} {
        lappend includes $path
    }
}

# Read Cc and the wire loads of the sign-off core, for the leaves' nets
puts "reading Cc and the wire loads of the core"
measure {
    set parasitics [model_figures::core_parasitics [read_text $env(SIGNOFF_NETLIST)] $leaves]
}
write_text [file join $folder core_parasitics.spice] "* Cc and wire loads of the sign-off core\n[join $parasitics \n]"
lappend includes [file join $folder core_parasitics.spice]

# Run the small-signal block benches
# They use the core's schematic leaves, since the extraction is flat, with Cc and the wire loads read from the
# extraction. Bias and trim switch come from the sign-off netlist.
foreach bench {first_stage second_stage fourth_third compensation} {
    foreach stale [glob -nocomplain ${bench}_*.txt] {
        file delete $stale
    }
    run $bench [compose model/$bench.sp "$bench on the schematic leaves" $includes]
}

# Run the slew, offset and output-limit benches on the sign-off netlist, whose core is the extraction
file delete slew_step.txt
run slew [compose model/slew.sp "slew on the sign-off netlist" {}]
set offset_log [run offset [compose model/offset.sp "offset on the sign-off netlist" {}]]
set swing_log [run swing [compose model/swing.sp "output limits on the sign-off netlist" {}]]

# Derive the parameters
puts "deriving the parameters"
set two_pi [expr {2 * acos(-1)}]
measure {
    set first [model_figures::read_record first_stage_transfer.txt 4]
    set transconductance [model_figures::gain $first 1]
    lassign [model_figures::doublet $first] mirror_pole mirror_zero
    set input_capacitance [model_figures::capacitance $first 1e6 3]
    set first_gain [expr {$transconductance / [model_figures::gain [model_figures::read_record first_stage_output.txt 2] 1]}]

    set second [model_figures::read_record second_stage_transfer.txt 2]
    set second_gain [model_figures::gain $second -1]
    set second_pole [model_figures::corner $second]

    # Read Cc and the divider above n1's own corner and below the inner loop's crossover
    set compensation [model_figures::capacitance [model_figures::read_record compensation_admittance.txt 2] 1e6]
    set divider [lindex [model_figures::value_at [model_figures::read_record compensation_divider.txt 2] 1e6] 0]

    set output [model_figures::two_pole [model_figures::read_record fourth_third_transfer.txt 2] $divider]
    set output_gain [dict get $output gain]
    lassign [model_figures::pair $output_gain $divider [dict get $output first] [dict get $output second]] pair_frequency pair_damping

    set gain [expr {$first_gain * $output_gain * (1 + $second_gain)}]
    set dominant_pole [expr {$transconductance / ($two_pi * $compensation * $gain)}]

    # Read each edge of slew.sp, which rises at 0.2 us and falls at 1.6 us
    set step [model_figures::read_record slew_step.txt 1]
    set slew_rise [model_figures::slew $step 0.7 1.1 0.2e-6 1.6e-6]
    set slew_fall [model_figures::slew $step 1.1 0.7 1.6e-6 3e-6]
    set offset [figure $offset_log offset_v]
    set headroom_high [expr {$env(SIGNOFF_VDD) - [figure $swing_log out_high]}]
    set headroom_low [figure $swing_log out_low]
}

# Run the loop bench on the sign-off netlist, at the 0.9 V input of the block benches alone
set levels ".control\nset loop_inputs = ( 0.9 )\n.endc\n"
set transistor_log [run loop_transistors [compose loop.sp "loop gain on the sign-off netlist" {} $levels]]

# Run the same loop bench with the model in place of bias and core
set loop [compose loop.sp "loop gain of the model" {} $levels]
set lines [split $loop "\n"]
set bias [lsearch -all -regexp $lines {^xbias\s}]
set core [lsearch -all -regexp $lines {^xcore\s.*\score\s*$}]
if {[llength $bias] != 1 || [llength $core] != 1} {
    puts stderr "Error: the loop bench has no single xbias and xcore line"
    exit 1
}
set ports [lrange [lindex $lines $core] 1 5]
set card [format ".model amplifier buffer_amplifier gain=%.6g dominant_pole=%.6g mirror_pole=%.6g mirror_zero=%.6g\n+ pair_frequency=%.6g pair_damping=%.6g slew_rise=%.6g slew_fall=%.6g offset=%.6g\n+ headroom_high=%.6g headroom_low=%.6g input_capacitance=%.6g" \
    $gain $dominant_pole $mirror_pole $mirror_zero $pair_frequency $pair_damping $slew_rise $slew_fall $offset \
    $headroom_high $headroom_low $input_capacitance]
write_text [file join $folder buffer_model.spice] "* Buffer model at $env(SIGNOFF_CORNER)\n$card"
lset lines $core "namplifier [join $ports] amplifier\n$card"
lset lines $bias "* no bias for the model"
set model_log [run loop_model "[lindex $lines 0]\n.control\npre_osdi $osdi\n.endc\n[join [lrange $lines 1 end] \n]"]

# Print the figures
measure {
    set transistor_ugb [figure $transistor_log ugb_mhz]
    set model_ugb [figure $model_log ugb_mhz]
    set figures [list \
        ugb_error_pct [expr {100.0 * abs($model_ugb - $transistor_ugb) / $transistor_ugb}] \
        model_ugb_mhz $model_ugb \
        transistor_ugb_mhz $transistor_ugb \
        model_pm_deg [figure $model_log pm_deg] \
        transistor_pm_deg [figure $transistor_log pm_deg] \
        model_loop_gain_db [figure $model_log gain_db] \
        transistor_gain_db [figure $transistor_log gain_db] \
        model_gain_db [expr {20 * log10($gain)}] \
        model_dominant_pole_hz $dominant_pole \
        model_mirror_pole_hz $mirror_pole \
        model_mirror_zero_hz $mirror_zero \
        model_pair_freq_hz $pair_frequency \
        model_pair_damping $pair_damping \
        model_slew_rise_v_per_us [expr {$slew_rise / 1e6}] \
        model_slew_fall_v_per_us [expr {$slew_fall / 1e6}] \
        model_offset_mv [expr {1000 * $offset}] \
        model_headroom_high_v $headroom_high \
        model_headroom_low_v $headroom_low \
        model_input_capacitance_ff [expr {1e15 * $input_capacitance}] \
        first_gm_us [expr {1e6 * $transconductance}] \
        first_gain_db [expr {20 * log10($first_gain)}] \
        second_gain $second_gain \
        second_pole_hz $second_pole \
        fourth_third_gain $output_gain \
        fourth_third_first_pole_hz [dict get $output first] \
        fourth_third_second_pole_hz [dict get $output second] \
        inner_crossover_mhz [expr {[dict get $output crossing] / 1e6}] \
        cc_pf [expr {1e12 * $compensation}] \
        cc_divider $divider]
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
