# Hohscal sweeps outside CI

package require Tcl 8.6

set project_root [file dirname [file dirname [file normalize [info script]]]]
cd $project_root

# Take the cores for each signoff sim, 3 unless SWEEP_CORES names more
set sweep_cores 3
if {[info exists env(SWEEP_CORES)]} {
    if {![string is integer -strict $env(SWEEP_CORES)] || $env(SWEEP_CORES) < 1} {
        puts stderr "sweep: SWEEP_CORES '$env(SWEEP_CORES)' is not a whole number of at least 1"
        exit 2
    }
    set sweep_cores $env(SWEEP_CORES)
}

# Run one signoff sim and keep the lines that carry figures and rows
# A sim that prints no figure line fails the sweep, so that a broken run can
# never read as a quiet one.
proc run_sim {config bench corner at {options {}}} {
    set command [list signoff sim -j $::sweep_cores {*}$options $config $bench --corner $corner]
    if {$at ne ""} {
        lappend command --at $at
    }
    puts "sweep: $bench at $corner $at"
    set status [catch {exec -ignorestderr {*}$command << "" 2>@1} output]
    set kept {}
    foreach line [split $output "\n"] {
        if {[string match "$bench $corner*:*" $line] || [string match "row *" $line]} {
            lappend kept $line
        }
    }
    if {[llength $kept] == 0} {
        lappend kept "$bench $corner $at: no figures (signoff sim exit status $status)"
        set ::sweep_failed 1
    }
    return $kept
}

# Write the record and report it
proc write_record {name lines} {
    file mkdir build/sweeps
    set path build/sweeps/$name.txt
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    puts "sweep: wrote $path"
}

# Run each block's shortest bench at the crossed corners
# Naming benches runs only those, and writes a record of their own.
proc crossed {args} {
    set corners {slow_cold_high_supply fast_hot_low_supply fast_passives_high slow_passives_low}
    set runs {
        loop fclk=2e6 loop fclk=20e6
        operating fclk=2e6 operating fclk=10e6 operating fclk=20e6
        unit fclk=2e6 unit fclk=20e6
        startup ramp=1e-5 startup ramp=1e-3
        bandgap_loop "" clock ""
    }
    set lines {}
    foreach corner $corners {
        foreach {bench at} $runs {
            if {[llength $args] == 0 || $bench in $args} {
                lappend lines {*}[run_sim sweeps/crossed.toml $bench $corner $at]
            }
        }
    }
    write_record [join [list crossed {*}$args] _] $lines
}

