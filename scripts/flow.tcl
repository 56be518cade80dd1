# Trim search through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_figures.tcl]

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "Error: FLOW_HOME does not name the OpenROAD flow"
    exit 1
}
set flow_home $env(FLOW_HOME)
set work [file join $root build flow]
set config [file join $root flow trim_search config.mk]
set variant base
set corners {slow fast}
set stages {synth floorplan place cts route finish}
set make_arguments [list -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=2]

# Start from an empty work area
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set marker [file join $work started]
close [open $marker w]
set log [file join $work flow.log]
file delete $log

# Run each stage, its output to the log
set started [clock seconds]
foreach stage $stages {
    puts "flow: $stage"
    flush stdout
    set stage_start [clock seconds]
    if {[catch {exec make {*}$make_arguments $stage >>& $log}]} {
        puts stderr [exec tail -n 20 $log]
        puts stderr "Error: stage $stage failed, see $log"
        exit 1
    }
    puts "flow: $stage took [expr {[clock seconds] - $stage_start}] s"
}
puts "flow: wall time [expr {[clock seconds] - $started}] s"

# The flow must leave its own tree alone
set written [exec find $flow_home -newer $marker -print -quit]
if {$written ne ""} {
    puts stderr "Error: the flow wrote under $flow_home: $written"
    exit 1
}

# Figures from the final reports
set reports [file join $work reports sky130hd trim_search $variant]
set logs [file join $work logs sky130hd trim_search $variant]
if {![file isfile [file join $work results sky130hd trim_search $variant 6_final.gds]]} {
    puts stderr "Error: the flow wrote no 6_final.gds"
    exit 1
}
if {[catch {flow_figures::figures $reports $logs $corners} figures]} {
    puts stderr "Error: $figures"
    exit 1
}
flow_figures::print $figures
