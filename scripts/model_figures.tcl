# Model parameters from block records

namespace eval model_figures {
    variable two_pi [expr {2 * acos(-1)}]
}

# Read an ngspice wrdata file of WIDTH vectors, as records of the scale and each value
proc model_figures::read_record {path width} {
    if {![file exists $path]} {
        error "no record $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set records {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $width} {
            error "garbled line $number of $path: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "garbled line $number of $path: $line"
            }
        }
        set record [list [lindex $fields 0]]
        foreach {scale value} $fields {
            if {$scale != [lindex $fields 0]} {
                error "garbled line $number of $path: $line"
            }
            lappend record $value
        }
        lappend records $record
    }
    if {[llength $records] < 2} {
        error "no record in $path"
    }
    return $records
}

# Complex values of an AC record, the pair of columns from COLUMN on
proc model_figures::complex {records {column 1}} {
    return [lmap record $records {lrange $record $column [expr {$column + 1}]}]
}

proc model_figures::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc model_figures::magnitude {value} {
    lassign $value real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Value at a frequency, interpolated on a log scale
proc model_figures::value_at {records frequency {column 1}} {
    set previous {}
    foreach record $records {
        set scale [lindex $record 0]
        if {$scale >= $frequency && $previous ne ""} {
            set low [lindex $previous 0]
            set share [expr {log($frequency / $low) / log($scale / $low)}]
            return [lmap a [lrange $previous $column [expr {$column + 1}]] b [lrange $record $column [expr {$column + 1}]] {
                expr {$a + $share * ($b - $a)}
            }]
        }
        if {$scale == $frequency} {
            return [lrange $record $column [expr {$column + 1}]]
        }
        set previous $record
    }
    error "the record does not reach $frequency Hz"
}

# Node names of a leaf subcircuit, for mapping the extraction's flattened nets
proc model_figures::leaf_nets {text} {
    set text [regsub -all {\n\+} $text " "]
    set nets {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $fields 0] {
            x* {
                set nodes {}
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} {
                        break
                    }
                    lappend nodes $field
                }
                lappend nets {*}[lrange $nodes 0 end-1]
            }
            [rcl]* - [vi]* {
                lappend nets {*}[lrange $fields 1 2]
            }
        }
    }
    return [lsort -unique $nets]
}

# Gain at the lowest frequency, whose sign must be the expected one (1 or -1)
proc model_figures::gain {records sign} {
    lassign [lindex [complex $records] 0] real imaginary
    if {$real * $sign <= 0 || abs($imaginary) > 0.1 * abs($real)} {
        error "the gain at [lindex $records 0 0] Hz is $real$imaginary\j, not of sign $sign"
    }
    return [expr {hypot($real, $imaginary)}]
}

# Frequency where the gain first falls to 1/sqrt(2) of its low-frequency value
proc model_figures::corner {records} {
    return [falls_to $records [expr {[magnitude [lindex [complex $records] 0]] / sqrt(2)}]]
}

# Frequency where the gain first falls to a level, interpolated on log scales
proc model_figures::falls_to {records level} {
    set previous {}
    foreach record $records {
        set size [magnitude [lrange $record 1 2]]
        if {$size <= $level} {
            if {$previous eq ""} {
                error "the gain starts below $level"
            }
            lassign $previous low low_size
            set share [expr {log($low_size / $level) / log($low_size / $size)}]
            return [expr {$low * pow([lindex $record 0] / $low, $share)}]
        }
        set previous [list [lindex $record 0] $size]
    }
    error "the gain never falls to $level"
}

# Phase lag against the lowest frequency, in radians and unwrapped
proc model_figures::lags {records} {
    set reference [lindex [complex $records] 0]
    set lags {}
    set last 0.0
    set turns 0.0
    foreach value [complex $records] {
        lassign [divide $value $reference] real imaginary
        set phase [expr {atan2($imaginary, $real)}]
        set step [expr {$phase - $last}]
        if {$step > acos(-1)} {
            set turns [expr {$turns - 1}]
        } elseif {$step < -acos(-1)} {
            set turns [expr {$turns + 1}]
        }
        set last $phase
        lappend lags [expr {-($phase + 2 * acos(-1) * $turns)}]
    }
    return $lags
}

# Pole and zero of a doublet (1 + s/wz)/(1 + s/wp), by least squares from 1% of droop to the gain's first minimum
proc model_figures::doublet {records} {
    variable two_pi
    lassign [lindex [complex $records] 0] low_real low_imaginary
    set reference [list [expr {hypot($low_real, $low_imaginary) * ($low_real < 0 ? -1 : 1)}] 0.0]
    set least Inf
    lassign {0.0 0.0 0.0 0.0 0.0} aa ab bb ar br
    foreach record $records value [complex $records] {
        lassign [divide $value $reference] real imaginary
        set size [expr {hypot($real, $imaginary)}]
        if {$size > $least * 1.001} {
            break
        }
        set least [expr {min($least, $size)}]
        if {$size > 0.99} {
            continue
        }
        set omega [expr {$two_pi * [lindex $record 0]}]

        # M (1 + j w a) = 1 + j w b, one row for each part, unknowns a = 1/wp and b = 1/wz
        foreach {ca cb right} [list [expr {-$imaginary}] 0.0 [expr {(1 - $real) / $omega}] \
                $real -1.0 [expr {-$imaginary / $omega}]] {
            set aa [expr {$aa + $ca * $ca}]
            set ab [expr {$ab + $ca * $cb}]
            set bb [expr {$bb + $cb * $cb}]
            set ar [expr {$ar + $ca * $right}]
            set br [expr {$br + $cb * $right}]
        }
    }
    set determinant [expr {$aa * $bb - $ab * $ab}]
    if {$determinant <= 0 || $least > 0.99} {
        error "the record holds no doublet"
    }
    set a [expr {($ar * $bb - $ab * $br) / $determinant}]
    set b [expr {($aa * $br - $ab * $ar) / $determinant}]
    if {$a <= 0 || $b <= 0 || $b >= $a} {
        error "the record holds no doublet that lowers the gain"
    }
    return [list [expr {1 / ($two_pi * $a)}] [expr {1 / ($two_pi * $b)}]]
}

