# Datasheet curves from a sign-off run's bench folders

source [file join [file dirname [info script]] trim_figures.tcl]

if {$argc != 2} {
    puts stderr "usage: datasheet_plots.tcl SPEC_FOLDER OUTPUT_FOLDER"
    exit 2
}
lassign $argv spec output
set corners {tt ss ff sf fs}

# Install gnuplot where missing
if {[auto_execok gnuplot] eq {}} {
    puts "installing gnuplot-nox"
    exec apt-get install -y -q gnuplot-nox >@stdout 2>@stderr
}

proc need {path} {
    if {![file exists $path]} {
        error "$path is missing; run signoff run signoff/buffer.toml first"
    }
    return $path
}

# Columns of a curve that wrdata wrote, each scaled
proc read_curve {path columns scales} {
    set handle [open [need $path] r]
    set text [string trim [read $handle]]
    close $handle
    set rows {}
    foreach line [split $text "\n"] {
        set row {}
        foreach column $columns scale $scales {
            set value [lindex $line $column]
            if {![string is double -strict $value]} {
                error "garbled line in $path: $line"
            }
            lappend row [expr {$value * $scale}]
        }
        lappend rows $row
    }
    return $rows
}

proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc plot {name script} {
    global output
    set path [file join $output $name.png]
    set handle [open [file join $output $name.gp] w]
    puts $handle "set terminal pngcairo size 640,400 font 'DejaVu Sans,10'"
    puts $handle "set output '$path'"
    puts $handle "set grid"
    puts $handle $script
    close $handle
    exec gnuplot [file join $output $name.gp]
    file delete [file join $output $name.gp]
    puts "wrote $path"
}

file mkdir $output
set work [file join $output data]
file mkdir $work

# Plot loop gain and phase at every corner
set gain_lines {}
set phase_lines {}
foreach corner $corners {
    write_data [file join $work loop_$corner.dat] [read_curve [file join $spec loop $corner loop_curve] {0 1 3} {1 1 1}]
    lappend gain_lines "'$work/loop_$corner.dat' using 1:2 with lines title '$corner'"
    lappend phase_lines "'$work/loop_$corner.dat' using 1:3 with lines notitle"
}
plot loop_gain "set logscale x
set format x '10^{%L}'
set xlabel 'Frequency (Hz)'
set multiplot layout 2,1
set ylabel 'Loop gain (dB)'
set yrange \[-40:140\]
plot [join $gain_lines ", "]
set ylabel 'Loop phase (deg)'
set yrange \[-200:0\]
set key off
plot [join $phase_lines ", "], -180 with lines dashtype 2 lc 'black' notitle
unset multiplot"

# Plot the step response at every corner
set step_lines {}
foreach corner $corners {
    write_data [file join $work step_$corner.dat] [read_curve [file join $spec step $corner step_curve] {0 1 3} {1e6 1 1}]
    lappend step_lines "'$work/step_$corner.dat' using 1:3 with lines title '$corner'"
}
plot step "set xlabel 'Time (us)'
set ylabel 'Pin (V)'
set xrange \[1:22\]
set key right center
plot '$work/step_tt.dat' using 1:2 with lines dashtype 2 lc 'black' title 'source', [join $step_lines ", "]"

# Plot the trim DAC's transfer at every corner
set dac_lines {}
foreach corner $corners {
    set records [trim_figures::read_records [need [file join $spec trim_dac ${corner}_temp_27_vdd_1.8 trim_dac.log]] trim_code 2]
    write_data [file join $work dac_$corner.dat] [lmap record $records {
        list [lindex $record 0] [expr {1000.0 * [lindex $record 1]}]
    }]
    lappend dac_lines "'$work/dac_$corner.dat' using 1:2 with linespoints pointsize 0.4 title '$corner'"
}
plot trim_dac "set xlabel 'Trim code'
set ylabel 'Closed-loop offset (mV)'
set xrange \[-32:32\]
set key top left
plot [join $dac_lines ", "]"

# Plot offset before and after trim over the mismatch run
set rows {}
set count 0
foreach corner $corners {
    foreach folder [lsort -dictionary [glob -nocomplain -directory [file join $spec trim_offset] ${corner}_sample_*]] {
        set log [file join $folder command.log]
        set handle [open [need $log] r]
        set text [read $handle]
        close $handle
        if {![regexp -line {^offset_pretrim_mv\s*=\s*(\S+)} $text -> before]} {
            error "no pre-trim offset in $log"
        }
        set after [trim_figures::worst_offset [trim_figures::read_records [need [file join $folder trim_offset.log]] trim_condition 3]]
        lappend rows [list [incr count] $before $after]
    }
}
if {$count == 0} {
    error "no mismatch samples under [file join $spec trim_offset]"
}
write_data [file join $work offset.dat] $rows
plot offset_trim "set xlabel 'Sample (30 a corner: tt, ss, ff, sf, fs)'
set ylabel 'Offset (mV)'
set key top right
plot '$work/offset.dat' using 1:2 with points pointtype 7 pointsize 0.5 title 'before trim, 27 C, 1.8 V', \\
     '$work/offset.dat' using 1:3 with points pointtype 5 pointsize 0.5 title 'after trim, worst of 9 conditions', \\
     1.5 with lines dashtype 2 lc 'black' title 'limit', -1.5 with lines dashtype 2 lc 'black' notitle"
file delete -force $work
