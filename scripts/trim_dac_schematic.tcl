#!/usr/bin/env tclsh
# Trim DAC schematic

proc usage {} {
    puts stderr "usage: tclsh scripts/trim_dac_schematic.tcl OUTPUT.sch"
    exit 2
}
if {[llength $argv] != 1} {
    usage
}
set output [lindex $argv 0]
if {[string match -* $output] || ![string match *.sch $output]} {
    usage
}

# Sizes
array set size {
    tail_w 20  tail_l 20  copies 4
    mirror_w 8  mirror_l 20  mirror_stack 6  mirror_in 3  mirror_out_w 7.36
    unit_w 0.5  unit_l 20  stack 10
    reference 16
    isolation_w 0.42  isolation_l 20  isolation_stack 2
    replica_w 2.5  replica_l 10
    hold_diode_w 6.7  hold_out_w 0.75  copy_hold_w 5.4  hold_l 2
    switch_w 0.42  switch_l 0.15
    logic_nw 0.42  logic_pw 0.84  logic_l 0.15
}
set units 31

set nfet {sky130_fd_pr/nfet_01v8.sym nfet_01v8}
set pfet {sky130_fd_pr/pfet_01v8.sym pfet_01v8}
set nlvt {sky130_fd_pr/nfet_01v8_lvt.sym nfet_01v8_lvt}
set plvt {sky130_fd_pr/pfet_01v8_lvt.sym pfet_01v8_lvt}
set extra "mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\
 as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\
 nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 spiceprefix=X"

set lines {
    {v {xschem version=3.4.5 file_version=1.2}}
    {G {}} {K {}} {V {}} {S {}} {E {}}
    {T {Trim DAC} -1200 -2000 0 0 0.6 0.6 {}}
    {T {Typed out by scripts/trim_dac_schematic.tcl. Change the script, not this schematic.} -1200 -1900 0 0 0.3 0.3 {}}
}
set labels 0

proc label {x y net flip} {
    global lines labels
    incr labels
    lappend lines "C {lab_pin.sym} $x $y 0 $flip {name=l$labels sig_type=std_logic lab=$net}"
}

proc note {x y text} {
    global lines
    set text [string map {\{ \\\{ \} \\\}} $text]
    lappend lines "T {$text} $x $y 0 0 0.25 0.25 {}"
}

# Place one transistor with a label on each pin
proc fet {kind name x y drain gate source body w l {remark {}}} {
    global lines extra
    lassign $kind symbol model
    lappend lines "C {$symbol} $x $y 0 0 {name=$name L=$l W=$w nf=1 model=$model $extra}"
    if {[string match pfet* $model]} {
        label [expr {$x + 20}] [expr {$y + 30}] $drain 1
        label [expr {$x + 20}] [expr {$y - 30}] $source 1
    } else {
        label [expr {$x + 20}] [expr {$y - 30}] $drain 1
        label [expr {$x + 20}] [expr {$y + 30}] $source 1
    }
    label [expr {$x - 20}] $y $gate 0
    label [expr {$x + 20}] $y $body 1
    if {$remark ne {}} {
        note [expr {$x + 120}] [expr {$y - 20}] $remark
    }
}

# Place devices in series from drain to source, named PREFIX_0 at the drain
proc series {kind prefix x y drain gate source body count w l {remark {}}} {
    set step [expr {[string match pfet* [lindex $kind 1]] ? -80 : 80}]
    for {set j 0} {$j < $count} {incr j} {
        set top [expr {$j == 0 ? $drain : "[string tolower $prefix]_$j"}]
        set bottom [expr {$j == $count - 1 ? $source : "[string tolower $prefix]_[expr {$j + 1}]"}]
        fet $kind ${prefix}_$j $x [expr {$y + $step * $j}] $top $gate $bottom $body $w $l \
            [expr {$j == 0 ? $remark : ""}]
    }
}