# Scale both switch widths in a copy of the project and run the unit bench
# The copy lives under build/sweeps, so the sources stay as they are. It has
# no drawn core, so the sweep runs on the schematic.
proc switch_width {args} {
    global project_root
    set lines {}
    foreach scale {0.5 0.75 1.0 1.5 2.0} {
        set copy [file join $project_root build sweeps switch_width_$scale]
        file delete -force $copy
        file mkdir $copy
        foreach item {cells benches scripts signoff} {
            file copy [file join $project_root $item] $copy
        }

        # scale the charge and discharge switches
        set path [file join $copy cells sc_resistor.spice]
        set channel [open $path]
        set text [read $channel]
        close $channel
        set count 0
        foreach {device width} {xs1 5 xs2 2} {
            set scaled [expr {$width * $scale}]
            set area [format %.3f [expr {$scaled * 0.29}]]
            set perimeter [format %.3f [expr {2.0 * $scaled + 0.58}]]
            set pattern "(\n$device \[^\n\]*) w=$width l=0.15 ad=\\S+ as=\\S+ pd=\\S+ ps=\\S+"
            set replacement "\\1 w=$scaled l=0.15 ad=$area as=$area pd=$perimeter ps=$perimeter"
            incr count [regsub $pattern $text $replacement text]
        }
        if {$count != 2} {
            error "switch_width: found $count of the 2 switch widths in cells/sc_resistor.spice"
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel

        cd $copy
        foreach line [run_sim signoff/hohscal.toml unit slow_cold fclk=20e6 --schematic] {
            lappend lines "width x$scale: $line"
        }
        cd $project_root
    }
    write_record switch_width $lines
}

# Run the match bench at 2 MHz with the specification's 30 samples
proc match_2mhz {args} {
    set command [list signoff sim -j $::sweep_cores signoff/hohscal.toml match --corner tt --samples 30 --at fclk=2e6]
    puts "sweep: match at tt fclk=2e6, 30 samples"
    set status [catch {exec -ignorestderr {*}$command << "" 2>@1} output]
    set kept {}
    foreach line [split $output "\n"] {
        if {[regexp {sigma|mean|match tt} $line]} {
            lappend kept $line
        }
    }
    if {[llength $kept] == 0} {
        lappend kept "match tt fclk=2e6: no figures (signoff sim exit status $status)"
        set ::sweep_failed 1
    }
    write_record match_2mhz $kept
}

# Record the unit error over 30 samples at the extreme corners
# A copy of the match bench runs 25 us and reads 20 to 25 us, as the unit
# bench does, because its own 5 to 10 us window reads about 0.2 % above the
# settled output. Each corner, rate and duty end writes its rows into one
# record, misses too.
proc mismatch_corners {args} {
    global project_root
    set copy [project_copy mismatch_corners]
    set deck [file join $copy benches match.sp]
    edit_copy $deck {^tran 5n 10u$} {tran 5n 25u} mismatch_corners
    foreach output {vbias unit two_thirds one_third} {
        edit_copy $deck "^(meas tran $output avg \\S+) from=5u to=10u\$" {\1 from=20u to=25u} mismatch_corners
    }

    cd $copy
    set lines {}
    foreach corner {slow_cold fast_hot} {
        foreach rate {2e6 20e6} {
            foreach duty {0.45 0.55} {
                set at fclk=$rate,duty=$duty
                puts "sweep: match at $corner $at, 30 samples"
                set command [list signoff sim -j $::sweep_cores signoff/hohscal.toml match --corner $corner --samples 30 --at fclk=$rate --at duty=$duty]
                set status [catch {exec -ignorestderr {*}$command << "" 2>@1} output]
                set kept {}
                foreach line [split $output "\n"] {
                    if {[regexp {unit_error|sigma|mean} $line]} {
                        lappend kept "$corner $at: [string trim $line]"
                    }
                }
                if {[llength $kept] == 0} {
                    lappend kept "$corner $at: no figures (signoff sim exit status $status)"
                    set ::sweep_failed 1
                }
                lappend lines {*}$kept
            }
        }
    }
    cd $project_root
    write_record mismatch_corners $lines
}

# Run the unit bench at slow_cold and 20 MHz for 60 us
# The long run shows whether the two pre-charges straddle the settled gate.
# The duty rows add runs at 45 and 55 % beside the one at 50 %.
proc unit_long {args} {
    global project_root
    set copy [project_copy unit_long]
    set deck [file join $copy benches unit.sp]
    edit_copy $deck {^set settle = 25u$} {set settle = 60u} unit_long
    edit_copy $deck {^set window_start = 20u$} {set window_start = 55u} unit_long

    cd $copy
    set lines [run_sim signoff/hohscal.toml unit slow_cold fclk=20e6]
    cd $project_root
    write_record unit_long $lines
}

# Copy the project into build/sweeps for a changed run
proc project_copy {name} {
    global project_root
    set copy [file join $project_root build sweeps $name]
    file delete -force $copy
    file mkdir [file join $copy build]
    foreach item {cells benches rtl scripts signoff sweeps} {
        file copy [file join $project_root $item] $copy
    }
    file copy [file join $project_root build layout] [file join $copy build]
    return $copy
}

# Replace one pattern in a file of the copy, exactly once
proc edit_copy {path pattern replacement what} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "$what: no single match of '$pattern' in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the function bench at tt with the controller as transistors
# The copy swaps the co-simulated controller of the function bench for the
# whole circuit hohscal, whose bias_ctrl is the transistor netlist of
# cells/bias_ctrl.spice. The run takes hours of one core, so it may last
# 400 minutes, past signoff's 30.
proc function_transistors {args} {
    global project_root
    set copy [project_copy function_transistors]
    edit_copy [file join $copy benches function.sp] {^(xdut .*) hohscal_cosim$} {\1 hohscal} function_transistors
    edit_copy [file join $copy signoff hohscal.toml] {^deck = "benches/function.sp"$} "&\nminutes = 400" function_transistors

    cd $copy
    set lines [run_sim signoff/hohscal.toml function tt ""]
    cd $project_root
    write_record function_transistors $lines
}

# Run the 1 ms ramp at 20 MHz and check ready against the outputs
# Each corner named on the command line writes a record of its own.
proc ready_run {args} {
    if {[llength $args] == 0} {
        set args tt
    }
    foreach corner $args {
        write_record ready_run_$corner [run_sim sweeps/records.toml ready $corner ""]
    }
}

# Count to ready on the controller's transistor netlist alone at tt
# The run lasts 4120 cycles at 20 MHz, about 1.2 s of CPU each.
proc ready_transistors {args} {
    write_record ready_transistors [run_sim sweeps/records.toml ready_count tt ""]
}

# Run the clock gap and the 2 to 20 MHz step
proc recovery_run {args} {
    write_record recovery_run [run_sim sweeps/records.toml recovery tt ""]
}

set sweep_failed 0
set sweeps {crossed switch_width match_2mhz mismatch_corners unit_long function_transistors ready_run ready_transistors recovery_run}
if {[llength $argv] < 1 || [lindex $argv 0] ni $sweeps} {
    puts stderr "usage: tclsh sweeps/sweep.tcl [join $sweeps |] ?BENCH ...?"
    exit 2
}
[lindex $argv 0] {*}[lrange $argv 1 end]
exit $sweep_failed
