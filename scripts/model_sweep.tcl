# Hohscal model sweep

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model_run.tcl]

namespace eval model_sweep {
    variable rates {2e6 3e6 5e6 7e6 10e6 13e6 17e6 20e6}
    variable changes {
        {stop 2e6 20e-6}
        {stop 10e6 20e-6}
        {stop 20e6 20e-6}
        {stop 2e6 200e-6}
        {step 2e6 20e6}
        {step 20e6 2e6}
    }
    variable columns {case before_unit_ua unit_ua two_thirds_ua one_third_ua settle_3pct_us settle_1pct_us}
}

# Take the latest settling time of the three outputs
proc model_sweep::latest {figures suffix} {
    set latest 0.0
    foreach output $model_run::outputs {
        set latest [expr {max($latest, [dict get $figures ${output}_$suffix])}]
    }
    return $latest
}

# Make one table row from a run's figures
proc model_sweep::row {words figures} {
    set before -
    if {[dict exists $figures before_unit_ua]} {
        set before [format %.4f [dict get $figures before_unit_ua]]
    }
    return [list [join $words _] $before \
        [format %.4f [dict get $figures unit_ua]] \
        [format %.4f [dict get $figures two_thirds_ua]] \
        [format %.4f [dict get $figures one_third_ua]] \
        [format %.3f [latest $figures settle_3pct_us]] \
        [format %.3f [latest $figures settle_1pct_us]]]
}

# Run every case and write the table
proc model_sweep::main {arguments} {
    variable rates
    variable changes
    variable columns
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/model_sweep.tcl PARAMETER_FILE OUTPUT_FOLDER"
    }
    lassign $arguments path folder
    set parameters [model_run::read_parameters $path]
    file mkdir $folder
    puts "model_sweep: compiling with $path"
    set program [model_run::compile $parameters $folder]

    # Steady rates, then the clock stop and the rate steps
    set cases {}
    foreach rate $rates {
        lappend cases [list steady $rate]
    }
    lappend cases {*}$changes
    set rows [list $columns]
    foreach words $cases {
        puts "model_sweep: running $words"
        set figures [model_run::simulate $program $words $folder]
        set row [row $words $figures]
        lappend rows $row
        puts "model_sweep: [join [lmap name $columns value $row {list $name $value}] {, }]"
    }

    # Write the table with aligned columns
    set table [file join $folder model_sweep.txt]
    set channel [open $table w]
    puts $channel "# Model sweep with $path"
    puts $channel "# Settling times are the latest of the three outputs, in us after the clock change."
    puts $channel "# For steady they count from power-up with run high, so they hold the start from cold."
    foreach row $rows {
        puts $channel [format "%-20s %14s %10s %14s %13s %14s %14s" {*}$row]
    }
    close $channel
    puts "model_sweep: wrote $table"
}

if {[catch {model_sweep::main $argv} message]} {
    puts stderr "model_sweep.tcl: $message"
    exit 1
}
exit 0
