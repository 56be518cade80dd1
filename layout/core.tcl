# Amplifier core layout

# Take sizes from the leaf schematics
set pair_l 2
set pair_finger 7.5
set tail_l 20
set tail_w 20
set mirror_l 20
set mirror_finger 7
set second_l 4
set second_w 1.3
set second_load_l 20
set second_load_w 2
set n2_cap_l 10
set n2_cap_w 10
set fourth_l 0.26
set fourth_finger 10
set fourth_nf 4
set fourth_tail_l 4
set fourth_tail_finger 11
set fourth_tail_nf 4
set load_l 1
set load_finger 7
set load_nf 2
set source_l 1
set source_finger 7
set source_nf 64
set sink_l 0.5
set sink_finger 1
set sink_nf 32
set cc_size 21
set unit_w 0.5
set unit_l 20
set unit_stack 10
set units 31
set reference_stacks 16
set copy_w 20
set copy_l 20
set copy_stack 4
set dac_mirror_w 8
set dac_mirror_out_w 7.36
set dac_mirror_l 20
set dac_mirror_stack 6
set dac_mirror_in 3
set isolation_w 0.42
set isolation_l 20
set isolation_stack 2
set replica_w 2.5
set replica_l 10
set hold_diode_w 6.7
set hold_out_w 0.75
set copy_hold_w 5.4
set hold_l 2

set output build/layout/core.gds

# Draw shapes, in microns
# Keep proc names off Magic's own commands (snap, grid, port, get, drop, wire), because a proc replaces the command.
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.5}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# Draw vias with their pads
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.19
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.17
    square via3 $x $y 0.16
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square mcon $x $y 0.085
}

proc up3 {x y} {
    via1 $x $y
    via2 $x $y
}

# Place a kit device by its guard ring's corner
proc device {name type x y args} {
    global devices
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set fixed [cellname property [instance list celldef] FIXED_BBOX]
    select clear
    set scale [expr {1.0 / [magic::u2i 1]}]
    set half_width [expr {([lindex $fixed 2] - [lindex $fixed 0]) * $scale / 2.0}]
    set half_height [expr {([lindex $fixed 3] - [lindex $fixed 1]) * $scale / 2.0}]
    set params [dict merge [sky130::${type}_defaults] $args]
    dict set devices $name [dict create \
        x [expr {$x + $half_width}] y [expr {$y + $half_height}] \
        hw $half_width hh $half_height \
        l [dict get $params l] w [dict get $params w] nf [dict get $params nf]]
    return [expr {$x + 2 * $half_width}]
}

