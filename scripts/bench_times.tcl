# Bench run times

package require Tcl 8.6

# Take a run's wall time from its first input and its last log write
# ngspice prints no elapsed time when a deck ends in a .control block, so the
# time between signoff writing run.sp and ngspice last writing run.log is used.
# A command bench writes command.log, and starts from header.spice.
proc elapsed_seconds {path} {
    set start [dict get {run.log run.sp command.log header.spice} [file tail $path]]
    set first [file join [file dirname $path] $start]
    if {![file exists $first]} {
        return -code error "no $start beside $path"
    }
    return [expr {[file mtime $path] - [file mtime $first]}]
}

# Sum the runs of every bench below a signoff output folder
proc bench_times {root} {
    set logs [lsort [concat \
        [glob -nocomplain [file join $root spec * * run.log]] \
        [glob -nocomplain [file join $root spec * * command.log]]]]
    if {[llength $logs] == 0} {
        return -code error "no run logs under $root/spec"
    }
    set totals [dict create]
    set counts [dict create]
    set missing {}
    foreach path $logs {
        set bench [file tail [file dirname [file dirname $path]]]
        if {[catch {elapsed_seconds $path} seconds]} {
            lappend missing $path
            continue
        }
        dict incr totals $bench $seconds
        dict incr counts $bench
    }
    return [list $totals $counts $missing]
}

# Stop here when a test sources the procedures
if {[info exists bench_times_library]} {
    return
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/bench_times.tcl SIGNOFF_OUTPUT_FOLDER"
    exit 2
}
if {[catch {bench_times [lindex $argv 0]} result]} {
    puts stderr "bench_times.tcl: $result"
    exit 1
}
lassign $result totals counts missing

# Report each bench and the total
puts "Bench run times (wall seconds from run.sp or header.spice to the end of run.log or command.log, summed over runs)"
set sum 0
dict for {bench seconds} $totals {
    puts [format "  %-14s %4d runs %7d s" $bench [dict get $counts $bench] $seconds]
    set sum [expr {$sum + $seconds}]
}
puts [format "  %-14s %14s %7d s" total "" $sum]
foreach path $missing {
    puts "  no run time for $path"
}
