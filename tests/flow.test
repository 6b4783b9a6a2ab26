# Hohscal flow report tests

package require tcltest 2.5
namespace import ::tcltest::*

# Load the procedures without running the flow
set test_folder [file dirname [file normalize [info script]]]
set cases [file join $test_folder cases]
set flow_library 1
source [file join [file dirname $test_folder] flow run.tcl]

# Read a case's corner slacks
proc case_slack {name} {
    return [read_corner_slack [file join $::cases $name]]
}

# Count a case's routing violations
proc case_violations {report metrics} {
    return [read_route_violations [file join $::cases $report] [file join $::cases $metrics]]
}

puts "flow.test: read_corner_slack"

test read_corner_slack-1.1 {reads setup and hold of the slow corner} -body {
    set slacks [case_slack flow_timing_slow.txt]
    list [dict get $slacks setup] [dict get $slacks hold]
} -result {9.0754 0.6315}

test read_corner_slack-1.2 {reads setup and hold of the fast corner} -body {
    set slacks [case_slack flow_timing_fast.txt]
    list [dict get $slacks setup] [dict get $slacks hold]
} -result {9.6238 0.159}

test read_corner_slack-1.3 {keeps the sign of a negative slack} -body {
    dict get [case_slack flow_timing_slow_late.txt] setup
} -result -0.421

test read_corner_slack-1.4 {fails for a missing report} -body {
    case_slack flow_timing_none.txt
} -returnCodes error -match glob -result {*flow_timing_none.txt not found*}

test read_corner_slack-1.5 {fails for a report cut short} -body {
    case_slack flow_timing_garbled.txt
} -returnCodes error -match glob -result {*has 0 'worst slack max' lines instead of one*}

test read_corner_slack-1.6 {fails for a report with no timed path} -body {
    case_slack flow_timing_untimed.txt
} -returnCodes error -match glob -result {*no timed setup path (worst slack max INF)*}

test read_corner_slack-1.7 {fails for two reports in one file} -body {
    case_slack flow_timing_doubled.txt
} -returnCodes error -match glob -result {*has 2 'worst slack max' lines instead of one*}

puts "flow.test: worst_slack"

test worst_slack-1.1 {picks the fast hold slack, slow corner first} -body {
    worst_slack [dict create slow [case_slack flow_timing_slow.txt] fast [case_slack flow_timing_fast.txt]]
} -result {0.159 fast hold}

test worst_slack-1.2 {picks the fast hold slack, fast corner first} -body {
    worst_slack [dict create fast [case_slack flow_timing_fast.txt] slow [case_slack flow_timing_slow.txt]]
} -result {0.159 fast hold}

test worst_slack-1.3 {picks the slow setup slack, slow corner first} -body {
    worst_slack [dict create slow [case_slack flow_timing_slow_late.txt] fast [case_slack flow_timing_fast.txt]]
} -result {-0.421 slow setup}

test worst_slack-1.4 {picks the slow setup slack, fast corner first} -body {
    worst_slack [dict create fast [case_slack flow_timing_fast.txt] slow [case_slack flow_timing_slow_late.txt]]
} -result {-0.421 slow setup}

test worst_slack-1.5 {fails with no corner} -body {
    worst_slack [dict create]
} -returnCodes error -result {no corner was timed}

test worst_slack-1.6 {fails for a corner without its hold slack} -body {
    worst_slack [dict create slow {setup 1.0}]
} -returnCodes error -result {the slow corner has no hold slack}

puts "flow.test: read_route_violations"

test read_route_violations-1.1 {counts an empty report as clean when the metric agrees} -body {
    case_violations flow_route_drc_clean.txt flow_route_metrics_clean.txt
} -result 0

test read_route_violations-1.2 {counts three violations} -body {
    case_violations flow_route_drc_three.txt flow_route_metrics_three.txt
} -result 3

test read_route_violations-1.3 {fails when the report and the metric disagree} -body {
    case_violations flow_route_drc_clean.txt flow_route_metrics_three.txt
} -returnCodes error -match glob -result {*lists 0 violations but*counts 3}

test read_route_violations-1.4 {fails for a missing report} -body {
    case_violations flow_route_drc_none.txt flow_route_metrics_clean.txt
} -returnCodes error -match glob -result {*flow_route_drc_none.txt not found*}

test read_route_violations-1.5 {fails for a report that lists no violation} -body {
    case_violations flow_route_drc_garbled.txt flow_route_metrics_clean.txt
} -returnCodes error -match glob -result {*is not empty but lists no violation}

test read_route_violations-1.6 {fails for metrics without the final count} -body {
    case_violations flow_route_drc_clean.txt flow_route_metrics_without.txt
} -returnCodes error -match glob -result {*has no single detailedroute__route__drc_errors count}

test read_route_violations-1.7 {fails for missing metrics} -body {
    case_violations flow_route_drc_clean.txt flow_route_metrics_none.txt
} -returnCodes error -match glob -result {*flow_route_metrics_none.txt not found*}

cleanupTests
