# Model bench
# signoff runs this once for each corner. It simulates the blocks that give
# the real-number model its parameters, runs the model at 10 MHz and, with
# the argument agreement, compares it with the whole circuit's extracted core.
#
# Usage: tclsh benches/model.tcl parameters|agreement

package require Tcl 8.6

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root scripts measure.tcl]

namespace eval model {
    variable clock_hz 10e6
    variable ratios {unit 1.0 two_thirds 0.666666666667 one_third 0.333333333333}
    variable parameter_names {cb_farad vbias_volt gain_unit gain_two_thirds
        gain_one_third tau_second startup_second}
}

# Print one figure
proc model::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Copy the top levels without their block includes
# The blocks come from the netlist that signoff supplied, so only the
# subcircuits that join them are taken from cells/hohscal.spice.
proc model::top_levels {folder path output_folder} {
    set channel [open [file join $folder $path]]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {![regexp {^\.include\s} $line]} {
            lappend lines $line
        }
    }
    close $channel
    set copy [file join $output_folder hohscal_top_levels.spice]
    set channel [open $copy w]
    puts $channel [join $lines \n]
    close $channel
    return $copy
}

# Assemble a deck from a bench template, the header and the netlist
# Cells come from the netlist that signoff supplied, other includes from the
# bench folder, and each given parameter replaces the template's own line.
proc model::deck {template header netlist parameters output_folder {cut ""}} {
    set channel [open $template]
    set lines [split [read $channel] \n]
    close $channel

    # Cut the control section from a marker line to .endc
    if {$cut ne ""} {
        set start [lsearch -exact $lines $cut]
        set end [lsearch -exact $lines .endc]
        if {$start < 0 || $end < $start} {
            error "template [file tail $template] has no line '$cut' ahead of .endc"
        }
        set lines [lreplace $lines $start [expr {$end - 1}]]
    }

    set deck [list "[lindex $lines 0], assembled by benches/model.tcl" \
        ".include $header" ".include $netlist"]
    set folder [file dirname $template]
    set replaced {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            if {$path eq "../cells/hohscal.spice"} {
                lappend deck ".include [top_levels $folder $path $output_folder]"
                continue
            }
            if {[string match ../cells/* $path]} {
                continue
            }
            set line ".include [file join $folder $path]"
        }
        if {[regexp {^\.param\s+(\w+)=} $line -> name] && [dict exists $parameters $name]} {
            lappend deck ".param $name=[dict get $parameters $name]"
            lappend replaced $name
            set rest [regsub {^\.param\s+\w+=\S+\s*} $line ""]
            if {$rest ne ""} {
                lappend deck ".param $rest"
            }
            continue
        }
        lappend deck $line
    }
    foreach name [dict keys $parameters] {
        if {$name ni $replaced} {
            error "template [file tail $template] has no .param $name line to replace"
        }
    }
    return [join $deck \n]
}

# Run one ngspice deck in the run folder and return its log
proc model::simulate {name template parameters {cut ""}} {
    global env project_root
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set deck_path [file join $folder $name.sp]
    set channel [open $deck_path w]
    puts $channel [deck [file join $project_root benches $template] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $parameters $folder $cut]
    close $channel

    puts stderr "model: running $name ($template)"
    set saved [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck_path 2>@1} output]
    cd $saved
    set log_path [file join $folder $name.log]
    set channel [open $log_path w]
    puts $channel $output
    close $channel
    if {$status != 0 || [regexp -line {^\s*Error} $output]} {
        error "model: ngspice failed on $name, see $log_path"
    }
    return [measure::read_log $log_path]
}

# Count C_B's drawn units and the wiring on its top plate in the simulated netlist
# The extracted core is flat, and its top plate is the net xsc_top. A
# schematic core has no wiring capacitance there.
proc model::switched_units {netlist} {
    set reasons {}
    foreach {subckt top_net} {sc_resistor "" core xsc_top} {
        if {![catch {measure::netlist_mim_units $netlist $subckt $top_net} units]} {
            figure core_extracted [expr {$subckt eq "core" ? 1 : 0}]
            set wiring 0.0
            if {$subckt eq "core"} {
                set wiring [measure::net_capacitance $netlist core xsc_top]
            }
            return [list $units $wiring]
        }
        lappend reasons $units
    }
    error "model: no C_B in $netlist: [join $reasons {; }]"
}

# Take V_BIAS and the start-up time from the bandgap alone
proc model::bandgap {} {
    global env
    set log [simulate bandgap startup.sp {ramp 1e-5}]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) bandgap startup.dat]]
    set times [measure::column $table 0]
    set vbias [lindex [measure::column $table 1] end]
    set ramp [measure::log_value $log source_ramp]
    set vdd [measure::log_value $log source_vdd]

    # bandgap_ok counts from the supply's crossing of 1.62 V
    set origin [measure::startup_origin $ramp $vdd]
    set ok [measure::first_rise $times [measure::column $table 2] \
        [lrepeat [llength $times] $vdd] 0.5]
    return [dict create vbias_volt $vbias startup_second [expr {max(0.0, $ok - $origin)}]]
}

# Return each output over C_B * f_CLK * V_BIAS of the loop bench's log
proc model::gains {log} {
    variable ratios
    set reference [expr {[measure::log_value $log deck_cb] \
        * [measure::log_value $log clock_hz] * [measure::log_value $log loop_vbias]}]
    if {$reference <= 0.0} {
        error "model: C_B * f_CLK * V_BIAS of the loop run is $reference, not positive"
    }
    set result [dict create]
    foreach output [dict keys $ratios] {
        dict set result gain_$output [expr {[measure::log_value $log loop_$output] / $reference}]
    }
    return $result
}

# Return the first-order time constant of a loop that crosses over at f
proc model::time_constant {crossover_hz} {
    set crossover_hz [measure::to_double $crossover_hz "time_constant crossover"]
    if {$crossover_hz <= 0.0} {
        error "model: crossover $crossover_hz Hz is not positive"
    }
    return [expr {1.0 / (2.0 * acos(-1.0) * $crossover_hz)}]
}

# Take the mirror gains and the loop time constant from the loop bench
# The operating point has C_B as its mean resistance 1/(f_CLK * C_B), so each
# gain is an output current over C_B * f_CLK * V_BIAS of that run.
proc model::loop {} {
    global env
    variable clock_hz
    variable ratios
    set log [simulate loop loop.sp [list fclk $clock_hz]]
    set capacitance [measure::log_value $log deck_cb]
    set result [gains $log]

    # Crossover of the loop gain
    set table [measure::read_table [file join $env(SIGNOFF_DIR) loop loop.dat]]
    lassign [measure::table_loop_gain $table loop.dat] t_re t_im
    set margin [measure::phase_margin [measure::column $table 0] $t_re $t_im]
    dict set result tau_second [time_constant [dict get $margin crossover_hz]]
    dict set result deck_cb $capacitance
    dict set result cap_ca [measure::log_value $log cap_ca]
    dict set result cap_dw [measure::log_value $log cap_dw]
    return $result
}

# Write the parameter file that the model runner reads
proc model::write_parameters {path parameters} {
    variable parameter_names
    set channel [open $path w]
    foreach name $parameter_names {
        puts $channel [format "%s = %.9g" $name [dict get $parameters $name]]
    }
    close $channel
}

# Read one figure from the model runner's output
proc model::runner_figure {output name} {
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
            return [measure::to_double $value "model runner $name"]
        }
    }
    error "model: the model runner printed no $name"
}

proc model::main {mode} {
    global env project_root
    variable clock_hz
    variable ratios
    if {$mode ni {parameters agreement}} {
        error "usage: tclsh benches/model.tcl parameters|agreement"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "model: $name is not set, so signoff did not start this bench"
        }
    }

    # C_B from the kit's parameters and the drawn units, with its top plate's wiring
    set loop [loop]
    lassign [switched_units $env(SIGNOFF_NETLIST)] units wiring
    set capacitance [measure::units_capacitance [dict get $loop cap_ca] [dict get $loop cap_dw] $units]
    if {abs([measure::relative_error_pct [dict get $loop deck_cb] $capacitance]) > 0.1} {
        error "model: the loop deck's C_B differs from the netlist's [expr {$capacitance * 1e12}] pF"
    }

    # Collect the parameters
    # The wiring on the switched top plate is charged and emptied with C_B, so
    # the model counts it in C_B.
    set parameters [dict merge [bandgap] $loop]
    dict set parameters cb_farad [expr {$capacitance + $wiring}]
    set path [file join $env(SIGNOFF_DIR) model_parameters.txt]
    write_parameters $path $parameters
    figure cb_pf [expr {$capacitance * 1e12}]
    figure top_plate_wiring_ff [expr {$wiring * 1e15}]
    figure vbias_v [dict get $parameters vbias_volt]
    figure vbias_error_pct [expr {abs([measure::relative_error_pct [dict get $parameters vbias_volt] 0.5])}]
    figure startup_us [expr {[dict get $parameters startup_second] * 1e6}]
    figure tau_us [expr {[dict get $parameters tau_second] * 1e6}]
    set errors {}
    dict for {output ratio} $ratios {
        set gain [dict get $parameters gain_$output]
        figure gain_$output $gain
        lappend errors [measure::relative_error_pct $gain $ratio]
    }
    figure gain_error_pct [measure::worst_magnitude $errors]
    if {$mode eq "parameters"} {
        return
    }

    # Run the model at 10 MHz
    puts stderr "model: running the real-number model"
    set runner [file join $project_root scripts model_run.tcl]
    set status [catch {exec tclsh $runner $path steady $clock_hz \
        [file join $env(SIGNOFF_DIR) runner] 2>@1} output]
    if {$status != 0} {
        error "model: the model runner failed: $output"
    }
    set model_unit [expr {[runner_figure $output model.unit_ua] * 1e-6}]
    figure unit_ua [expr {$model_unit * 1e6}]

    # Run the extracted core at 10 MHz from the pre-charge below the gate
    # The second pre-charge of the unit bench is cut, since the unit bench's
    # own row holds the two within 0.2 %.
    set log [simulate core unit.sp [list fclk $clock_hz] {* run from the gate above the expected value}]
    set core_unit [measure::log_value $log unit_below]
    figure core_unit_ua [expr {$core_unit * 1e6}]
    figure agreement_pct [expr {abs([measure::relative_error_pct $model_unit $core_unit])}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