# Place one unit stack
proc stack {prefix x y drain gate source count {remark {}}} {
    global nfet size
    series $nfet $prefix $x $y $drain $gate $source vss $count $size(unit_w) $size(unit_l) $remark
}

# Static CMOS gates of minimum logic devices
proc inverter {name x y in out {remark {}}} {
    global nfet pfet size
    fet $pfet ${name}_p $x $y $out $in vdd vdd $size(logic_pw) $size(logic_l) $remark
    fet $nfet ${name}_n $x [expr {$y + 80}] $out $in vss vss $size(logic_nw) $size(logic_l)
}

proc nand {name x y inputs out} {
    global nfet pfet size
    set count [llength $inputs]
    set node $out
    for {set i 0} {$i < $count} {incr i} {
        set in [lindex $inputs $i]
        set px [expr {$x + 160 * $i}]
        fet $pfet ${name}_p$i $px $y $out $in vdd vdd $size(logic_pw) $size(logic_l)
        set next [expr {$i == $count - 1 ? "vss" : "[string tolower $name]_$i"}]
        fet $nfet ${name}_n$i $px [expr {$y + 80}] $node $in $next vss $size(logic_nw) $size(logic_l)
        set node $next
    }
}

proc nor {name x y inputs out} {
    global nfet pfet size
    set count [llength $inputs]
    set node vdd
    for {set i 0} {$i < $count} {incr i} {
        set in [lindex $inputs $i]
        set px [expr {$x + 160 * $i}]
        set next [expr {$i == $count - 1 ? $out : "[string tolower $name]_$i"}]
        fet $pfet ${name}_p$i $px $y $next $in $node vdd $size(logic_pw) $size(logic_l)
        fet $nfet ${name}_n$i $px [expr {$y + 80}] $out $in vss vss $size(logic_nw) $size(logic_l)
        set node $next
    }
}

# out = !((a & b) | c)
proc aoi21 {name x y a b c out {remark {}}} {
    global nfet pfet size
    set inner [string tolower $name]
    fet $pfet ${name}_pa $x $y ${inner}_p $a vdd vdd $size(logic_pw) $size(logic_l) $remark
    fet $pfet ${name}_pb [expr {$x + 160}] $y ${inner}_p $b vdd vdd $size(logic_pw) $size(logic_l)
    fet $pfet ${name}_pc [expr {$x + 320}] $y $out $c ${inner}_p vdd $size(logic_pw) $size(logic_l)
    fet $nfet ${name}_na $x [expr {$y + 80}] $out $a ${inner}_n vss $size(logic_nw) $size(logic_l)
    fet $nfet ${name}_nb [expr {$x + 160}] [expr {$y + 80}] ${inner}_n $b vss vss $size(logic_nw) $size(logic_l)
    fet $nfet ${name}_nc [expr {$x + 320}] [expr {$y + 80}] $out $c vss vss $size(logic_nw) $size(logic_l)
}

# out = !((a | b) & c)
proc oai21 {name x y a b c out} {
    global nfet pfet size
    set inner [string tolower $name]
    fet $pfet ${name}_pa $x $y ${inner}_p $a vdd vdd $size(logic_pw) $size(logic_l)
    fet $pfet ${name}_pb [expr {$x + 160}] $y $out $b ${inner}_p vdd $size(logic_pw) $size(logic_l)
    fet $pfet ${name}_pc [expr {$x + 320}] $y $out $c vdd vdd $size(logic_pw) $size(logic_l)
    fet $nfet ${name}_na $x [expr {$y + 80}] $out $a ${inner}_n vss $size(logic_nw) $size(logic_l)
    fet $nfet ${name}_nb [expr {$x + 160}] [expr {$y + 80}] $out $b ${inner}_n vss $size(logic_nw) $size(logic_l)
    fet $nfet ${name}_nc [expr {$x + 320}] [expr {$y + 80}] ${inner}_n $c vss vss $size(logic_nw) $size(logic_l)
}

