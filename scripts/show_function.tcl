# Function bench summary

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Print the three output currents of one function run
proc show_function {folder} {
    set log [measure::read_log [file join $folder run.log]]
    set post [measure::read_log [file join $folder post.log]]
    set reference [measure::log_value $post reference_ua]

    puts [format "Function bench in %s" $folder]
    puts [format "C_B %.5g pF, V_BIAS %.5g V, C_B * f_CLK * V_BIAS %.5g uA" \
        [measure::log_value $post cb_pf] [measure::log_value $log vbias] $reference]
    puts [format "%-16s %12s %12s %10s" output current_uA expected_uA error_%]
    foreach {output ratio} {unit 1.0 two_thirds 0.666666666667 one_third 0.333333333333} {
        puts [format "%-16s %12.5f %12.5f %10.3f" $output \
            [expr {[measure::log_value $log $output] * 1e6}] \
            [expr {$ratio * $reference}] \
            [measure::log_value $post ${output}_error_pct]]
    }
    puts [format "worst error %.3f %%" [measure::log_value $post worst_error_pct]]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/show_function.tcl RUN_FOLDER"
    exit 2
}
if {[catch {show_function [lindex $argv 0]} message]} {
    puts stderr "show_function.tcl: $message"
    exit 1
}