proc param {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Find strip k from the left
proc strip {name k} {
    set pitch [expr {[param $name l] + 0.29}]
    return [expr {[param $name x] + ($k - [param $name nf] / 2.0) * $pitch}]
}

# Find gate k from the left
proc finger {name k} {
    set pitch [expr {[param $name l] + 0.29}]
    return [expr {[param $name x] + ($k - ([param $name nf] - 1) / 2.0) * $pitch}]
}

# Find the gate contact row, n or s
proc pad {name side} {
    set offset [expr {[param $name hh] - 0.51}]
    if {$side eq "n"} {
        return [expr {[param $name y] + $offset}]
    }
    return [expr {[param $name y] - $offset}]
}

proc left {name} {
    return [expr {[param $name x] - [param $name hw]}]
}

proc right {name} {
    return [expr {[param $name x] + [param $name hw]}]
}

proc top {name} {
    return [expr {[param $name y] + [param $name hh]}]
}

proc bottom {name} {
    return [expr {[param $name y] - [param $name hh]}]
}

# Join points on a metal3 line
proc join3 {xs y} {
    foreach x $xs {
        up3 $x $y
    }
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Join strips on a metal3 line
proc strips {name list y} {
    join3 [lmap k $list {strip $name $k}] $y
}

# Join gates along their contact row
proc gates {name list side} {
    set y [pad $name $side]
    join3 [lmap k $list {finger $name $k}] $y
    return $y
}

# Join short gates along their contact row
# Under L=0.3 a square via1 pad ends 0.12 um from the strips' metal1 (met1.2), so its metal1 is cut to the via's height.
# The unused row's contact pads are joined in metal1, because a pad alone is under the minimum area (met1.6).
proc short_gates {name list side} {
    set other [dict get {n s s n} $side]
    set y [pad $name $other]
    rect metal1 [expr {[finger $name [lindex $list 0]] - 0.145}] [expr {$y - 0.115}] [expr {[finger $name [lindex $list end]] + 0.145}] [expr {$y + 0.115}]
    set y [pad $name $side]
    set xs [lmap k $list {finger $name $k}]
    foreach x $xs {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        square metal2 $x $y 0.19
        square via1 $x $y 0.13
        via2 $x $y
    }
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $y
}

# Span each net's points on its metal3 line
proc span_lines {points_name lines_name} {
    upvar $points_name points $lines_name lines
    foreach net [array names points] {
        set xs $points($net)
        hwire metal3 $lines($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# Give a guarded device's height
proc height {type w} {
    if {[string match *pfet* $type]} {
        return [expr {$w + 1.66}]
    }
    return [expr {$w + 1.57}]
}

proc range {count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list $k
    }
    return $list
}

proc evens {count} {
    set list {}
    for {set k 0} {$k < $count} {incr k 2} {
        lappend list $k
    }
    return $list
}

proc odds {count} {
    set list {}
    for {set k 1} {$k < $count} {incr k 2} {
        lappend list $k
    }
    return $list
}

# Tie a guard ring to its line
proc tie {x y} {
    mcon $x $y
    up3 $x $y
}

# Tie a dummy finger to its rail
proc dummy {name y} {
    set y2 [expr {[pad $name n] + 0.115}]
    rect metal1 [expr {[strip $name 0] - 0.115}] [expr {$y - 0.16}] [expr {[strip $name 1] + 0.115}] $y2
    up3 [param $name x] $y
    hwire metal3 $y [left $name] [right $name]
}

cellname rename (UNNAMED) core
load core
set devices [dict create]

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

# Set row heights
set mirror_base 91.34
set channel_top 81.0
set nmos_top 73.0

# Draw the mirror, ABBAABBA over BAABBAAB, A on the diode
set mirror_pitch [height $plvt $mirror_finger]
foreach {row y pattern} [list upper [expr {$mirror_base + $mirror_pitch}] {diode n1} \
                             lower $mirror_base {n1 diode}] {
    set x [device ${row}_mirror_left $plvt 0 $y w $mirror_finger l $mirror_l nf 1]
    set x [device ${row}_mirror $plvt $x $y w $mirror_finger l $mirror_l nf 8]
    device ${row}_mirror_right $plvt $x $y w $mirror_finger l $mirror_l nf 1
    set cy [param ${row}_mirror y]
    set gate_y [gates ${row}_mirror [range 8] n]
    lassign $pattern outer inner
    set mirror_y($row,$outer) [expr {$cy + 2.4}]
    set mirror_y($row,$inner) [expr {$cy + 1.0}]
    set mirror_y($row,vdd) [expr {$cy - 0.4}]
    strips ${row}_mirror {0 4 8} $mirror_y($row,$outer)
    strips ${row}_mirror {2 6} $mirror_y($row,$inner)
    strips ${row}_mirror [odds 8] $mirror_y($row,vdd)
    hwire metal3 $mirror_y($row,vdd) [left ${row}_mirror_left] [right ${row}_mirror_right]
    dummy ${row}_mirror_left $mirror_y($row,vdd)
    dummy ${row}_mirror_right $mirror_y($row,vdd)
    tie [left ${row}_mirror_left] $mirror_y($row,vdd)
    tie [right ${row}_mirror_right] $mirror_y($row,vdd)
    set mirror_y($row,gate) $gate_y
}

# Set the upper channel's tracks
foreach {net offset} {n1 0 out 1 drive 2 drive_b 3 n2 4 sink_gate 5 nbias 6} {
    set track($net) [expr {$channel_top - $offset}]
}

# Link metal3 lines in metal4
proc link {x args} {
    foreach y $args {
        via3 $x $y
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] 0.3
}

# Link a line to its track
proc to_track {net x y} {
    global track track_x
    link $x $y $track($net)
    lappend track_x($net) $x
}

# Join the mirror rows
foreach x [list [expr {[strip upper_mirror 2] + 6}] [expr {[strip upper_mirror 6] - 10}]] {
    link $x $mirror_y(lower,diode) $mirror_y(lower,gate) $mirror_y(upper,diode) $mirror_y(upper,gate)
    link [expr {$x + 2}] $mirror_y(lower,n1) $mirror_y(upper,n1)
    link [expr {$x + 4}] $mirror_y(lower,vdd) $mirror_y(upper,vdd)
}

# Place the PMOS row, M5b amid the source
set row_y [expr {$mirror_base - $mirror_pitch - 0.8}]
set second_y [expr {$row_y + ([height $plvt $load_finger] - [height $plvt $second_w]) / 2.0}]
set x [device second $plvt 0 $second_y w $second_w l $second_l nf 1]
set x [device load_b $plvt [expr {$x + 1.0}] $row_y w $load_finger l $load_l nf $load_nf]
set x [device copy $plvt $x $row_y w $load_finger l $load_l nf $load_nf]
set x [device source_left $plvt $x $row_y w $source_finger l $source_l nf [expr {$source_nf / 2}]]
set x [device load $plvt $x $row_y w $load_finger l $load_l nf $load_nf]
device source_right $plvt $x $row_y w $source_finger l $source_l nf [expr {$source_nf - $source_nf / 2}]
rect nwell [expr {[left second] - 0.265}] [top load_b] [expr {[right source_right] + 0.265}] $mirror_base
rect nwell [expr {[left second] - 0.265}] [bottom load_b] [left load_b] [top load_b]
set cy [param load_b y]
set prow_vdd [expr {$cy - 0.4}]
set prow_drain [expr {$cy + 1.6}]
strips second 1 $prow_vdd
foreach name {load_b copy load} {
    strips $name [evens [expr {$load_nf + 1}]] $prow_vdd
}
strips source_left [evens [expr {$source_nf / 2 + 1}]] $prow_vdd
strips source_right [evens [expr {$source_nf - $source_nf / 2 + 1}]] $prow_vdd
hwire metal3 $prow_vdd [strip second 1] [right source_right]
tie [right second] $prow_vdd
link 36 $prow_vdd $mirror_y(lower,vdd)

# Tie diode loads in metal1
proc diode {name} {
    set x1 [finger $name 0]
    set x2 [expr {max([strip $name 1] + 0.115, [finger $name [expr {[param $name nf] - 1}]])}]
    rect metal1 $x1 [expr {[param $name y] + [param $name w] / 2.0 - 0.5}] $x2 [expr {[pad $name n] + 0.115}]
}
diode load_b
diode load

# Wire the second stage
set y [gates second 0 s]
to_track n1 [finger second 0] $y
strips second 0 [expr {$cy + 0.4}]
to_track n2 [strip second 0] [expr {$cy + 0.4}]

# Wire loads, copy and source
set y [gates load_b [range $load_nf] n]
gates copy [range $load_nf] n
hwire metal3 $y [finger load_b 0] [finger copy 0]
to_track drive_b [finger load_b 0] $y
strips copy 1 $prow_drain
to_track sink_gate [strip copy 1] $prow_drain
set y [gates source_left [range [expr {$source_nf / 2}]] n]
gates load [range $load_nf] n
gates source_right [range [expr {$source_nf - $source_nf / 2}]] n
hwire metal3 $y [finger source_left 0] [finger source_right 0]
to_track drive [finger load 0] $y
strips source_left [odds [expr {$source_nf / 2 + 1}]] $prow_drain
strips source_right [odds [expr {$source_nf - $source_nf / 2 + 1}]] $prow_drain
hwire metal3 $prow_drain [strip source_left 1] [strip source_right 1]
set out_x [expr {[strip source_right 1] + 0.8}]
to_track out $out_x $prow_drain


# Set the lower channel's tracks
set pair_bottom [expr {$nmos_top - 2 * [height $nlvt $pair_finger] - 0.8 - [height $nfet $tail_w]}]
set lower_channel [expr {min($pair_bottom, $nmos_top - $cc_size - 0.4) - 1.5}]
set buses {equal0 equal1 equal2 equal3 above0 bit4 over0 over1 over2 bit2 over4 over5 over6 active}
set index 0
foreach net [concat {vss nbias_low diode_dac} $buses] {
    set track($net) [expr {$lower_channel - 0.8 * $index}]
    incr index
}

# Strap a strip to a line
proc strap {x y1 y2} {
    via1 $x $y1
    vwire metal2 $x $y1 $y2 0.3
    via2 $x $y2
}

# Draw the sink, its diode amid it
# The row starts 0.42 um from the margin, so that the second-stage load and the nbias link beyond its right end keep their places.
set row_y [expr {$nmos_top - [height $nfet $sink_finger]}]
set x [device sink_left $nfet 0.42 $row_y w $sink_finger l $sink_l nf [expr {$sink_nf / 2}]]
set x [device sink_diode $nfet $x $row_y w $sink_finger l $sink_l nf 1]
device sink_right $nfet $x $row_y w $sink_finger l $sink_l nf [expr {$sink_nf - $sink_nf / 2}]
set sink_vss [bottom sink_left]
set cy [expr {[param sink_left y] - 0.1}]
foreach {name count} [list sink_left [expr {$sink_nf / 2}] sink_right [expr {$sink_nf - $sink_nf / 2}]] {
    foreach k [evens [expr {$count + 1}]] {
        strap [strip $name $k] $cy $sink_vss
    }
    foreach k [odds [expr {$count + 1}]] {
        up3 [strip $name $k] $cy
    }
}
strap [strip sink_diode 0] $cy $sink_vss
diode sink_diode
hwire metal3 $cy [strip sink_left 1] [strip sink_right [expr {$sink_nf - $sink_nf / 2}]]
to_track out [strip sink_left 7] $cy
set y [gates sink_left [range [expr {$sink_nf / 2}]] n]
gates sink_diode 0 n
gates sink_right [range [expr {$sink_nf - $sink_nf / 2}]] n
hwire metal3 $y [finger sink_left 0] [finger sink_right 0]
to_track sink_gate [finger sink_left 2] $y

# Draw the second-stage load
set x [expr {[right sink_right] + 1.5}]
device second_load $nfet $x $row_y w $second_load_w l $second_load_l nf 1
set cy [param second_load y]
up3 [strip second_load 0] $cy
to_track n2 [strip second_load 0] $cy
strap [strip second_load 1] $cy $sink_vss
set y [gates second_load 0 n]
to_track nbias [finger second_load 0] $y
hwire metal3 $sink_vss [left sink_left] [right second_load]
tie [left sink_left] $sink_vss
tie [expr {[left second_load] + 0.6}] $sink_vss
link [expr {[left sink_left] + 0.5}] $sink_vss $track(vss)
lappend track_x(vss) [expr {[left sink_left] + 0.5}]

# Drop nbias to the lower channel over the start-up replica's gate, which taps it
set start_nbias 39.84
link $start_nbias $track(nbias) $track(nbias_low)
lappend track_x(nbias) $start_nbias
lappend track_x(nbias_low) $start_nbias

# Draw the pair, ABBAABBA over BAABBAAB, A on inp
set axis [param upper_mirror x]
set pair_dummy_width [expr {2 * ($pair_l + 0.29) / 2.0 + 1.14}]
set pair_width [expr {8 * ($pair_l + 0.29) + 1.14 + 2 * $pair_dummy_width}]
set pair_height [height $nlvt $pair_finger]
foreach {row y} [list upper [expr {$nmos_top - $pair_height}] lower [expr {$nmos_top - 2 * $pair_height}]] {
    set x [device ${row}_pair_left $nlvt [expr {$axis - $pair_width / 2}] $y w $pair_finger l $pair_l nf 1]
    set x [device ${row}_pair $nlvt $x $y w $pair_finger l $pair_l nf 8]
    device ${row}_pair_right $nlvt $x $y w $pair_finger l $pair_l nf 1
    set cy [param ${row}_pair y]
    set pair_y($row,n1) [expr {$cy + 2.5}]
    set pair_y($row,diode) [expr {$cy + 1.2}]
    set pair_y($row,tail) [expr {$cy - 0.1}]
    set pair_y($row,vss) [expr {$cy - 1.4}]
    strips ${row}_pair [odds 8] $pair_y($row,tail)
    dummy ${row}_pair_left $pair_y($row,vss)
    dummy ${row}_pair_right $pair_y($row,vss)
    hwire metal3 $pair_y($row,vss) [left ${row}_pair_left] [right ${row}_pair_right]
    tie [left ${row}_pair_left] $pair_y($row,vss)
}
strips upper_pair {0 4 8} $pair_y(upper,n1)
strips upper_pair {2 6} $pair_y(upper,diode)
strips lower_pair {2 6} $pair_y(lower,n1)
strips lower_pair {0 4 8} $pair_y(lower,diode)
set pair_y(upper,inp) [gates upper_pair {0 3 4 7} n]
set pair_y(upper,inn) [gates upper_pair {1 2 5 6} s]
set pair_y(lower,inp) [gates lower_pair {1 2 5 6} n]
set pair_y(lower,inn) [gates lower_pair {0 3 4 7} s]

# Draw the tail below
set y [expr {[bottom lower_pair] - 0.8 - [height $nfet $tail_w]}]
device tail $nfet [expr {$axis - $tail_l / 2.0 - 0.145 - 0.57}] $y w $tail_w l $tail_l nf 1
set cy [param tail y]
set tail_drain [expr {$cy + 1.0}]
set tail_vss [expr {$cy - 1.0}]
strips tail 0 $tail_drain
hwire metal3 $tail_drain [strip tail 0] $axis
strips tail 1 $tail_vss
set vss_x [expr {[left lower_pair_left] + 0.8}]
hwire metal3 $tail_vss $vss_x [strip tail 1]
tie [left tail] $tail_vss
set y [gates tail 0 s]
link [finger tail 0] $y $track(nbias_low)
lappend track_x(nbias_low) [finger tail 0]

# Join the pair rows
link [expr {$axis - 4}] $mirror_y(lower,n1) $track(n1) $pair_y(upper,n1) $pair_y(lower,n1)
lappend track_x(n1) [expr {$axis - 4}]
link [expr {$axis - 2}] $mirror_y(lower,diode) $pair_y(upper,diode) $pair_y(lower,diode)
link $axis $pair_y(upper,tail) $pair_y(lower,tail) $tail_drain
link [expr {$axis + 2}] $pair_y(upper,inp) $pair_y(lower,inp)
link [expr {$axis + 4}] $pair_y(upper,inn) $pair_y(lower,inn)
link $vss_x $pair_y(upper,vss) $pair_y(lower,vss) $tail_vss $track(vss)
lappend track_x(vss) $vss_x

# Draw the fourth-stage row
set y [expr {$nmos_top - [height $nlvt $fourth_finger]}]
set x [expr {$axis + $pair_width / 2 + 4}]
set x [device fourth_a $nlvt $x $y w $fourth_finger l $fourth_l nf $fourth_nf]
set x [device fourth_b $nlvt $x $y w $fourth_finger l $fourth_l nf $fourth_nf]
# The tail's fingers are taller than their neighbours', so its guard ring stands apart from theirs
set x [device fourth_tail $nfet [expr {$x + 0.8}] $y w $fourth_tail_finger l $fourth_tail_l nf $fourth_tail_nf]
device n2_cap $nfet [expr {$x + 0.8}] $y w $n2_cap_w l $n2_cap_l nf 1
set cy [param fourth_a y]
set fourth_drain [expr {$cy + 3.0}]
set fourth_t4 [expr {$cy + 1.5}]
set fourth_vss [expr {$cy - 1.5}]
strips fourth_a [odds [expr {$fourth_nf + 1}]] $fourth_drain
strips fourth_b [odds [expr {$fourth_nf + 1}]] $fourth_drain
strips fourth_a [evens [expr {$fourth_nf + 1}]] $fourth_t4
strips fourth_b [evens [expr {$fourth_nf + 1}]] $fourth_t4
strips fourth_tail [odds [expr {$fourth_tail_nf + 1}]] $fourth_t4
hwire metal3 $fourth_t4 [strip fourth_a 0] [strip fourth_tail [expr {$fourth_tail_nf - 1}]]
strips fourth_tail [evens [expr {$fourth_tail_nf + 1}]] $fourth_vss
strips n2_cap {0 1} $fourth_vss
hwire metal3 $fourth_vss [left fourth_a] [strip n2_cap 1]
tie [left fourth_a] $fourth_vss
set y [short_gates fourth_a [range $fourth_nf] n]
to_track n1 [finger fourth_a 0] $y
to_track drive_b [strip fourth_a [expr {$fourth_nf - 1}]] $fourth_drain
set y [short_gates fourth_b [range $fourth_nf] s]
to_track n2 [finger fourth_b [expr {$fourth_nf - 1}]] $y
to_track drive [strip fourth_b 1] $fourth_drain
set y [gates fourth_tail [range $fourth_tail_nf] s]
link [finger fourth_tail 0] $y $track(nbias_low)
lappend track_x(nbias_low) [finger fourth_tail 0]
link [strip fourth_tail 0] $fourth_vss $track(vss)
lappend track_x(vss) [strip fourth_tail 0]
set y [gates n2_cap 0 n]
to_track n2 [finger n2_cap 0] $y

# Place Cc, n1 on top
set cc_x [expr {[right n2_cap] + 4}]
set cc_y [expr {$nmos_top - $cc_size - 0.4}]
box [on_grid $cc_x]um [on_grid $cc_y]um [on_grid $cc_x]um [on_grid $cc_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc w $cc_size l $cc_size
set top_plate_x [expr {$cc_x + $cc_size / 2.0}]
set bottom_plate_x [expr {$cc_x + $cc_size + 1.6}]
set plate_top [expr {$cc_y + $cc_size - 0.4}]
via3 $top_plate_x $track(n1)
vwire metal4 $top_plate_x $plate_top $track(n1)
lappend track_x(n1) $top_plate_x
via3 $bottom_plate_x $track(out)
vwire metal4 $bottom_plate_x $plate_top $track(out) 0.48
lappend track_x(out) $bottom_plate_x

# Draw a logic gate as columns {pmos_left pmos_right nmos_left nmos_right input}
# The offsets below hold for the generator's W=0.42 and 0.84, L=0.15 devices only. "-" leaves a device out.
set logic_pitch 1.58
set logic_gap 1.4

proc logic_gate {name x y columns} {
    global nfet logic logic_pitch logic_gap
    set pfet sky130_fd_pr__pfet_01v8
    set count [llength $columns]
    set nmos_y $y
    set pmos_y [expr {$y + 1.68 + $logic_gap}]
    set pmos_top [expr {$pmos_y + 2.15}]
    dict set logic $name [dict create x $x count $count nmos_y $nmos_y pmos_y $pmos_y]

    # Assign lines per side
    set lines(p) [list vdd]
    set lines(n) [list vss]
    foreach column $columns {
        lassign $column pl pr nl nr input
        foreach net [list $pl $pr] {
            if {$net ne "-" && [lsearch -exact $lines(p) $net] < 0} {lappend lines(p) $net}
        }
        foreach net [list $nl $nr] {
            if {$net ne "-" && [lsearch -exact $lines(n) $net] < 0} {lappend lines(n) $net}
        }
    }
    set left $x
    set right [expr {$x + $count * $logic_pitch}]
    foreach side {p n} {
        set index 0
        foreach net $lines($side) {
            if {$side eq "p"} {
                set line_y [expr {$pmos_top + 0.8 * $index}]
            } else {
                set line_y [expr {$nmos_y - 0.8 * $index}]
            }
            dict set logic $name line $side $net $line_y
            if {$index > 0} {
                hwire metal3 $line_y $left $right
            }
            incr index
        }
    }

    # Place devices and run strips out
    set i 0
    foreach column $columns {
        lassign $column pl pr nl nr input
        set cx [expr {$x + $logic_pitch * ($i + 0.5)}]
        set pin_low [expr {$nmos_y + 1.17}]
        set pin_high $pin_low
        if {$nl ne "-"} {
            device ${name}_n$i $nfet [expr {$cx - 0.79}] $nmos_y w 0.42 l 0.15 nf 1 topc 1 botc 0
            foreach net [list $nl $nr] offset {-0.22 0.22} {
                set sx [expr {$cx + $offset}]
                set line_y [dict get $logic $name line n $net]
                rect metal1 [expr {$sx - 0.115}] $line_y [expr {$sx + 0.115}] [expr {$nmos_y + 0.895}]
                up3 $sx $line_y
            }
        }
        if {$pl ne "-"} {
            device ${name}_p$i $pfet [expr {$cx - 0.79}] $pmos_y w 0.84 l 0.15 nf 1 topc 0 botc 1
            foreach net [list $pl $pr] offset {-0.22 0.22} {
                set sx [expr {$cx + $offset}]
                set line_y [dict get $logic $name line p $net]
                rect metal1 [expr {$sx - 0.115}] [expr {$pmos_y + 0.835}] [expr {$sx + 0.115}] $line_y
                up3 $sx $line_y
            }
            set pin_high [expr {$pmos_y + 0.515}]
        }
        rect metal1 [expr {$cx - 0.145}] [expr {$pin_low - 0.115}] [expr {$cx + 0.145}] [expr {$pin_high + 0.115}]
        set pin_y [expr {($pin_low + $pin_high) / 2.0}]
        if {$pl eq "-"} {
            set pin_y [expr {$pin_low + 1.0}]
            rect metal1 [expr {$cx - 0.145}] [expr {$pin_low - 0.115}] [expr {$cx + 0.145}] [expr {$pin_y + 0.16}]
        }
        up3 $cx $pin_y
        dict set logic $name pin $i [list $cx $pin_y $input]
        incr i
    }

    # Tie the rings
    tie $x $nmos_y
    if {[lindex $columns 0 0] ne "-"} {
        tie $x $pmos_top
    }

    # Join sides at the boundaries
    set boundary $count
    foreach net [lrange $lines(n) 1 end] {
        set bx [expr {$x + $logic_pitch * $boundary}]
        set ys [list [dict get $logic $name line n $net]]
        if {[dict exists $logic $name line p $net]} {
            lappend ys [dict get $logic $name line p $net]
        }
        if {[llength $ys] > 1 || $net eq "vdd"} {
            if {$net eq "vdd"} {lappend ys $pmos_top}
            link $bx {*}$ys
        }
        dict set logic $name attach $net [list $bx [lindex $ys 0]]
        incr boundary -1
    }
    foreach net [lrange $lines(p) 1 end] {
        if {![dict exists $logic $name attach $net]} {
            set bx [expr {$x + $logic_pitch * $boundary}]
            dict set logic $name attach $net [list $bx [dict get $logic $name line p $net]]
            incr boundary -1
        }
    }
    dict for {i pin} [dict get $logic $name pin] {
        lassign $pin cx pin_y net
        foreach side {p n} {
            if {[dict exists $logic $name line $side $net]} {
                link $cx $pin_y [dict get $logic $name line $side $net]
                break
            }
        }
        if {![dict exists $logic $name attach $net]} {
            dict set logic $name attach $net [list $cx $pin_y]
        } elseif {![dict exists $logic $name line p $net] && ![dict exists $logic $name line n $net]} {
            dict set logic $name attach $net [concat [dict get $logic $name attach $net] $cx $pin_y]
        }
    }
    return [expr {$x + $count * $logic_pitch + 1.2}]
}

# Reach a track from a gate
proc reach {name net y} {
    global logic
    set xs {}
    foreach {x from} [dict get $logic $name attach $net] {
        link $x $from $y
        lappend xs $x
    }
    return $xs
}

# Describe gates as columns
proc inverter {a y} {
    return [list [list vdd $y vss $y $a]]
}
proc nor {inputs y tag} {
    set columns {}
    set previous vdd
    set count [llength $inputs]
    for {set i 0} {$i < $count} {incr i} {
        set next [expr {$i == $count - 1 ? $y : "${tag}_$i"}]
        lappend columns [list $previous $next $y vss [lindex $inputs $i]]
        set previous $next
    }
    return $columns
}
proc nand {inputs y tag} {
    set columns {}
    set previous $y
    set count [llength $inputs]
    for {set i 0} {$i < $count} {incr i} {
        set next [expr {$i == $count - 1 ? "vss" : "${tag}_$i"}]
        lappend columns [list vdd $y $previous $next [lindex $inputs $i]]
        set previous $next
    }
    return $columns
}
proc aoi21 {a b c y tag} {
    return [list [list vdd ${tag}_p $y ${tag}_n $a] [list vdd ${tag}_p ${tag}_n vss $b] [list ${tag}_p $y $y vss $c]]
}
proc oai21 {a b c y tag} {
    return [list [list vdd ${tag}_p $y ${tag}_n $a] [list ${tag}_p $y $y ${tag}_n $b] [list vdd $y ${tag}_n vss $c]]
}

# Set the DAC's margins
set margin_x {vss -0.8 vdd -1.6 nunit -2.4 gh -3.2 pref -4.0 ncopy -4.8}
proc margin {net} {
    global margin_x
    return [dict get $margin_x $net]
}
proc to_margin {net y} {
    global margin_y
    via3 [margin $net] $y
    lappend margin_y($net) $y
}
proc bus_x {net} {
    global buses dac_right
    return [expr {$dac_right + 0.8 * [lsearch -exact $buses $net]}]
}

# Run a row's rails out
proc rails {x1 x2 nmos_y} {
    global logic_gap
    set pmos_y [expr {$nmos_y + 1.68 + $logic_gap}]
    set pmos_top [expr {$pmos_y + 2.15}]
    hwire metal3 $nmos_y [margin vss] $x2
    hwire metal3 $pmos_top [margin vdd] $x2
    to_margin vss $nmos_y
    to_margin vdd $pmos_top
    rect nwell [expr {$x1 - 0.265}] [expr {$pmos_y - 0.265}] [expr {$x2 + 0.265}] [expr {$pmos_top + 0.265}]
}

# Draw unit slice k
proc slice {k x y} {
    set row [expr {$k / 8}]
    set column [expr {$k % 8}]
    set equal [lindex {equal0 equal1 equal2 equal3} $row]
    set over [lindex {over0 over1 over2 bit2 over4 over5 over6 vss} $column]
    set above [lindex {above0 bit4 equal3 vss} $row]
    set columns [aoi21 $equal $over $above off$k s$k]
    lappend columns [list vdd on$k vss on$k off$k]
    lappend columns [list - - active g$k on$k]
    lappend columns [list - - vdd g$k off$k]
    return [logic_gate slice$k $x $y $columns]
}

# Order the array rows
# From the bottom: two dummies, 16 units, the reference, 15 units, the half cell, two dummies. Units go alternately below and above the reference.
set array_rows [expr {2 + $units + $reference_stacks + 2 + 2}]
set row_of_half1 [expr {4 + $units + $reference_stacks - 2}]
set row_of_half0 [expr {$row_of_half1 + 1}]
set first_reference [expr {2 + ($units + 1) / 2}]
proc unit_row {k} {
    global units first_reference reference_stacks
    if {$k % 2 == 0} {
        return [expr {$first_reference - 1 - $k / 2}]
    }
    return [expr {$first_reference + $reference_stacks + ($k - 1) / 2}]
}

# Add the sign block's track under the buses
set track(gh_dac) [expr {$track(active) - 0.8}]

# Draw the odd slices
set slice_pitch [expr {6 * $logic_pitch + 1.2}]
set upper_nmos [expr {$track(gh_dac) - 1.0 - 7.9}]
set x 8.0
for {set k 1} {$k < $units} {incr k 2} {
    slice $k $x $upper_nmos
    set x [expr {$x + $slice_pitch}]
}
rails 8.0 $x $upper_nmos
set odd_right $x

# Draw the unit array
# Two blocks keep every row within 15 um of a tap (LU.2). Each block's rows share their poly.
set array_top [expr {$upper_nmos - 4.8 - 1.5}]
set lower_rows [expr {$first_reference + $reference_stacks / 2}]
set upper_rows [expr {$array_rows - $lower_rows}]
set row_pitch [expr {$unit_w + 0.55}]
set array_y [expr {$array_top - $row_pitch * $array_rows - 2.04}]
device units_low $nfet 1.0 $array_y w $unit_w l $unit_l nf $unit_stack m $lower_rows poverlap 1
device units_high $nfet 1.0 [top units_low] w $unit_w l $unit_l nf $unit_stack m $upper_rows poverlap 1
proc block {r} {
    global lower_rows
    if {$r < $lower_rows} {
        return [list units_low $r]
    }
    return [list units_high [expr {$r - $lower_rows}]]
}
proc row_y {r} {
    global unit_w row_pitch
    lassign [block $r] name local
    return [expr {[bottom $name] + 0.785 + $unit_w / 2.0 + $row_pitch * $local}]
}
proc pad_y {r} {
    global row_pitch
    lassign [block $r] name local
    return [expr {[bottom $name] + 0.51 + $row_pitch * $local}]
}
set array_bottom [bottom units_low]
set first_strip [strip units_low 0]
set last_strip [strip units_low $unit_stack]
foreach y [list [pad_y 0] [pad_y [expr {$lower_rows - 1}]] [pad_y $lower_rows] [pad_y [expr {$array_rows - 1}]]] offset {0 1.05 0 1.05} {
    set y [expr {$y + $offset}]
    rect metal1 [expr {$first_strip + 0.165}] [expr {$y - 0.115}] [expr {$last_strip - 0.165}] [expr {$y + 0.115}]
}

# Tie the dummies and sources
# The dummy rows share the units' gate, so all their terminals go to nunit, and LVS drops them.
set stub [expr {$first_strip + 1.0}]
foreach r [list 0 1 [expr {$array_rows - 2}] [expr {$array_rows - 1}]] {
    rect metal1 [expr {$first_strip - 0.115}] [expr {[row_y $r] - 0.115}] [expr {$last_strip + 0.115}] [expr {[row_y $r] + 0.115}]
}
rect metal1 [expr {$stub - 0.115}] [pad_y 0] [expr {$stub + 0.115}] [row_y 1]
rect metal1 [expr {$stub - 0.115}] [row_y [expr {$array_rows - 2}]] [expr {$stub + 0.115}] [expr {[pad_y [expr {$array_rows - 1}]] + 1.05}]
for {set r 2} {$r <= $row_of_half1} {incr r} {
    via1 $last_strip [row_y $r]
}
vwire metal2 $last_strip $array_bottom [row_y $row_of_half1] 0.3
mcon $last_strip $array_bottom
via1 $last_strip $array_bottom
via2 $last_strip [row_y 0]
hwire metal3 [row_y 0] [margin vss] $last_strip 0.3
to_margin vss [row_y 0]

# Tie the reference
set last_reference [expr {$first_reference + $reference_stacks - 1}]
for {set r $first_reference} {$r <= $last_reference} {incr r} {
    via1 $first_strip [row_y $r]
}
vwire metal2 $first_strip [row_y $first_reference] [row_y $last_reference] 0.3
foreach r [list [expr {$first_reference + 2}] [expr {$last_reference - 2}]] {
    via1 [expr {$first_strip + 1.0}] [pad_y $r]
    hwire metal2 [pad_y $r] $first_strip [expr {$first_strip + 1.0}] 0.3
}
set gate_row [expr {$first_reference + $reference_stacks / 2}]
via2 $first_strip [row_y $gate_row]
hwire metal3 [row_y $gate_row] [margin nunit] $first_strip 0.3
to_margin nunit [row_y $gate_row]

# Chain the half cell
set half0 [row_y $row_of_half0]
set half1 [row_y $row_of_half1]
up3 $last_strip $half0
set turn [expr {$first_strip + 2.0}]
hwire metal3 $half0 $turn $last_strip 0.3
link $turn $half0 $half1
hwire metal3 $half1 $first_strip $turn 0.3
up3 $first_strip $half1
up3 $first_strip $half0
hwire metal3 $half0 [margin gh] $first_strip 0.3
to_margin gh $half0

# Draw the even slices
set lower_pmos_top [expr {$array_bottom - 1.5 - 2.4 - 0.25}]
set lower_nmos [expr {$lower_pmos_top - 2.15 - 1.68 - $logic_gap}]
set x [expr {8.0 + $slice_pitch / 2.0}]
for {set k 0} {$k < $units} {incr k 2} {
    slice $k $x $lower_nmos
    set x [expr {$x + $slice_pitch}]
}
rails 8.0 $x $lower_nmos
set dac_right [expr {$x + 0.3}]

# Wire switches to stacks
for {set k 0} {$k < $units} {incr k} {
    set y [row_y [unit_row $k]]
    set x [lindex [reach slice$k g$k $y] 0]
    hwire metal3 $y $first_strip $x 0.3
    up3 $first_strip $y
}

# Set the middle channel
set channel_top [expr {$lower_nmos - 4.8 - 1.2}]
set index 0
foreach net $buses {
    set low($net) [expr {$channel_top - 0.8 * $index}]
    incr index
}

# Wire slices to buses
for {set k 0} {$k < $units} {incr k} {
    set row [expr {$k / 8}]
    set column [expr {$k % 8}]
    set nets [list active [lindex {equal0 equal1 equal2 equal3} $row]]
    lappend nets [lindex {over0 over1 over2 bit2 over4 over5 over6 vss} $column]
    lappend nets [lindex {above0 bit4 equal3 vss} $row]
    foreach net [lsort -unique $nets] {
        if {$net eq "vss"} continue
        if {$k % 2} {
            lappend track_x($net) {*}[reach slice$k $net $track($net)]
        } else {
            lappend low_x($net) {*}[reach slice$k $net $low($net)]
        }
    }
}

# Join buses on the right
foreach net $buses {
    lappend track_x($net) [bus_x $net]
    lappend low_x($net) [bus_x $net]
    link [bus_x $net] $track($net) $low($net)
}

# Draw the decoder row over the copy
set decoder_nmos [expr {$low(active) - 0.8 - 2.4 - 2.15 - 1.68 - $logic_gap - 1.8}]
set decoder {
    buffer0 {inverter trim0 bit0_b} {inverter bit0_b bit0}
    buffer1 {inverter trim1 bit1_b} {inverter bit1_b bit1}
    buffer3 {inverter trim3 bit3_b} {inverter bit3_b bit3}
    buffer4 {inverter trim4 bit4_b} {inverter bit4_b bit4}
    equal0 {nor {bit4 bit3} equal0 e0} {inverter equal0 above0}
    equal1 {nor {bit4 bit3_b} equal1 e1}
    equal2 {nor {bit4_b bit3} equal2 e2}
    equal3 {nand {bit4 bit3} above2_b a2} {inverter above2_b equal3}
    over0 {nor {bit2 bit1 bit0} over0_b c0} {inverter over0_b over0}
    over1 {nor {bit2 bit1} over1_b c1} {inverter over1_b over1}
    over2 {aoi21 bit1 bit0 bit2 over2_b c2} {inverter over2_b over2}
    over4 {oai21 bit1 bit0 bit2 over4_b c4} {inverter over4_b over4}
    over5 {nand {bit2 bit1} over5_b c5} {inverter over5_b over5}
    over6 {nand {bit2 bit1 bit0} over6_b c6} {inverter over6_b over6}
}
proc gate_row {list x nmos_y} {
    global row_names
    foreach line [split [string trim $list] \n] {
        set name [lindex $line 0]
        set columns {}
        foreach part [lrange $line 1 end] {
            set columns [concat $columns [{*}$part]]
        }
        set x [logic_gate $name $x $nmos_y $columns]
        lappend row_names $name
    }
    return $x
}
set row_names {}
set x [gate_row $decoder 1.0 $decoder_nmos]
rails 1.0 $x $decoder_nmos
set decoder_names $row_names

# Wire the decoder channel
set lowest_line $decoder_nmos
foreach name $decoder_names {
    foreach line [dict values [dict get $logic $name line n]] {
        set lowest_line [expr {min($lowest_line, $line)}]
    }
}
set decoder_channel [expr {$lowest_line - 1.2}]
set index 0
foreach net {bit0 bit1 bit3 bit3_b bit4_b} {
    set deep($net) [expr {$decoder_channel - 0.8 * $index}]
    set deep_bottom $deep($net)
    incr index
}
foreach name $decoder_names {
    dict for {net point} [dict get $logic $name attach] {
        if {[info exists deep($net)]} {
            foreach x [reach $name $net $deep($net)] {
                lappend deep_x($net) $x
            }
        }
    }
}
span_lines deep_x deep

# Lift decoder outputs to the middle channel
# A lift crosses its channel in metal2, because the slices' metal4 drops share its columns there.
# Its metal3 pad is narrow and tall, because lifts can stand 0.79 um apart.
proc lift {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
    square metal2 $x $y 0.19
    square via2 $x $y 0.14
    square metal4 $x $y 0.17
    square via3 $x $y 0.16
}
proc lift_to {x from lift_y to} {
    via3 $x $from
    lift $x $lift_y
    vwire metal4 $x $from $lift_y 0.3
    vwire metal2 $x $lift_y $to 0.3
    via2 $x $to
}
set lift_y [expr {$low(active) - 0.9}]
foreach name $decoder_names {
    dict for {net point} [dict get $logic $name attach] {
        if {[lsearch -exact $buses $net] < 0} continue
        foreach {x from} $point {
            lift_to $x $from $lift_y $low($net)
            lappend low_x($net) $x
        }
    }
}
span_lines low_x low

# Draw the sign block right of the tail, over the lower channel
# Its rails tie to the vss track below and to the odd slices' vdd rail at the row's end.
set sign_block {
    buffer2 {inverter trim2 bit2_b} {inverter bit2_b bit2}
    buffer5 {inverter trim5 positive} {inverter positive negative}
    buffer6 {inverter trim_mode mode_b} {inverter mode_b mode}
}
set sign_columns {
    {- - n1 active positive} {- - diode active negative} {- - half gh mode}
    {- - vdd gh mode_b} {- - diode half positive} {- - n1 half negative}
}
set block_x 134.0
set block_nmos 38.0
set row_names {}
set x [gate_row $sign_block $block_x $block_nmos]
set x [logic_gate sign $x $block_nmos $sign_columns]
set block_names [concat $row_names sign]
set block_pmos [expr {$block_nmos + 1.68 + $logic_gap}]
set block_vdd [expr {$block_pmos + 2.15}]
set odd_vdd [expr {$upper_nmos + 1.68 + $logic_gap + 2.15}]
set vdd_x [expr {$odd_right - 0.2}]
hwire metal3 $block_nmos $block_x $x
hwire metal3 $block_vdd $block_x $vdd_x
rect nwell [expr {$block_x - 0.265}] [expr {$block_pmos - 0.265}] [expr {$x + 0.265}] [expr {$block_vdd + 0.265}]
link $block_x $block_nmos $track(vss)
lappend track_x(vss) $block_x
link $vdd_x $odd_vdd $block_vdd

# Wire the sign block
set top_line $block_vdd
foreach name $block_names {
    foreach line [dict values [dict get $logic $name line p]] {
        set top_line [expr {max($top_line, $line)}]
    }
}
set index 0
foreach net {positive negative mode mode_b} {
    set local($net) [expr {$top_line + 1.2 + 0.8 * $index}]
    incr index
}
set block_lift [expr {$track(vss) + 1.0}]
foreach {net target} {bit2 bit2 active active gh gh_dac diode diode_dac} {
    set lift_nets($net) $target
}
foreach name $block_names {
    dict for {net point} [dict get $logic $name attach] {
        if {[info exists local($net)]} {
            lappend local_x($net) {*}[reach $name $net $local($net)]
        } elseif {[info exists lift_nets($net)]} {
            set target $lift_nets($net)
            foreach {x from} $point {
                lift_to $x $from $block_lift $track($target)
                lappend track_x($target) $x
            }
        }
    }
}
span_lines local_x local
to_margin gh $track(gh_dac)
lappend track_x(gh_dac) [margin gh]

# Join n1 under the pair
set n1_y 50.0
lassign [dict get $logic sign attach n1] x y
link $x $y $n1_y
link [expr {$axis - 4}] $pair_y(lower,n1) $n1_y
hwire metal3 $n1_y [expr {$axis - 4}] $x

# Collect the trim pins
foreach net {trim0 trim1 trim2 trim3 trim4 trim5 trim_mode} name {buffer0 buffer1 buffer2 buffer3 buffer4 buffer5 buffer6} {
    lassign [dict get $logic $name attach $net] x y
    lappend trim_pins $net $x $y
}

# Place the copy and mirror
set mirror_height [expr {($dac_mirror_w + 0.64) * $dac_mirror_in + 1.02 + [height sky130_fd_pr__pfet_01v8 $dac_mirror_out_w]}]
# The deep tracks run over the copy's top, and the middle channel over the output's top, because neither carries metal3 there.
set output_offset [expr {$mirror_height - [height sky130_fd_pr__pfet_01v8 $dac_mirror_out_w] / 2.0}]
set stack_y [expr {min($lowest_line - 0.5 - [height $nfet $copy_w], $low(active) - 0.8 - $output_offset)}]
set x [device tail_copy $nfet 0.0 $stack_y w $copy_w l $copy_l nf $copy_stack]
set mirror_x [expr {$x + 1.2}]
device dac_mirror sky130_fd_pr__pfet_01v8 $mirror_x $stack_y w $dac_mirror_w l $dac_mirror_l nf $dac_mirror_stack m $dac_mirror_in poverlap 1
device dac_output sky130_fd_pr__pfet_01v8 $mirror_x [top dac_mirror] w $dac_mirror_out_w l $dac_mirror_l nf $dac_mirror_stack
set near [strip dac_mirror 0]
set far [strip dac_mirror $dac_mirror_stack]
set turn [expr {$mirror_x - 1.0}]
set rows {}
for {set r 0} {$r < $dac_mirror_in} {incr r} {
    lappend rows [expr {[bottom dac_mirror] + 0.83 + $dac_mirror_w / 2.0 + ($dac_mirror_w + 0.64) * $r}]
}
set output_y [param dac_output y]

# Wire pref
set pref_y [lindex $rows 0]
up3 [strip tail_copy 0] $pref_y
hwire metal3 $pref_y [margin pref] $near
to_margin pref $pref_y
set pref_points {}
foreach y $rows {
    up3 $near $y
    hwire metal3 $y $turn $near
    lappend pref_points $y
}
foreach {name y} [list dac_mirror [expr {[bottom dac_mirror] + 0.51}] dac_output [pad dac_output s]] {
    rect metal1 [expr {$near + 0.165}] [expr {$y - 0.115}] [expr {$far - 0.165}] [expr {$y + 0.115}]
    up3 [expr {$near + 1.0}] $y
    hwire metal3 $y $turn [expr {$near + 1.0}]
    lappend pref_points $y
}
link $turn {*}$pref_points

# Wire nunit and vdd
# Both leave low in the copy's band, because the decoder row and its channel lie over the copy's top.
set vdd_y [expr {$pref_y + 2.0}]
set nunit_y [expr {$pref_y + 6.0}]
up3 $near $output_y
link $near $output_y $nunit_y
hwire metal3 $nunit_y [margin nunit] $near 0.3
to_margin nunit $nunit_y
foreach y [concat $rows $output_y] {
    up3 $far $y
}
link $far $stack_y {*}$rows $vdd_y $output_y
tie $far $stack_y
hwire metal3 $vdd_y [margin vdd] $far
to_margin vdd $vdd_y

# Wire the copy
set copy_pad [pad tail_copy s]
rect metal1 [expr {[strip tail_copy 0] + 0.165}] [expr {$copy_pad - 0.115}] [expr {[strip tail_copy $copy_stack] - 0.165}] [expr {$copy_pad + 0.115}]
up3 [expr {[strip tail_copy 0] + 1.0}] $copy_pad
hwire metal3 $copy_pad [margin ncopy] [expr {[strip tail_copy 0] + 1.0}]
to_margin ncopy $copy_pad
set copy_vss [expr {$pref_y + 4.0}]
up3 [strip tail_copy $copy_stack] $copy_vss
hwire metal3 $copy_vss [margin vss] [strip tail_copy $copy_stack]
tie [left tail_copy] $copy_vss
to_margin vss $copy_vss

# Run stage nets out
to_margin vss $track(vss)
lappend track_x(vss) [margin vss]
hwire metal3 $mirror_y(upper,vdd) [margin vdd] 0
to_margin vdd $mirror_y(upper,vdd)
link [expr {$axis - 2}] $pair_y(lower,diode) $track(diode_dac)
lappend track_x(diode_dac) [expr {$axis - 2}]

# Draw the start-up block left of the pair
# Row A has its gate contacts on top and runs its strips down to bus 0. Rows B and C have them below and run their strips up to buses 2 and 3.
set pfet sky130_fd_pr__pfet_01v8
set start_vss [expr {[left sink_left] + 0.5}]
proc bus_lines {bus y nets} {
    global bus_y
    foreach net $nets {
        set bus_y($bus,$net) $y
        set y [expr {$y + 0.8}]
    }
}
proc touch {bus net x} {
    global bus_xs
    lappend bus_xs($bus,$net) $x
}

# Place a device with its gate contacts on one side, top or bottom
proc place {name type side x y args} {
    global contact_side device_type
    set contact_side($name) $side
    set device_type($name) $type
    if {$side eq "top"} {
        return [device $name $type $x $y {*}$args topc 1 botc 0]
    }
    return [device $name $type $x $y {*}$args topc 0 botc 1]
}

# Find the middle of the diffusion and the gate contact row
# The generator's rings are not symmetric about the diffusion once the gate is contacted on one side only.
proc diffusion_y {name} {
    global contact_side device_type
    if {$contact_side($name) eq "top"} {
        set offset 0.475
    } elseif {[string match *pfet* $device_type($name)]} {
        set offset 0.835
    } else {
        set offset 0.785
    }
    return [expr {[bottom $name] + $offset + [param $name w] / 2.0}]
}
proc contact_y {name} {
    global contact_side
    if {$contact_side($name) eq "top"} {
        return [expr {[bottom $name] + 0.75 + [param $name w]}]
    }
    return [expr {[bottom $name] + 0.51}]
}

# Run a strip or a gate to its bus line
proc run_strip {name k bus net} {
    global bus_y
    set x [strip $name $k]
    strap $x [diffusion_y $name] $bus_y($bus,$net)
    touch $bus $net $x
}
proc gate_link {name bus net {x {}}} {
    global bus_y
    set y [contact_y $name]
    join3 [lmap k [range [param $name nf]] {finger $name $k}] $y
    if {$x eq {}} {
        set x [finger $name 0]
    } else {
        up3 $x $y
    }
    link $x $y $bus_y($bus,$net)
    touch $bus $net $x
}
proc join_buses {x net args} {
    global bus_y
    set ys {}
    foreach bus $args {
        lappend ys $bus_y($bus,$net)
        touch $bus $net $x
    }
    link $x {*}$ys
}

# Set the buses
bus_lines 0 32.3 {vss nbias ncopy ready start_tail start_slow}
set row_a 37.0
set row_b 40.0
bus_lines 2 44.9 {vss vdd nunit pref ncopy ready start start_tail start_slow hold hold_ref hold_tail copy_hold ahead ahead_low}
set row_c 56.9
bus_lines 3 63.3 {vss vdd ready start hold_ref hold copy_hold ahead}

# Draw row A with the isolation and the latch's long devices
set x [place isolation $nlvt top 3.0 $row_a w $isolation_w l $isolation_l nf $isolation_stack]
set x [place latch_reference $nfet top [expr {$x + 0.7}] $row_a w $unit_w l $unit_l nf 1]
place latch_slow $nfet top [expr {$x + 0.7}] $row_a w $unit_w l $unit_l nf 1
run_strip isolation 0 0 nbias
run_strip isolation 2 0 ncopy
run_strip latch_reference 0 0 ready
run_strip latch_reference 1 0 start_tail
run_strip latch_slow 0 0 start_slow
run_strip latch_slow 1 0 vss
gate_link isolation 2 vdd 8.0
gate_link latch_reference 0 ncopy
gate_link latch_slow 0 ncopy

# Draw row B with the replicas, switches and followers
set x [place hold_unit $nfet bottom 3.0 $row_b w $unit_w l $unit_l nf 1]
set x [place latch_set $nfet bottom [expr {$x + 0.6}] $row_b w 0.42 l 2 nf 1]
set x [place latch_enable $nfet bottom [expr {$x + 0.6}] $row_b w 0.42 l 1 nf 1]
# Centre the replica's gate under the nbias link, which taps it through a via
set x [place hold_replica $nfet bottom 34.0 $row_b w $replica_w l $replica_l nf 1]
set x [place copy_replica $nfet bottom [expr {$x + 0.7}] $row_b w $replica_w l $replica_l nf 1]
set x [place hold_enable $nfet bottom [expr {$x + 0.7}] $row_b w 0.42 l 1 nf 1]
set x [place latch_clear $nfet bottom [expr {$x + 0.7}] $row_b w 0.42 l 1 nf 1]
set x [place copy_follower $nlvt bottom [expr {$x + 0.7}] $row_b w 2 l 1 nf 1]
set x [place hold_follower $nlvt bottom [expr {$x + 0.7}] $row_b w 4 l 1 nf 2]
set x [place ahead_diode $nfet bottom [expr {$x + 0.7}] $row_b w 0.42 l 2 nf 1]
set x [place ahead_follower $nlvt bottom [expr {$x + 0.7}] $row_b w 2 l 1 nf 1]
place ahead_low_diode $nfet bottom [expr {$x + 0.7}] $row_b w 1 l 1 nf 4
run_strip hold_unit 0 2 hold
run_strip hold_unit 1 2 vss
run_strip latch_set 0 2 ready
run_strip latch_set 1 2 nunit
run_strip latch_enable 0 2 start_tail
run_strip latch_enable 1 2 vss
run_strip hold_replica 0 2 hold_ref
run_strip hold_replica 1 2 hold_tail
run_strip copy_replica 0 2 copy_hold
run_strip copy_replica 1 2 vss
run_strip hold_enable 0 2 hold_tail
run_strip hold_enable 1 2 vss
run_strip latch_clear 0 2 start
run_strip latch_clear 1 2 start_slow
run_strip copy_follower 0 2 vdd
run_strip copy_follower 1 2 ncopy
run_strip hold_follower 0 2 vdd
run_strip hold_follower 1 2 nunit
run_strip hold_follower 2 2 vdd
run_strip ahead_diode 0 2 ahead
run_strip ahead_diode 1 2 ahead_low
run_strip ahead_follower 0 2 vdd
run_strip ahead_follower 1 2 nunit
foreach k {0 2 4} {
    run_strip ahead_low_diode $k 2 vss
}
foreach k {1 3} {
    run_strip ahead_low_diode $k 2 ahead_low
}
gate_link hold_unit 2 nunit
gate_link latch_set 2 pref
gate_link latch_enable 2 start
set y [contact_y hold_replica]
up3 [finger hold_replica 0] $y
via3 $start_nbias $y
gate_link copy_replica 2 ncopy
gate_link hold_enable 2 start
gate_link latch_clear 2 ready
gate_link copy_follower 2 copy_hold
gate_link hold_follower 2 hold
gate_link ahead_diode 2 ahead
gate_link ahead_follower 2 ahead
gate_link ahead_low_diode 2 ahead_low [finger ahead_low_diode 1]

# Draw row C with the capacitors and the PMOS devices
set x [place start_cap $nfet bottom 3.0 $row_c w 4 l 4 nf 4]
set x [place hold_cap $nfet bottom [expr {$x + 0.7}] $row_c w 2 l 2 nf 1]
place copy_cap $nfet bottom [expr {$x + 0.7}] $row_c w 4 l 4 nf 1
set x [place latch_sense $pfet bottom 40.5 $row_c w 0.84 l 8 nf 1]
set x [place latch_pull $plvt bottom [expr {$x + 0.8}] $row_c w 0.42 l 1 nf 1]
set x [place hold_diode $pfet bottom [expr {$x + 0.8}] $row_c w [expr {$hold_diode_w / 2}] l $hold_l nf 2]
set x [place hold_out $pfet bottom [expr {$x + 0.8}] $row_c w $hold_out_w l $hold_l nf 1]
set x [place copy_hold_out $pfet bottom [expr {$x + 0.8}] $row_c w [expr {$copy_hold_w / 2}] l $hold_l nf 2]
set x [place ahead_source $plvt bottom [expr {$x + 0.8}] $row_c w 0.42 l 8 nf 1]
rect nwell [expr {[left latch_sense] - 0.5}] [expr {$row_c - 0.5}] [expr {$x + 0.5}] [expr {[top hold_diode] + 0.5}]
foreach k {0 1 2 3 4} {
    run_strip start_cap $k 3 vss
}
foreach name {hold_cap copy_cap} {
    run_strip $name 0 3 vss
    run_strip $name 1 3 vss
}
run_strip latch_sense 0 3 ready
run_strip latch_sense 1 3 vdd
run_strip latch_pull 0 3 start
run_strip latch_pull 1 3 vdd
run_strip hold_diode 0 3 hold_ref
run_strip hold_diode 1 3 vdd
run_strip hold_diode 2 3 hold_ref
run_strip hold_out 0 3 hold
run_strip hold_out 1 3 vdd
run_strip copy_hold_out 0 3 copy_hold
run_strip copy_hold_out 1 3 vdd
run_strip copy_hold_out 2 3 copy_hold
run_strip ahead_source 0 3 ahead
run_strip ahead_source 1 3 vdd
gate_link start_cap 2 start [finger start_cap 1]
gate_link hold_cap 2 hold
gate_link copy_cap 2 copy_hold
gate_link latch_sense 2 pref 42.0
gate_link latch_pull 2 ready
gate_link hold_diode 2 hold_ref
gate_link hold_out 2 hold_ref
gate_link copy_hold_out 2 hold_ref
gate_link ahead_source 2 ready
foreach name {latch_sense ahead_source} {
    set y [diffusion_y $name]
    set tx [expr {$name eq "latch_sense" ? [left $name] : [right $name]}]
    tie $tx $y
    link $tx $y $bus_y(3,vdd)
    touch 3 vdd $tx
}

# Join the buses
join_buses 46.0 ready 0 2
join_buses 32.2 start_tail 0 2
join_buses 33.2 start_slow 0 2
foreach net {ready start hold_ref hold copy_hold ahead} x {34.5 35.2 35.9 36.6 37.3 38.0} {
    join_buses $x $net 2 3
}

# Tie the buses to their supplies and columns
foreach bus {0 2 3} {
    via3 $start_vss $bus_y($bus,vss)
    touch $bus vss $start_vss
}
via3 $start_nbias $bus_y(0,nbias)
touch 0 nbias $start_nbias
foreach {bus net} {2 vdd 3 vdd 2 nunit 2 pref 0 ncopy 2 ncopy} {
    to_margin $net $bus_y($bus,$net)
    touch $bus $net [margin $net]
}
foreach key [array names bus_xs] {
    lassign [split $key ,] bus net
    set xs $bus_xs($key)
    hwire metal3 $bus_y($bus,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Draw the margin columns
foreach net [array names margin_y] {
    set ys $margin_y($net)
    vwire metal4 [margin $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.5
}

# Draw the channel tracks
span_lines track_x track

# Name the loop's inner nets
# The seeded benches hold these nets by name, and an extraction that fails LVS, as under a planted
# layout fault, keeps only the names that are drawn.
proc name_net {name layer x y} {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
}
foreach {net line} {n1 n1 n2 n2 drive drive drive_b drive_b diode diode_dac} {
    name_net $net metal3 [lindex $track_x($line) 0] $track($line)
}
foreach net {nunit pref ncopy} {
    name_net xdac_$net metal4 [margin $net] [lindex $margin_y($net) 0]
}

# Label the ports
proc pin {name x y} {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c metal3
    port make
}
pin vdd [param upper_mirror x] $mirror_y(upper,vdd)
pin vss [lindex $track_x(vss) 0] $track(vss)
pin inp [expr {$axis + 2}] $pair_y(upper,inp)
pin inn [expr {$axis + 4}] $pair_y(upper,inn)
pin out [lindex $track_x(out) 0] $track(out)
pin nbias [lindex $track_x(nbias_low) 0] $track(nbias_low)
foreach {net x y} $trim_pins {
    pin $net $x $y
}

select top cell
gds write $output

quit -noprompt
