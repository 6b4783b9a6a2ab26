# Hohscal test runner

package require tcltest 2.5

# Run every *.test file beside this script
set test_folder [file dirname [file normalize [info script]]]
tcltest::configure -testdir $test_folder -file *.test -verbose {pass body error}
tcltest::configure {*}$argv

# Keep the totals before cleanupTests clears them
proc keep_totals {command operation} {
    if {[lindex $command end] == 1} {
        array set ::totals [array get ::tcltest::numTests]
    }
}
trace add execution ::tcltest::cleanupTests enter keep_totals

array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
set file_error [tcltest::runAllTests]

# Count skips and broken files as failures
set passed $totals(Passed)
set failed [expr {$totals(Failed) + $totals(Skipped)}]
if {$totals(Skipped) > 0} {
    puts "$totals(Skipped) tests skipped, counted as failed"
}
if {$file_error && $failed == 0} {
    puts "a test file stopped with an error, counted as one failure"
    set failed 1
}
if {$totals(Total) == 0 && $failed == 0} {
    puts "no tests ran, counted as one failure"
    set failed 1
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
