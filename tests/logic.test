# Hohscal logic bench script tests

package require tcltest 2.5
namespace import ::tcltest::*

# Find the project from the tests
set test_folder [file dirname [file normalize [info script]]]
set project_root [file dirname $test_folder]
set cases [file join $test_folder cases]
set logic_script [file join $project_root tb logic.tcl]
source $logic_script

# Pick a scratch root outside the project
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch_root $env(TMPDIR)
} else {
    set scratch_root /tmp
}

# Read a case file
proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Run logic.tcl from the project root with a run folder, or none
proc run_logic {benches folder} {
    global env project_root logic_script
    set saved_folder [pwd]
    set had_folder [info exists env(SIGNOFF_DIR)]
    if {$had_folder} {
        set saved_dir $env(SIGNOFF_DIR)
    }
    if {$folder eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    cd $project_root
    set code [catch {exec [info nameofexecutable] $logic_script {*}$benches 2>@1} output]
    cd $saved_folder
    if {$had_folder} {
        set env(SIGNOFF_DIR) $saved_dir
    } else {
        unset -nocomplain env(SIGNOFF_DIR)
    }
    return [list $code $output]
}

puts "logic.test: figure"

test logic-figure-1.1 {reads a clean count} -body {
    logic::figure [case_text logic_clean.txt] logic.failures
} -result 0

test logic-figure-1.2 {reads a count of failures among failure lines} -body {
    logic::figure [case_text logic_failures.txt] logic.failures
} -result 3

test logic-figure-1.3 {reads the reset count by its own name} -body {
    logic::figure [case_text logic_reset.txt] logic.reset_unknowns
} -result 1

test logic-figure-1.4 {fails for a log without the count} -body {
    logic::figure [case_text logic_missing.txt] logic.failures
} -returnCodes error -match glob -result {no logic.failures line}

test logic-figure-1.5 {fails for a count that is not a number} -body {
    logic::figure [case_text logic_garbled.txt] logic.failures
} -returnCodes error -match glob -result {garbled figure line 'logic.failures = three'}

test logic-figure-1.6 {fails for a negative count} -body {
    logic::figure [case_text logic_negative.txt] logic.failures
} -returnCodes error -match glob -result {garbled figure line*}

test logic-figure-1.7 {fails for a count printed twice} -body {
    logic::figure [case_text logic_twice.txt] logic.failures
} -returnCodes error -match glob -result {logic.failures printed 2 times}

test logic-figure-1.8 {does not take the other bench's count} -body {
    logic::figure [case_text logic_reset.txt] logic.failures
} -returnCodes error -match glob -result {no logic.failures line}

puts "logic.test: echo_log and compile"

test logic-echo-1.1 {leaves out lines that look like figures} -body {
    logic::echo_log [case_text logic_failures.txt]
} -output "bias_ctrl_tb: sequence 1, reset and power-up at 10 MHz
bias_ctrl_tb: FAIL at 452.450 us: just after rst_n or en fell: ready is 1, not 0
bias_ctrl_tb: FAIL at 453.450 us: clock stopped, en low: ready is 1, not 0
bias_ctrl_tb: FAIL at 459.675 us: ready still high just after bandgap_ok fell
bias_ctrl_tb: 101 checks, 3 failures, done at 4067.463 us
"

test logic-compile-1.1 {fails for a missing source} -body {
    set folder [file join $scratch_root hohscal_logic_test_[pid]]
    file mkdir $folder
    logic::compile reset_tb {rtl/bias_ctrl.sv tb/no_such_tb.sv} $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {compile of reset_tb failed*}

puts "logic.test: logic.tcl from the command line"

test logic-script-1.1 {runs the reset test and ends with its count} -body {
    set folder [file join $scratch_root hohscal_logic_test_[pid]]
    lassign [run_logic reset $folder] code output
    list $code [lindex [split [string trim $output] \n] end] [file isfile [file join $folder reset_tb.log]]
} -cleanup {
    file delete -force $folder
} -result {0 {reset_unknowns = 0} 1}

test logic-script-1.2 {fails without SIGNOFF_DIR} -body {
    run_logic reset ""
} -match glob -result {1 {logic.tcl: SIGNOFF_DIR is not set*}}

test logic-script-1.3 {fails for an unknown bench} -body {
    run_logic flow [file join $scratch_root hohscal_logic_test_[pid]]
} -match glob -result {1 {logic.tcl: usage: tclsh tb/logic.tcl bench|reset ...*}}

test logic-script-1.4 {fails for an unknown bench beside a known one, before running either} -body {
    run_logic {reset flow} [file join $scratch_root hohscal_logic_test_[pid]]
} -match glob -result {1 {logic.tcl: usage: tclsh tb/logic.tcl bench|reset ...*}}

cleanupTests
