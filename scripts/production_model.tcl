# Production trim procedure on the model, over mismatch offsets

source [file join [file dirname [info script]] trim_figures.tcl]
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] trim_cosim.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
if {$argc != 3} {
    puts stderr "usage: production_model.tcl MODEL_CARD TRIM_DAC_LOG OUTPUT_FOLDER"
    exit 2
}
lassign [lmap path $argv {file normalize $path}] card_path dac_log folder
set osdi [file join $root build model buffer.osdi]

# Draws and limits
# The spread is the pre-trim offset's standard deviation over 30 samples at tt on the extracted core.
set draws 300
set seed 20261225
set sigma_mv 0.75
set offset_limit_mv 1.5
set supply 1.8

# Gaussian draw from the seeded generator
proc gaussian {} {
    set u [expr {max(rand(), 1e-12)}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * $v)}]
}

if {[catch {
    foreach path [list $card_path $dac_log $osdi] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    set handle [open $card_path r]
    set card [read $handle]
    close $handle
    if {![regexp {\soffset=(\S+)} $card -> nominal] || ![string is double -strict $nominal]} {
        error "no offset in $card_path"
    }

    # Take the mean step from the trim DAC's transfer
    set records [trim_figures::read_records $dac_log trim_code 2]
    foreach record $records {
        set transfer([expr {int([lindex $record 0])}]) [lindex $record 1]
    }
    if {![info exists transfer(31)] || ![info exists transfer(-31)]} {
        error "the trim transfer lacks code +31 or -31"
    }
    set step [expr {($transfer(31) - $transfer(-31)) / 62.0}]
    if {$step <= 0} {
        error "the trim step is not positive"
    }
    file mkdir $folder
    cd $folder
    link_logic $root $folder
} message]} {
    puts stderr "Error: $message"
    exit 1
}
puts [format "model offset %.3f mV, step %.4f mV, %d draws of %.2f mV" [expr {1000 * $nominal}] [expr {1000 * $step}] $draws $sigma_mv]

# Model of the trim DAC and the trim switch around the amplifier
# In trim mode both inputs sit at in, and half a step is added against the code's sign.
set buffer [string map [list @STEP@ $step @SUPPLY@ $supply] {
bsign sign 0 v=v(trim5)/@SUPPLY@
bcode code 0 v=(1-2*v(sign))*(16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/@SUPPLY@
bmode mode 0 v=v(trim_mode)/@SUPPLY@
binp inp 0 v=v(in)+@STEP@*(v(code)+v(mode)*(v(sign)-0.5))
binn inn 0 v=v(out)+(v(in)-v(out))*v(mode)
namplifier vdd 0 inp inn out amplifier
adecision [out] [ddecision_model] decision_model
.model decision_model adc_bridge in_low=0.9 in_high=0.9
adecision_out [ddecision_model] [decision] decision_out
.model decision_out dac_bridge out_low=0 out_high=@SUPPLY@ t_rise=20n t_fall=20n
}]

set input "pwl(0 0.9 955u 0.9 956u 0.7 995u 0.7 996u 1.1)"
set measures [code_measures 930u]
append measures {meas tran out_mid find v(out) at=950u
meas tran out_low find v(out) at=990u
meas tran out_high find v(out) at=1030u
}

# Run the procedure for each draw
expr {srand($seed)}
set results [open [file join $folder results.txt] w]
puts $results "# draw offset_mv code rounded_code residual_0v7_mv residual_0v9_mv residual_1v1_mv"
set code_misses 0
set far_misses 0
set offset_misses 0
set worst 0.0
for {set draw 1} {$draw <= $draws} {incr draw} {
    set offset [expr {$nominal + 1e-3 * $sigma_mv * [gaussian]}]
    set sample [regsub {\soffset=\S+} $card " offset=$offset"]
    set header "* production on the model\n.param vdd=$supply\n.control\npre_osdi $osdi\n.endc\n$sample\n"
    if {[catch {
        set log [run_deck $folder draw_$draw [cosim_deck $header $input 1035u $measures $buffer]]
        set code [read_code $log $supply]
        set residuals [lmap {name level} {out_low 0.7 out_mid 0.9 out_high 1.1} {
            expr {1000.0 * ([figure $log $name] - $level)}
        }]
    } message]} {
        puts stderr "Error: draw $draw: $message"
        exit 1
    }
    set rounded [expr {max(-31, min(31, round(-$offset / $step)))}]
    if {$code != $rounded} {
        incr code_misses
    }
    if {abs($code - $rounded) > 1} {
        incr far_misses
    }
    foreach residual $residuals {
        set worst [expr {max($worst, abs($residual))}]
        if {abs($residual) > $offset_limit_mv} {
            incr offset_misses
        }
    }
    puts $results [format "%d %.4f %d %d %.4f %.4f %.4f" $draw [expr {1000 * $offset}] $code $rounded {*}$residuals]
    file delete [file join $folder draw_$draw.sp] [file join $folder draw_$draw.log]
    if {$draw % 10 == 0} {
        puts "$draw draws, $code_misses not the rounded code"
    }
}
close $results

puts "draws = $draws"
puts "not_rounded_codes = $code_misses"
puts "codes_beyond_one_step = $far_misses"
puts "offset_misses = $offset_misses"
puts [format "worst_residual_mv = %.4f" $worst]
