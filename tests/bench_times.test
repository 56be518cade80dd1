# Tests of the bench run times

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts bench_times.tcl]

# Make a run folder whose files were written at the given times
proc make_run {folder times} {
    file mkdir $folder
    set index 0
    foreach time $times {
        set path [file join $folder file[incr index]]
        close [open $path w]
        file mtime $path $time
    }
}

set spec [file join [temporaryDirectory] bench_times_spec]
file delete -force $spec
make_run [file join $spec short tt] {1000 1030}
make_run [file join $spec long tt] {1000 1300}
make_run [file join $spec long ss] {2000 2100 2600}

test run-seconds {a run lasts from its first file to its last} -body {
    bench_times::run_seconds [file join $spec long ss]
} -result 600

test collect-order {benches come longest total first, with runs, longest run and total} -body {
    bench_times::collect $spec
} -result {{long 2 600 900} {short 1 30 30}}

test table-sum {the table sums every run in minutes} -body {
    lindex [split [bench_times::table [bench_times::collect $spec]] "\n"] end-1
} -match glob -result {all* 15.5}

test markdown-sum {the Markdown table has a row a bench and the sum of every run} -body {
    set lines [split [bench_times::markdown [bench_times::collect $spec]] "\n"]
    list [llength $lines] [lindex $lines 2] [lindex $lines end]
} -result {5 {| long | 2 | 600 | 15.0 |} {| all | | | 15.5 |}}

test run-too-few {a run folder with one file cannot be timed} -body {
    make_run [file join $spec lone tt] {1000}
    bench_times::run_seconds [file join $spec lone tt]
} -returnCodes error -match glob -result {*too few files*}

test collect-empty {a folder without runs fails} -body {
    file mkdir [file join $spec empty]
    bench_times::collect [file join $spec empty]
} -returnCodes error -match glob -result {no bench runs*}

file delete -force $spec
cleanupTests