# Ports in subcircuit order
set ports {{iopin vdd} {iopin vss}}
for {set bit 5} {$bit >= 0} {incr bit -1} {
    lappend ports [list ipin trim\[$bit\]]
}
lappend ports {ipin trim_mode} {iopin n1} {iopin diode} {ipin nbias}
set index 0
foreach port $ports {
    lassign $port symbol net
    incr index
    lappend lines "C {$symbol.sym} -1200 [expr {-1700 + 40 * $index}] 0 0 {name=p$index lab=$net}"
}

# Copy of the first-stage tail
series $nfet MC -1200 -1500 pref ncopy vss vss $size(copies) $size(tail_w) $size(tail_l) \
    "$size(copies) in series, each exactly the first-stage tail Mt (W=$size(tail_w) L=$size(tail_l)),\
so that the copy matches the tail under mismatch and tracks it over process.\
Their gates form ncopy, which is joined to nbias through MI."

# Hang the copy's gates on nbias through a resistance
series $nlvt MI 800 -1700 nbias vdd ncopy vss $size(isolation_stack) $size(isolation_w) $size(isolation_l) \
    "The copy's gates, about 13 pF, hang on nbias through two long low-threshold devices in series.\
At start-up they would otherwise delay the bias of every stage by about 5 us in the cold.\
No current flows through them once ncopy has settled, so ncopy equals nbias."

# Hold start high from power-up until the mirror conducts
fet $nfet MQK 800 -1400 ready pref nunit vss 0.42 2 \
    "Sets the latch while pref is above nunit, which happens only before the mirror conducts.\
At the operating point pref is at least 0.1 V under nunit at every corner, so no current flows."
fet $pfet MQM 800 -1100 ready pref vdd vdd 0.84 8 \
    "Clears the latch once the mirror conducts. Its copy of the mirror current beats MQW by about 16 times at the operating point."
fet $nfet MQW 1200 -1700 ready ncopy start_tail vss $size(unit_w) $size(unit_l)
fet $nfet MQE 1200 -1400 start_tail start vss vss 0.42 1
fet $plvt MQP 1200 -1100 start ready vdd vdd 0.42 1 \
    "Low threshold, so that ready at the level of nunit still reads as low."
fet $nfet MQN 1600 -1700 start ready start_slow vss 0.42 1
fet $nfet MQL 1600 -1400 start_slow ncopy vss vss $size(unit_w) $size(unit_l) \
    "MQL and MQC let start fall over several microseconds, so that turning off MKR and MQW puts no step on nbias."
fet $nfet MQC 1600 -1100 vss start vss vss 16 4

# Charge nunit from vdd while start is high
fet $nfet MKR 2000 -1700 hold_ref nbias hold_tail vss $size(replica_w) $size(replica_l) \
    "MKR copies nbias at the copy's current density. MKD, MKO and MKU, one device of the unit's shape,\
compare that current with nunit, and MKF charges nunit until a unit carries about 1.7 times its final current.\
The higher current forms the units' long channels sooner. The holder stops with the latch."
fet $nfet MKE 2000 -1400 hold_tail start vss vss 0.42 1
fet $pfet MKD 2000 -1100 hold_ref hold_ref vdd vdd $size(hold_diode_w) $size(hold_l)
fet $pfet MKO 2400 -1700 hold hold_ref vdd vdd $size(hold_out_w) $size(hold_l)
fet $nfet MKU 2400 -1400 hold nunit vss vss $size(unit_w) $size(unit_l)
fet $nfet MKC 2400 -1100 vss hold vss vss 2 2 \
    "MKC and MJC keep the followers' gates from being lifted through their source capacitance."
fet $nlvt MKF 2800 -1700 vdd hold nunit vss 8 1

