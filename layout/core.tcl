# Amplifier core layout

# Sizes from the leaf schematics
set pair_l 2
set pair_finger 7.5
set tail_l 4
set tail_w 5
set mirror_l 20
set mirror_finger 7
set second_l 8
set second_w 7
set second_load_l 4
set second_load_w 0.42
set n2_cap_l 10
set n2_cap_w 10
set fourth_l 0.5
set fourth_finger 10
set fourth_nf 8
set fourth_tail_l 4
set fourth_tail_finger 10
set fourth_tail_nf 4
set load_l 0.5
set load_w 7
set source_l 0.5
set source_finger 7
set source_nf 25
set sink_l 0.5
set sink_finger 1
set sink_nf 25
set cc_size 24

set output build/layout/core.gds

# Drawing helpers, all coordinates in microns
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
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

# Via stacks from the layer named down to metal3 or metal4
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
    square metal4 $x $y 0.25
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

proc up4 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# Devices from the kit's generators, placed by the lower left corner of the guard ring
proc device {name type x y args} {
    global devices
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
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

proc get {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Source or drain strip k, counted from the left
proc strip {name k} {
    set pitch [expr {[get $name l] + 0.29}]
    return [expr {[get $name x] + ($k - [get $name nf] / 2.0) * $pitch}]
}

# Gate of finger k, counted from the left
proc finger {name k} {
    set pitch [expr {[get $name l] + 0.29}]
    return [expr {[get $name x] + ($k - ([get $name nf] - 1) / 2.0) * $pitch}]
}

# Gate contact row above (n) or below (s) the device
proc pad {name side} {
    set offset [expr {[get $name hh] - 0.51}]
    if {$side eq "n"} {
        return [expr {[get $name y] + $offset}]
    }
    return [expr {[get $name y] - $offset}]
}

proc left {name} {
    return [expr {[get $name x] - [get $name hw]}]
}

proc right {name} {
    return [expr {[get $name x] + [get $name hw]}]
}

proc top {name} {
    return [expr {[get $name y] + [get $name hh]}]
}

proc bottom {name} {
    return [expr {[get $name y] - [get $name hh]}]
}

# Strips joined to a metal3 line at height y
proc strips {name list y} {
    set xs {}
    foreach k $list {
        set x [strip $name $k]
        up3 $x $y
        lappend xs $x
    }
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Gates joined to a metal3 line along their contact row
proc gates {name list side} {
    set y [pad $name $side]
    set xs {}
    foreach k $list {
        set x [finger $name $k]
        up3 $x $y
        lappend xs $x
    }
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $y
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

# Guard ring tied to the metal3 line crossing it
proc tie {x y} {
    mcon $x $y
    up3 $x $y
}

# Dummy finger with gate, source and drain on the rail line at height y
proc dummy {name y} {
    set y2 [expr {[pad $name n] + 0.115}]
    rect metal1 [expr {[strip $name 0] - 0.115}] [expr {$y - 0.16}] [expr {[strip $name 1] + 0.115}] $y2
    up3 [get $name x] $y
    hwire metal3 $y [left $name] [right $name]
}

cellname rename (UNNAMED) core
load core
set devices [dict create]

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

# Heights of rows and channel tracks
set mirror_base 91.34
set channel_top 81.0
set nmos_top 73.0
set lower_channel 46.0

# Mirror, two rows ABBAABBA and BAABBAAB between dummies, A the diode side
set mirror_pitch [expr {2 * 4.33}]
foreach {row y pattern} [list upper [expr {$mirror_base + $mirror_pitch}] {diode n1} \
                             lower $mirror_base {n1 diode}] {
    set x [device ${row}_mirror_left $plvt 0 $y w $mirror_finger l $mirror_l nf 1]
    set x [device ${row}_mirror $plvt $x $y w $mirror_finger l $mirror_l nf 8]
    device ${row}_mirror_right $plvt $x $y w $mirror_finger l $mirror_l nf 1
    set cy [get ${row}_mirror y]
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

# Channel tracks between the PMOS rows and the NMOS band
foreach {net offset} {n1 0 out 1 drive 2 drive_b 3 n2 4 sink_gate 5 nbias 6} {
    set track($net) [expr {$channel_top - $offset}]
}

# Vertical metal4 link from one metal3 line to others
proc link {x args} {
    foreach y $args {
        via3 $x $y
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
}

# Link a line to a channel track, whose length is drawn at the end
proc drop {net x y} {
    global track track_x
    link $x $y $track($net)
    lappend track_x($net) $x
}

# Join the mirror rows and their diode-connected gates
foreach x [list [expr {[strip upper_mirror 2] + 6}] [expr {[strip upper_mirror 6] - 10}]] {
    link $x $mirror_y(lower,diode) $mirror_y(lower,gate) $mirror_y(upper,diode) $mirror_y(upper,gate)
    link [expr {$x + 2}] $mirror_y(lower,n1) $mirror_y(upper,n1)
    link [expr {$x + 4}] $mirror_y(lower,vdd) $mirror_y(upper,vdd)
}

# Second stage, fourth-stage loads, sink copy and third-stage source with its reference in the middle
set row_y [expr {$mirror_base - $mirror_pitch - 0.8}]
set x [device second $plvt 0 $row_y w $second_w l $second_l nf 1]
set x [device load_b $plvt $x $row_y w $load_w l $load_l nf 1]
set x [device copy $plvt $x $row_y w $load_w l $load_l nf 1]
set x [device source_left $plvt $x $row_y w $source_finger l $source_l nf [expr {$source_nf / 2}]]
set x [device load $plvt $x $row_y w $load_w l $load_l nf 1]
device source_right $plvt $x $row_y w $source_finger l $source_l nf [expr {$source_nf - $source_nf / 2}]
rect nwell [expr {[left second] - 0.265}] [top second] [expr {[right source_right] + 0.265}] $mirror_base
set cy [get second y]
set prow_vdd [expr {$cy - 0.4}]
set prow_drain [expr {$cy + 1.6}]
foreach name {second load_b copy load} {
    strips $name 0 $prow_vdd
}
strips source_left [evens [expr {$source_nf / 2 + 1}]] $prow_vdd
strips source_right [evens [expr {$source_nf - $source_nf / 2 + 1}]] $prow_vdd
hwire metal3 $prow_vdd [left second] [right source_right]
tie [left second] $prow_vdd
link 36 $prow_vdd $mirror_y(lower,vdd)

# Diode-connected loads tied gate to drain in metal1
proc diode {name} {
    set x1 [finger $name 0]
    set x2 [expr {[strip $name 1] + 0.115}]
    rect metal1 $x1 [expr {[get $name y] + [get $name w] / 2.0 - 0.5}] $x2 [expr {[pad $name n] + 0.115}]
}
diode load_b
diode load

# Second stage: n1 in, n2 out
set y [gates second 0 s]
drop n1 [finger second 0] $y
strips second 1 $prow_drain
drop n2 [strip second 1] $prow_drain

# Fourth-stage loads, copy and third-stage source
set y [gates load_b 0 n]
gates copy 0 n
hwire metal3 $y [finger load_b 0] [finger copy 0]
drop drive_b [finger load_b 0] $y
strips copy 1 $prow_drain
drop sink_gate [strip copy 1] $prow_drain
set y [gates source_left [range [expr {$source_nf / 2}]] n]
gates load 0 n
gates source_right [range [expr {$source_nf - $source_nf / 2}]] n
hwire metal3 $y [finger source_left 0] [finger source_right 0]
drop drive [finger load 0] $y
strips source_left [odds [expr {$source_nf / 2 + 1}]] $prow_drain
strips source_right [odds [expr {$source_nf - $source_nf / 2 + 1}]] $prow_drain
hwire metal3 $prow_drain [strip source_left 1] [strip source_right 1]
set out_x [expr {[strip source_right 1] + 0.8}]
drop out $out_x $prow_drain

# Lower channel tracks, under the NMOS band
set track(vss) $lower_channel
set track(nbias_low) [expr {$lower_channel - 1}]

# Height of a guarded device of finger width w
proc height {type w} {
    if {[string match *pfet* $type]} {
        return [expr {$w + 1.66}]
    }
    return [expr {$w + 1.57}]
}

# Metal2 strap from a strip at y1 to a metal3 line at y2
proc strap {x y1 y2} {
    via1 $x $y1
    vwire metal2 $x $y1 $y2 0.3
    via2 $x $y2
}

# Third-stage sink with its diode in the middle, source strips strapped down to vss
set row_y [expr {$nmos_top - [height $nfet $sink_finger]}]
set x [device sink_left $nfet 2 $row_y w $sink_finger l $sink_l nf [expr {$sink_nf / 2}]]
set x [device sink_diode $nfet $x $row_y w $sink_finger l $sink_l nf 1]
device sink_right $nfet $x $row_y w $sink_finger l $sink_l nf [expr {$sink_nf - $sink_nf / 2}]
set sink_vss [bottom sink_left]
set cy [expr {[get sink_left y] - 0.1}]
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
drop out [strip sink_left 5] $cy
set y [gates sink_left [range [expr {$sink_nf / 2}]] n]
gates sink_diode 0 n
gates sink_right [range [expr {$sink_nf - $sink_nf / 2}]] n
hwire metal3 $y [finger sink_left 0] [finger sink_right 0]
drop sink_gate [finger sink_left 0] $y

# Second-stage current source beside the sink
set x [expr {[right sink_right] + 1.5}]
device second_load $nfet $x $row_y w $second_load_w l $second_load_l nf 1
set cy [get second_load y]
up3 [strip second_load 0] $cy
drop n2 [strip second_load 0] $cy
strap [strip second_load 1] $cy $sink_vss
set y [gates second_load 0 n]
drop nbias [finger second_load 0] $y
hwire metal3 $sink_vss [left sink_left] [right second_load]
tie [left sink_left] $sink_vss
tie [expr {[left second_load] + 0.6}] $sink_vss
link [expr {[left sink_left] + 0.5}] $sink_vss $track(vss)
lappend track_x(vss) [expr {[left sink_left] + 0.5}]
set x [expr {[right second_load] + 3}]
link $x $track(nbias) $track(nbias_low)
lappend track_x(nbias) $x
lappend track_x(nbias_low) $x

# Input pair, two rows ABBAABBA and BAABBAAB between dummies, A the inp side
set axis [get upper_mirror x]
set pair_dummy_width [expr {2 * ($pair_l + 0.29) / 2.0 + 1.14}]
set pair_width [expr {8 * ($pair_l + 0.29) + 1.14 + 2 * $pair_dummy_width}]
set pair_height [height $nlvt $pair_finger]
foreach {row y} [list upper [expr {$nmos_top - $pair_height}] lower [expr {$nmos_top - 2 * $pair_height}]] {
    set x [device ${row}_pair_left $nlvt [expr {$axis - $pair_width / 2}] $y w $pair_finger l $pair_l nf 1]
    set x [device ${row}_pair $nlvt $x $y w $pair_finger l $pair_l nf 8]
    device ${row}_pair_right $nlvt $x $y w $pair_finger l $pair_l nf 1
    set cy [get ${row}_pair y]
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

# Tail below the pair
set y [expr {[bottom lower_pair] - 0.8 - [height $nfet $tail_w]}]
device tail $nfet [expr {$axis - $tail_l / 2.0 - 0.145 - 0.57}] $y w $tail_w l $tail_l nf 1
set cy [get tail y]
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

# Pair columns
link [expr {$axis - 4}] $mirror_y(lower,n1) $track(n1) $pair_y(upper,n1) $pair_y(lower,n1)
lappend track_x(n1) [expr {$axis - 4}]
link [expr {$axis - 2}] $mirror_y(lower,diode) $pair_y(upper,diode) $pair_y(lower,diode)
link $axis $pair_y(upper,tail) $pair_y(lower,tail) $tail_drain
link [expr {$axis + 2}] $pair_y(upper,inp) $pair_y(lower,inp)
link [expr {$axis + 4}] $pair_y(upper,inn) $pair_y(lower,inn)
link $vss_x $pair_y(upper,vss) $pair_y(lower,vss) $tail_vss $track(vss)
lappend track_x(vss) $vss_x

# Fourth stage, its tail and the n2 capacitor in one row
set y [expr {$nmos_top - [height $nlvt $fourth_finger]}]
set x [expr {$axis + $pair_width / 2 + 4}]
set x [device fourth_a $nlvt $x $y w $fourth_finger l $fourth_l nf $fourth_nf]
set x [device fourth_b $nlvt $x $y w $fourth_finger l $fourth_l nf $fourth_nf]
set x [device fourth_tail $nfet $x $y w $fourth_tail_finger l $fourth_tail_l nf $fourth_tail_nf]
device n2_cap $nfet $x $y w $n2_cap_w l $n2_cap_l nf 1
set cy [get fourth_a y]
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
set y [gates fourth_a [range $fourth_nf] n]
drop n1 [finger fourth_a 0] $y
drop drive_b [strip fourth_a [expr {$fourth_nf - 1}]] $fourth_drain
set y [gates fourth_b [range $fourth_nf] s]
drop n2 [finger fourth_b [expr {$fourth_nf - 1}]] $y
drop drive [strip fourth_b 1] $fourth_drain
set y [gates fourth_tail [range $fourth_tail_nf] s]
link [finger fourth_tail 0] $y $track(nbias_low)
lappend track_x(nbias_low) [finger fourth_tail 0]
link [strip fourth_tail 0] $fourth_vss $track(vss)
lappend track_x(vss) [strip fourth_tail 0]
set y [gates n2_cap 0 n]
drop n2 [finger n2_cap 0] $y

# Cc beside the stages, n1 on the top plate
set cc_x [expr {[right n2_cap] + 4}]
set cc_y [expr {$nmos_top - $cc_size - 0.4}]
box [grid $cc_x]um [grid $cc_y]um [grid $cc_x]um [grid $cc_y]um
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

# Channel tracks
foreach net [array names track_x] {
    set xs $track_x($net)
    hwire metal3 $track($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Ports on metal3
proc pin {name x y} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c metal3
    port make
}
pin vdd [get upper_mirror x] $mirror_y(upper,vdd)
pin vss [lindex $track_x(vss) 0] $track(vss)
pin inp [expr {$axis + 2}] $pair_y(upper,inp)
pin inn [expr {$axis + 4}] $pair_y(upper,inn)
pin out [lindex $track_x(out) 0] $track(out)
pin nbias [lindex $track_x(nbias_low) 0] $track(nbias_low)

select top cell
gds write $output

quit -noprompt
