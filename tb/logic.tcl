# Hohscal logic benches

package require Tcl 8.6

namespace eval logic {
    variable project_root [file dirname [file dirname [file normalize [info script]]]]

    # Benches by name: top module, sources, the count in the log and its figure
    # signoff puts the bench's name before a figure, so a [[bench]] named logic
    # turns failures into logic.failures.
    variable benches {
        bench {
            top bias_ctrl_tb
            sources {model/hohscal_model.sv rtl/bias_ctrl.sv tb/bias_ctrl_tb.sv}
            count logic.failures
            figure failures
        }
        reset {
            top reset_tb
            sources {rtl/bias_ctrl.sv tb/reset_tb.sv}
            count logic.reset_unknowns
            figure reset_unknowns
        }
    }
}

# Return the run folder that signoff gives
proc logic::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder
    return [file normalize $folder]
}

# Compile a bench into the run folder
proc logic::compile {top sources folder} {
    variable project_root
    set program [file join $folder $top.vvp]
    set paths {}
    foreach source $sources {
        lappend paths [file join $project_root $source]
    }
    if {[catch {exec iverilog -g2012 -s $top -o $program {*}$paths 2>@1} output]} {
        error "compile of $top failed: $output"
    }
    if {![file isfile $program]} {
        error "compile of $top wrote no $program"
    }
    return $program
}

# Run a compiled bench in the run folder and keep its log
proc logic::simulate {program folder} {
    set log [file join $folder [file rootname [file tail $program]].log]
    set saved_folder [pwd]
    cd $folder
    set status [catch {exec vvp -n $program 2>@1} output]
    cd $saved_folder
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        error "run of [file tail $program] failed, see $log"
    }
    return $output
}

# Read the one count that a bench prints
proc logic::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {![string match "$name*" [string trim $line]]} {
            continue
        }
        if {![regexp "^[string map {. \\.} $name] = (\\d+)\$" [string trim $line] -> value]} {
            error "garbled figure line '$line'"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no $name line"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    return [scan [lindex $values 0] %d]
}

# Echo a bench log without its figure lines
# Lines that look like figures are left out, so that only the checked count reaches signoff.
proc logic::echo_log {text} {
    foreach line [split $text \n] {
        if {$line ne "" && ![regexp {^\S+ = \S+$} [string trim $line]]} {
            puts $line
        }
    }
}

# Run one bench and print its figure
proc logic::run_bench {name folder} {
    variable benches
    set bench [dict get $benches $name]
    set top [dict get $bench top]
    puts "logic: compiling $top"
    set program [compile $top [dict get $bench sources] $folder]
    puts "logic: running $top"
    set output [simulate $program $folder]
    echo_log $output
    set value [figure $output [dict get $bench count]]
    puts "[dict get $bench figure] = $value"
}

# Run the benches named on the command line
# Every bench runs even when an earlier one fails, and any failure fails the whole.
proc logic::main {arguments} {
    variable benches
    if {[llength $arguments] == 0} {
        error "usage: tclsh tb/logic.tcl bench|reset ..."
    }
    foreach name $arguments {
        if {![dict exists $benches $name]} {
            error "usage: tclsh tb/logic.tcl bench|reset ..."
        }
    }
    set folder [run_folder]
    set errors {}
    foreach name $arguments {
        if {[catch {run_bench $name $folder} message]} {
            puts "logic: $name failed"
            lappend errors "$name: $message"
        }
    }
    if {[llength $errors] > 0} {
        error [join $errors "\n"]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
    exit 0
}
