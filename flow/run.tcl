# Bias controller flow

package require Tcl 8.6

# Read a report whole
proc read_report {path} {
    if {![file isfile $path]} {
        return -code error "report $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read one corner's worst setup and hold slack in ns
# flow/timing.tcl ends each corner's report with OpenSTA's two worst slack
# lines. OpenSTA prints a huge or infinite slack when no path is timed, so
# such a value fails.
proc read_corner_slack {path} {
    set text [read_report $path]
    set slacks [dict create]
    foreach {check side} {setup max hold min} {
        set matches [regexp -all -inline -line "^worst slack $side\\s+(\\S+)\\s*\$" $text]
        set found [expr {[llength $matches] / 2}]
        if {$found != 1} {
            return -code error "$path has $found 'worst slack $side' lines instead of one"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value]
                || [catch {expr {abs($value) < 1e6}} finite] || !$finite} {
            return -code error "$path gives no timed $check path (worst slack $side $value)"
        }
        dict set slacks $check [expr {double($value)}]
    }
    return $slacks
}

# Pick the worst slack over corners and checks
# corners maps each corner to {setup NS hold NS}; the result is {NS corner check}.
proc worst_slack {corners} {
    if {[dict size $corners] == 0} {
        return -code error "no corner was timed"
    }
    set worst {}
    dict for {corner slacks} $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $check]} {
                return -code error "the $corner corner has no $check slack"
            }
            set slack [dict get $slacks $check]
            if {[llength $worst] == 0 || $slack < [lindex $worst 0]} {
                set worst [list $slack $corner $check]
            }
        }
    }
    return $worst
}

# Count the violations left after detailed routing
# The router leaves its report empty when it ends clean, so an empty report
# counts only when the route step's own metric agrees.
proc read_route_violations {report_path metrics_path} {
    set report [read_report $report_path]
    set count [regexp -all -line {^\s*violation type:} $report]
    if {$count == 0 && [string trim $report] ne ""} {
        return -code error "$report_path is not empty but lists no violation"
    }
    set metrics [read_report $metrics_path]
    set matches [regexp -all -inline \
        {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $metrics]
    if {[llength $matches] != 2 || ![string is integer -strict [lindex $matches 1]]} {
        return -code error "$metrics_path has no single detailedroute__route__drc_errors count"
    }
    set metric [lindex $matches 1]
    if {$metric != $count} {
        return -code error "$report_path lists $count violations but $metrics_path counts $metric"
    }
    return $count
}

# Stop here when a test sources the procedures
if {[info exists flow_library]} {
    return
}

# Print a progress line
proc say {message} {
    puts "flow: $message"
    flush stdout
}

# Stop with a message
proc fail {message} {
    puts stderr "flow: FAILED: $message"
    exit 1
}

# Show the end of a failed step's log
proc fail_with_log {message log} {
    if {![catch {read_report $log} text]} {
        puts stderr [join [lrange [split [string trimright $text] "\n"] end-19 end] "\n"]
    }
    fail "$message, see $log"
}

set start [clock seconds]
set project [file dirname [file dirname [file normalize [info script]]]]

# Check the tools and the kit
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found on PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file isfile $makefile]} {
    fail "no OpenROAD flow Makefile at $makefile"
}

# Choose the work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $project build flow]
}
say "work folder $work"

# Copy the sources
file delete -force $work
set source [file join $work source]
file mkdir $source
foreach path {rtl/bias_ctrl.sv flow/config.mk flow/constraint.sdc flow/padding.tcl flow/timing.tcl} {
    if {![file isfile [file join $project $path]]} {
        fail "$path not found in $project"
    }
    file copy [file join $project $path] $source
}

# Give the tools a home in the work folder
# Yosys keeps a history and KLayout a settings folder under HOME, so with an
# empty HOME they would write into the root folder. The flow's report images
# go through Qt, which wants XDG_RUNTIME_DIR.
set env(HOME) [file join $work home]
set env(XDG_RUNTIME_DIR) [file join $work runtime]
file mkdir $env(HOME) $env(XDG_RUNTIME_DIR)
file attributes $env(XDG_RUNTIME_DIR) -permissions 0700

# Point the stock flow at the copies
set make_arguments [list --file=$makefile \
    DESIGN_CONFIG=[file join $source config.mk] FLOW_SOURCE=$source WORK_HOME=$work \
    NUM_CORES=2 OPENROAD_EXE=[auto_execok openroad] YOSYS_EXE=[auto_execok yosys]]
cd $work

# Run the stock flow step by step
foreach {target title} {
    synth synthesis
    floorplan floorplan
    place placement
    cts "clock tree synthesis"
    route "global and detailed routing"
    finish "finishing"
} {
    set log [file join $work make_$target.log]
    say "$title ..."
    set step_start [clock seconds]
    if {[catch {exec make {*}$make_arguments $target >& $log}]} {
        fail_with_log "$title failed" $log
    }
    say "$title done in [expr {[clock seconds] - $step_start}] s"
}

# Find the results
set results [file join $work results sky130hd bias_ctrl base]
set reports [file join $work reports sky130hd bias_ctrl base]
set logs [file join $work logs sky130hd bias_ctrl base]
foreach path [list [file join $results 6_final.odb] [file join $results 6_final.spef]] {
    if {![file isfile $path]} {
        fail "the flow left no [file tail $path]"
    }
}

# Time each corner with its own Liberty alone
set corners [dict create]
foreach corner {slow fast} {
    set variable [string toupper $corner]_LIB_FILES
    set log [file join $work make_print_$corner.log]
    if {[catch {exec make {*}$make_arguments print-$variable 2> $log} printed]
            || ![regexp -line "^$variable: (\\S+)\\s*\$" $printed -> liberty]
            || ![file isfile $liberty]} {
        fail "no single Liberty file in $variable of flow/config.mk"
    }
    set env(TIMING_LIBERTY) $liberty
    set env(TIMING_ODB) [file join $results 6_final.odb]
    set env(TIMING_SPEF) [file join $results 6_final.spef]
    set env(TIMING_SDC) [file join $source constraint.sdc]
    set report [file join $work timing_$corner.txt]
    say "timing the $corner corner with [file tail $liberty] ..."
    if {[catch {exec openroad -no_init -exit -threads 2 [file join $source timing.tcl] >& $report}]} {
        fail_with_log "timing at the $corner corner failed" $report
    }
    if {[catch {read_corner_slack $report} slacks]} {
        fail $slacks
    }
    dict set corners $corner $slacks
    say [format "%s corner: setup slack %.4f ns, hold slack %.4f ns (report %s)" \
        $corner [dict get $slacks setup] [dict get $slacks hold] $report]
}
lassign [worst_slack $corners] slack corner check
say "worst slack is the $check slack at the $corner corner"

# Read the routing violations
if {[catch {read_route_violations [file join $reports 5_route_drc.rpt] \
        [file join $logs 5_2_route.json]} violations]} {
    fail $violations
}
say "detailed routing left $violations violations"

# Print the figures
# signoff prefixes each name with the bench's, so these read as
# flow.worst_slack_ns and flow.route_violations.
say "flow finished in [expr {[clock seconds] - $start}] s"
puts [format "worst_slack_ns = %.4f" $slack]
puts "route_violations = $violations"
