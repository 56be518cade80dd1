# Run times of the benches in a sign-off run

namespace eval bench_times {}

# Seconds from the first file written in a run's folder to the last
proc bench_times::run_seconds {folder} {
    set times {}
    foreach path [glob -nocomplain -types {f l} -directory $folder *] {
        file lstat $path status
        lappend times $status(mtime)
    }
    if {[llength $times] < 2} {
        error "run folder $folder holds too few files to time"
    }
    set times [lsort -integer $times]
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

# Runs, longest run and total of every bench under a spec folder
proc bench_times::collect {spec} {
    set rows {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set runs [glob -nocomplain -types d -directory $bench *]
        if {[llength $runs] == 0} {
            continue
        }
        set seconds [lmap run $runs {bench_times::run_seconds $run}]
        set total [tcl::mathop::+ {*}$seconds]
        lappend rows [list [file tail $bench] [llength $runs] [tcl::mathfunc::max {*}$seconds] $total]
    }
    if {[llength $rows] == 0} {
        error "no bench runs under $spec"
    }
    return [lsort -integer -decreasing -index 3 $rows]
}

# Table in reStructuredText's simple form, with the sum of every run
proc bench_times::table {rows} {
    set lines [list "[string repeat = 16] ===== ============ ============" \
        [format "%-16s %5s %12s %12s" Bench Runs "Longest (s)" "Total (min)"] \
        "[string repeat = 16] ===== ============ ============"]
    set sum 0
    foreach row $rows {
        lassign $row bench runs longest total
        lappend lines [format "%-16s %5d %12d %12.1f" $bench $runs $longest [expr {$total / 60.0}]]
        incr sum $total
    }
    lappend lines [format "%-16s %5s %12s %12.1f" "all" "" "" [expr {$sum / 60.0}]]
    lappend lines [lindex $lines 0]
    return [join $lines "\n"]
}

# The same as a Markdown table, for the README
proc bench_times::markdown {rows} {
    set lines [list "| Bench | Runs | Longest run (s) | All runs (min) |" "|---|---|---|---|"]
    set sum 0
    foreach row $rows {
        lassign $row bench runs longest total
        lappend lines [format "| %s | %d | %d | %.1f |" $bench $runs $longest [expr {$total / 60.0}]]
        incr sum $total
    }
    lappend lines [format "| all | | | %.1f |" [expr {$sum / 60.0}]]
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--markdown"} {
        set format markdown
        set argv [lrange $argv 1 end]
    } elseif {[llength $argv] == 1} {
        set format table
    } else {
        puts stderr "usage: bench_times.tcl ?--markdown? SPEC_FOLDER"
        exit 2
    }
    if {[catch {puts [bench_times::$format [bench_times::collect [lindex $argv 0]]]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