# Capacitance from an admittance record, Im(Y)/w at a frequency
proc model_figures::capacitance {records frequency {column 1}} {
    variable two_pi
    lassign [value_at $records $frequency $column] real imaginary
    if {$imaginary <= 0} {
        error "the admittance at $frequency Hz is not capacitive"
    }
    return [expr {$imaginary / ($two_pi * $frequency)}]
}

# Two poles of an inverting stage: the corner, and the pole that gives its lag where divider*gain is 1
proc model_figures::two_pole {records divider} {
    set gain [gain $records -1]
    set first [corner $records]
    set crossing [falls_to $records [expr {1.0 / $divider}]]
    set lags [lags $records]
    set previous {}
    foreach record $records lag $lags {
        set scale [lindex $record 0]
        if {$scale >= $crossing} {
            lassign $previous low low_lag
            set share [expr {log($crossing / $low) / log($scale / $low)}]
            set lag [expr {$low_lag + $share * ($lag - $low_lag)}]
            break
        }
        set previous [list $scale $lag]
    }
    set excess [expr {$lag - atan($crossing / $first)}]
    if {$excess < 1e-3} {
        error "no second pole below [format %.3g $crossing] Hz"
    }
    return [dict create gain $gain first $first second [expr {$crossing / tan($excess)}] crossing $crossing]
}

# Pole pair of the inner loop closed around a two-pole stage
proc model_figures::pair {gain divider first second} {
    set frequency [expr {sqrt((1 + $divider * $gain) * $first * $second)}]
    return [list $frequency [expr {($first + $second) / (2 * $frequency)}]]
}

# Slope between 20 and 80% of a step from one level to another, in V/s and positive for the named edge
proc model_figures::slew {records from to start end} {
    set marks [list [expr {$from + 0.2 * ($to - $from)}] [expr {$from + 0.8 * ($to - $from)}]]
    set times {}
    foreach mark $marks {
        set previous {}
        set found {}
        foreach record $records {
            lassign $record time value
            if {$time < $start || $time > $end} {
                continue
            }
            if {$previous ne ""} {
                lassign $previous low_time low_value
                if {($low_value - $mark) * ($value - $mark) <= 0 && $value != $low_value} {
                    set found [expr {$low_time + ($mark - $low_value) / ($value - $low_value) * ($time - $low_time)}]
                    break
                }
            }
            set previous $record
        }
        if {$found eq ""} {
            error "the step never crosses $mark V between $start and $end s"
        }
        lappend times $found
    }
    lassign $times early late
    if {$late <= $early} {
        error "the step runs the other way"
    }
    return [expr {0.6 * abs($to - $from) / ($late - $early)}]
}

# Cc and the core's wire loads from a sign-off netlist, as lines on the block benches' nets
proc model_figures::core_parasitics {text leaves} {
    set body {}
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+core\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "the netlist holds no subcircuit core"
    }
    set ports {vdd vss inp inn n1 diode n2 drive drive_b out nbias}
    set lines {}
    set plates 0
    set count 0
    foreach line $body {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set name [lindex $fields 0]

        # Cc, from its drawn size
        if {[string match x* $name] && [lsearch $fields sky130_fd_pr__cap_mim_m3_1] >= 0} {
            if {[lsort [lrange $fields 1 2]] ne {n1 out}} {
                continue
            }
            set size {}
            foreach key {w l} {
                if {![regexp "\\s$key=(\[0-9.e+-\]+)" " [join $fields]" -> value]} {
                    error "Cc has no $key: $line"
                }
                lappend size [string toupper $key]=$value
            }
            set multiple 1
            regexp {\s(?:mf|m)=([0-9]+)} " [join $fields]" -> multiple
            lappend lines "xcc[incr plates] n1 out sky130_fd_pr__cap_mim_m3_1 [join $size] MF=$multiple"
            continue
        }

        # Wire loads, with nets of other blocks taken as quiet
        if {![string match c* $name]} {
            continue
        }
        if {[llength $fields] < 4 || ![regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?(f|p|n|u|m|k|meg|g|t)?$} [lindex $fields 3]]} {
            error "garbled capacitor: $line"
        }
        set nodes {}
        foreach net [lrange $fields 1 2] {
            if {$net in $ports} {
                lappend nodes [expr {$net eq "vss" ? 0 : $net}]
                continue
            }
            set mapped 0
            dict for {instance nets} $leaves {
                if {[string match ${instance}_* $net] && [string range $net [string length ${instance}_] end] in $nets} {
                    lappend nodes $instance.[string range $net [string length ${instance}_] end]
                    set mapped 1
                    break
                }
            }
            if {!$mapped} {
                lappend nodes 0
            }
        }
        if {[lindex $nodes 0] eq [lindex $nodes 1]} {
            continue
        }
        lappend lines "cwire[incr count] [join $nodes] [lindex $fields 3]"
    }
    if {$plates == 0} {
        error "the netlist's core holds no Cc from n1 to out"
    }
    return $lines
}