# Charge ncopy from vdd to just under nbias while start is high
fet $pfet MJO 2800 -1400 copy_hold hold_ref vdd vdd $size(copy_hold_w) $size(hold_l) \
    "MJR against MJO sets ncopy about 20 mV under nbias, so that no current flows back into nbias."
fet $nfet MJR 2800 -1100 copy_hold ncopy vss vss $size(replica_w) $size(replica_l)
fet $nfet MJC 3200 -1700 vss copy_hold vss vss 4 4
fet $nlvt MJF 3200 -1400 vdd copy_hold ncopy vss 2 1

# Lift nunit close to its final value during the ramp
fet $plvt MAS 3600 -1700 ahead ready vdd vdd 0.42 8 \
    "While the latch is set, MAS feeds the diode MAG over MAD0 to MAD3, which are in parallel,\
and MAF follows them onto nunit. nunit then lies 10 to 140 mV under its final value at the end of the ramp,\
so that the units' channels form during the ramp. Once the latch clears, ready cuts MAS."
fet $nfet MAG 3600 -1400 ahead ahead ahead_low vss 0.42 2
for {set i 0} {$i < 4} {incr i} {
    fet $nfet MAD$i [expr {3600 + 200 * $i}] -1100 ahead_low ahead_low vss vss 1 1
}
fet $nlvt MAF 4000 -1700 vdd ahead nunit vss 2 1

# PMOS mirror into the unit reference
for {set i 0} {$i < $size(mirror_in)} {incr i} {
    series $pfet MPD$i [expr {-600 + 200 * $i}] -900 pref pref vdd vdd $size(mirror_stack) \
        $size(mirror_w) $size(mirror_l) [expr {$i == 0 ? "Mirror input, $size(mirror_in) stacks of\
$size(mirror_stack) devices W=$size(mirror_w) L=$size(mirror_l). The long stacks keep gm/Id low and the area large,\
so that each side adds little to the step's sigma." : ""}]
}
series $pfet MPO [expr {-600 + 200 * $size(mirror_in)}] -900 nunit pref vdd vdd $size(mirror_stack) \
    $size(mirror_out_w) $size(mirror_l) "Mirror output, one stack. W=$size(mirror_out_w) against\
W=$size(mirror_w) sets the step, from simulation."

# Unit reference
for {set i 0} {$i < $size(reference)} {incr i} {
    set remark [expr {$i == 0 ? "Reference, $size(reference) unit stacks, diode connected, so that each unit copies\
1/$size(reference) of the mirror output. Every stack is the unit's own shape." : ""}]
    stack MR$i [expr {-1200 + 200 * ($i % 8)}] [expr {-700 + 900 * ($i / 8)}] nunit nunit vss $size(stack) $remark
}

# Thermometer units
for {set k 0} {$k < $units} {incr k} {
    set remark [expr {$k == 0 ? "Unit k is on while the magnitude exceeds k. Ten W=$size(unit_w) L=$size(unit_l) devices in series\
(W/L 1/400, 100 um2) set the unit's sigma near 0.4%. W=0.42 fails the model check at ss." : ""}]
    stack MU$k [expr {800 + 200 * ($k % 8)}] [expr {-700 + 900 * ($k / 8)}] g$k nunit vss $size(stack) $remark
}

# Half-step cell, two unit stacks in series
stack MH0 -1200 1200 gh nunit half_mid $size(stack) \
    "Half step, two unit stacks in series. It sinks half a unit, and trim mode turns it on."
stack MH1 -1000 1200 half_mid nunit vss $size(stack)

# Unit switches
for {set k 0} {$k < $units} {incr k} {
    set x [expr {2600 + 400 * ($k % 8)}]
    set y [expr {-700 + 300 * ($k / 8)}]
    fet $nfet MS$k $x $y active on$k g$k vss $size(switch_w) $size(switch_l) \
        [expr {$k == 0 ? "Minimum switches. The unit's drain sits at a switch source, which cascodes it." : ""}]
    fet $nfet MD$k [expr {$x + 200}] $y vdd off$k g$k vss $size(switch_w) $size(switch_l) \
        [expr {$k == 0 ? "An unused unit keeps flowing into vdd." : ""}]
}

