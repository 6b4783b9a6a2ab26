# Hohscal bench time tests

package require tcltest 2.5
namespace import ::tcltest::*

# Load the procedures without running the report
set test_folder [file dirname [file normalize [info script]]]
set bench_times_library 1
source [file join [file dirname $test_folder] scripts bench_times.tcl]

# Make one run folder with its first input and its log, seconds apart
proc make_run {root bench run first log seconds} {
    set folder [file join $root spec $bench $run]
    file mkdir $folder
    foreach name [list $first $log] {
        set channel [open [file join $folder $name] w]
        close $channel
    }
    file mtime [file join $folder $first] 1000000
    file mtime [file join $folder $log] [expr {1000000 + $seconds}]
}

puts "bench_times.test: deck and command runs"

test bench-times-1.1 {sums deck runs and command runs by bench} -setup {
    set root [file join [temporaryDirectory] bench_times_[pid]]
    make_run $root unit tt run.sp run.log 40
    make_run $root unit slow_cold run.sp run.log 60
    make_run $root operating tt header.spice command.log 7
} -body {
    lassign [bench_times $root] totals counts missing
    list [dict get $totals unit] [dict get $counts unit] [dict get $totals operating] $missing
} -cleanup {
    file delete -force $root
} -result {100 2 7 {}}

test bench-times-1.2 {lists a log without its first input} -setup {
    set root [file join [temporaryDirectory] bench_times_[pid]]
    make_run $root unit tt run.sp run.log 40
    file delete [file join $root spec unit tt run.sp]
} -body {
    lassign [bench_times $root] totals counts missing
    list [dict size $totals] [llength $missing]
} -cleanup {
    file delete -force $root
} -result {0 1}

test bench-times-1.3 {fails for a folder without runs} -setup {
    set root [file join [temporaryDirectory] bench_times_[pid]]
    file mkdir $root
} -body {
    bench_times $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {no run logs*}

cleanupTests