# Sign steering and the half-step cell's switches
fet $nfet MP 2600 600 n1 positive active vss $size(switch_w) $size(switch_l) \
    "Positive codes sink from n1. Minimum size keeps n1's load near 3 fF."
fet $nfet MN 2800 600 diode negative active vss $size(switch_w) $size(switch_l)
fet $nfet MHS 2600 800 half mode gh vss $size(switch_w) $size(switch_l) \
    "In trim mode the half step goes to the node opposite to the sign, also at +0."
fet $nfet MHD 2800 800 vdd mode_b gh vss $size(switch_w) $size(switch_l)
fet $nfet MHP 2600 1000 diode positive half vss $size(switch_w) $size(switch_l)
fet $nfet MHN 2800 1000 n1 negative half vss $size(switch_w) $size(switch_l)

# Input buffers, each an inverter pair
set buffers {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend buffers [list trim\[$bit\] bit${bit}_b bit$bit]
}
lappend buffers {trim[5] positive negative} {trim_mode mode_b mode}
set y -700
set index 0
foreach buffer $buffers {
    lassign $buffer in complement true
    inverter MB${index}a 6200 $y $in $complement [expr {$index == 0 ? "Input buffers, minimum inverters" : ""}]
    inverter MB${index}b 6600 $y $complement $true
    incr index
    incr y 250
}

# Row decode from trim[4:3]: above R when the row exceeds R, equal R when it is R
nor MXE0 7400 -700 {bit4 bit3} equal0
inverter MXA0 7800 -700 equal0 above0
nor MXE1 7400 -450 {bit4 bit3_b} equal1
nor MXE2 7400 -200 {bit4_b bit3} equal2
nand MXA2 7400 50 {bit4 bit3} above2_b
inverter MXA2i 7800 50 above2_b equal3
note 7400 -800 "Row decode. above1 is trim\[4\], and above2 is equal3."

# Column decode from trim[2:0]: over C when the column exceeds C
nor MXC0 8400 -700 {bit2 bit1 bit0} over0_b
inverter MXC0i 8900 -700 over0_b over0
nor MXC1 8400 -450 {bit2 bit1} over1_b
inverter MXC1i 8900 -450 over1_b over1
aoi21 MXC2 8400 -200 bit1 bit0 bit2 over2_b
inverter MXC2i 8900 -200 over2_b over2
oai21 MXC4 8400 50 bit1 bit0 bit2 over4_b
inverter MXC4i 8900 50 over4_b over4
nand MXC5 8400 300 {bit2 bit1} over5_b
inverter MXC5i 8900 300 over5_b over5
nand MXC6 8400 550 {bit2 bit1 bit0} over6_b
inverter MXC6i 8900 550 over6_b over6
note 8400 -800 "Column decode. over3 is trim\[2\], and column 7 is never over."

# One gate for each unit: on while the row is above, or equal with the column over
set above {above0 bit4 equal3 vss}
set equal {equal0 equal1 equal2 equal3}
set over {over0 over1 over2 bit2 over4 over5 over6 vss}
for {set k 0} {$k < $units} {incr k} {
    set row [expr {$k / 8}]
    set column [expr {$k % 8}]
    set x [expr {9600 + 800 * $column}]
    set y [expr {-700 + 300 * $row}]
    aoi21 MG$k $x $y [lindex $equal $row] [lindex $over $column] [lindex $above $row] off$k \
        [expr {$k == 0 ? "Unit gates, minimum AOI21 and inverter" : ""}]
    inverter MV$k [expr {$x + 500}] $y off$k on$k
}

set handle [open $output w]
puts $handle [join $lines "\n"]
close $handle
puts "wrote $output"
