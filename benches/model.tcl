# Model bench
# signoff runs this once for each corner. It simulates the blocks that give
# the real-number model its parameters. With the argument agreement it
# compares the model's 10 MHz unit output with the whole circuit's extracted
# core, and then their start from cold and their recovery from a clock gap
# and from a rate step.
#
# Usage: tclsh benches/model.tcl parameters|agreement

package require Tcl 8.6

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root scripts measure.tcl]
source [file join $project_root scripts model_run.tcl]

namespace eval model {
    variable clock_hz 10e6
    variable ratios {unit 1.0 two_thirds 0.666666666667 one_third 0.333333333333}
    variable parameter_names {cb_farad vbias_volt gain_unit gain_two_thirds
        gain_one_third tau_second startup_second hold_farad pass_gate_volt
        pass_current_ampere pass_slope_volt gate_stopped_volt bias_stopped_volt
        slew_up_volt_per_second slew_down_volt_per_second gate_coupling filter_second
        reference_delay_second gate_cold_volt}

    # Supply ramp from cold of the bandgap, pass and start runs
    variable ramp_second 10e-6

    # Rate of the slew run and of the gap in the start run
    variable slow_hz 2e6

    # Gate band of the slew measurement above the operating gate, in volts
    # It spans the gate's travel after a 20 us clock stop at 2 MHz.
    variable slew_band {0.05 0.30}

    # Recovery windows of 1 us, two 2 MHz periods, with a 3 % band and a 10 us hold
    variable window_second 1e-6
    variable band_fraction 0.03
    variable hold_second 10e-6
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
# Each key of names in the deck is replaced by its value, for nets whose
# name differs between the schematic and the extracted core.
proc model::simulate {name template parameters {cut ""} {names {}}} {
    global env project_root
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set deck_path [file join $folder $name.sp]
    set channel [open $deck_path w]
    puts $channel [string map $names [deck [file join $project_root benches $template] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $parameters $folder $cut]]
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

# Return the delay of the step of V_BIAS that has the same area as its start-up
# T_R is the integral of 1 - v / v_final from the origin to the last sample,
# which is v_final. An overshoot counts against the shortfall, and a start-up
# whose overshoot outweighs its shortfall gives zero.
proc model::reference_delay {times values origin} {
    lassign [measure::check_scale $times $values reference_delay] times values
    set origin [measure::to_double $origin "reference_delay origin"]
    set final [lindex $values end]
    if {$final <= 0.0} {
        error "model: the start-up ends at $final V, not above zero"
    }
    if {$origin < [lindex $times 0] || $origin >= [lindex $times end]} {
        error "model: the origin $origin s lies outside the start-up from [lindex $times 0] to [lindex $times end] s"
    }

    # Integrate by trapezoids from the origin
    set area 0.0
    set previous_time $origin
    set previous_value [measure::value_at $times $values $origin]
    foreach time $times value $values {
        if {$time <= $origin} {
            continue
        }
        set mean [expr {($previous_value + $value) / 2.0}]
        set area [expr {$area + ($time - $previous_time) * (1.0 - $mean / $final)}]
        set previous_time $time
        set previous_value $value
    }
    return [expr {max(0.0, $area)}]
}

# Take V_BIAS, its start-up delay and the start-up time from the bandgap alone
proc model::bandgap {} {
    global env
    variable ramp_second
    set log [simulate bandgap startup.sp [list ramp $ramp_second]]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) bandgap startup.dat]]
    set times [measure::column $table 0]
    set vbias [measure::column $table 1]
    set ramp [measure::log_value $log source_ramp]
    set vdd [measure::log_value $log source_vdd]

    # bandgap_ok and V_BIAS's delay count from the supply's crossing of 1.62 V
    set origin [measure::startup_origin $ramp $vdd]
    set ok [measure::first_rise $times [measure::column $table 2] \
        [lrepeat [llength $times] $vdd] 0.5]
    return [dict create vbias_volt [lindex $vbias end] startup_second [expr {max(0.0, $ok - $origin)}] \
        reference_delay_second [reference_delay $times $vbias $origin]]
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

# Return the net name of the mirror gate filter's output in the simulated netlist
# The extracted core is flat, so x1/n becomes x1_n there.
proc model::filter_node {netlist} {
    if {[catch {open $netlist r} channel]} {
        error "model: cannot read the netlist '$netlist': $channel"
    }
    set text [read $channel]
    close $channel
    if {[regexp {\mxmirror_filtered\M} $text]} {
        return xcore.xmirror_filtered
    }
    return xcore.xmirror.filtered
}

# Count C_H, the MIM units on BIAS in the core, with BIAS's wiring
# A schematic core has no wiring capacitance there.
proc model::hold_capacitance {netlist ca dw} {
    set units [measure::netlist_mim_units $netlist core bias]
    set wiring [measure::net_capacitance $netlist core bias]
    return [expr {[measure::units_capacitance $ca $dw $units] + $wiring}]
}

# Return the gate volts for each e-fold of the pass current from two operating points
proc model::pass_slope {gate_low low gate_high high} {
    set values {}
    foreach value [list $gate_low $low $gate_high $high] {
        lappend values [measure::to_double $value "pass_slope"]
    }
    lassign $values gate_low low gate_high high
    if {$low <= 0.0 || $high <= $low} {
        error "model: pass currents $low and $high A do not rise"
    }
    set slope [expr {($gate_low - $gate_high) / log($high / $low)}]
    if {$slope <= 0.0} {
        error "model: the pass gate does not fall as its current rises (slope $slope V)"
    }
    return $slope
}

# Return the time constant of a first-order low-pass from its gain curve
# The -3 dB frequency is interpolated on logarithmic scales.
proc model::filter_time_constant {frequencies gains} {
    set frequencies [measure::to_doubles $frequencies "filter frequencies"]
    set gains [measure::to_doubles $gains "filter gains"]
    set level [expr {1.0 / sqrt(2.0)}]
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $gains]} {
        error "model: filter curve has [llength $frequencies] frequencies and [llength $gains] gains"
    }
    if {[lindex $gains 0] < $level} {
        error "model: filter gain [lindex $gains 0] at [lindex $frequencies 0] Hz is already below -3 dB"
    }
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set gain [lindex $gains $index]
        if {$gain >= $level} {
            continue
        }
        set f_a [lindex $frequencies [expr {$index - 1}]]
        set f_b [lindex $frequencies $index]
        set g_a [lindex $gains [expr {$index - 1}]]
        set fraction [expr {(log($level) - log($g_a)) / (log($gain) - log($g_a))}]
        set corner [expr {exp(log($f_a) + $fraction * (log($f_b) - log($f_a)))}]
        return [expr {1.0 / (2.0 * acos(-1.0) * $corner)}]
    }
    error "model: filter gain never falls below -3 dB up to [lindex $frequencies end] Hz"
}

# Return the first time after a start at which a waveform crosses a level
proc model::crossing_time {times values level direction start} {
    set previous ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$previous ne ""} {
            set crossed [expr {$direction eq "rising" ? ($previous < $level && $value >= $level)
                : ($previous > $level && $value <= $level)}]
            if {$crossed} {
                return [expr {$previous_time + ($level - $previous) / ($value - $previous) * ($time - $previous_time)}]
            }
        }
        set previous $value
        set previous_time $time
    }
    error "model: the waveform never crosses $level ($direction) after $start s"
}

# Return the rate at which a waveform moves through a band, in volts per second
proc model::slew_rate {times values low high direction start} {
    if {$high <= $low} {
        error "model: slew band $low to $high is empty"
    }
    if {$direction eq "rising"} {
        set t_low [crossing_time $times $values $low rising $start]
        set t_high [crossing_time $times $values $high rising $t_low]
        return [expr {($high - $low) / ($t_high - $t_low)}]
    }
    set t_high [crossing_time $times $values $high falling $start]
    set t_low [crossing_time $times $values $low falling $t_high]
    return [expr {($high - $low) / ($t_low - $t_high)}]
}

# Fit a line to a waveform over a window and return its value at a time
proc model::line_at {times values t_start t_end time} {
    set count 0
    set sum_t 0.0
    set sum_v 0.0
    set sum_tt 0.0
    set sum_tv 0.0
    foreach t $times v $values {
        if {$t < $t_start || $t > $t_end} {
            continue
        }
        incr count
        set sum_t [expr {$sum_t + $t}]
        set sum_v [expr {$sum_v + $v}]
        set sum_tt [expr {$sum_tt + $t * $t}]
        set sum_tv [expr {$sum_tv + $t * $v}]
    }
    if {$count < 2} {
        error "model: fewer than two samples from $t_start to $t_end s"
    }
    set slope [expr {($count * $sum_tv - $sum_t * $sum_v) / ($count * $sum_tt - $sum_t * $sum_t)}]
    set intercept [expr {($sum_v - $slope * $sum_t) / $count}]
    return [expr {$intercept + $slope * $time}]
}

# Return the jump of a waveform across an event, from lines fitted on each side
proc model::jump_at {times values event before_start before_end after_start after_end} {
    return [expr {[line_at $times $values $after_start $after_end $event]
        - [line_at $times $values $before_start $before_end $event]}]
}

# Take the pass device's law, the stopped and cold levels and the gate filter from the core
proc model::pass {netlist} {
    global env
    variable clock_hz
    variable ramp_second
    set log [simulate pass model_pass.sp [list fclk $clock_hz ramp $ramp_second] "" \
        [list FILTER_NODE [filter_node $netlist]]]
    set result [dict create]
    dict set result pass_gate_volt [measure::log_value $log pass_gate]
    dict set result pass_current_ampere [measure::log_value $log pass_current]
    dict set result pass_slope_volt [pass_slope \
        [measure::log_value $log slow_gate] [measure::log_value $log slow_current] \
        [measure::log_value $log fast_gate] [measure::log_value $log fast_current]]
    dict set result gate_stopped_volt [measure::log_value $log stopped_gate]
    dict set result bias_stopped_volt [measure::log_value $log stopped_bias]
    dict set result pass_deck_cb [measure::log_value $log deck_cb]

    # Gate at the end of the supply ramp from cold
    set ramp [measure::log_value $log cold_ramp]
    if {abs($ramp - $ramp_second) > 1e-3 * $ramp_second} {
        error "model: the pass run ramped the supply over $ramp s, not $ramp_second s"
    }
    dict set result gate_cold_volt [measure::log_value $log cold_gate]

    # Gate filter at the nominal rate
    set table [measure::read_table [file join $env(SIGNOFF_DIR) pass model_filter.dat]]
    dict set result filter_second [filter_time_constant \
        [measure::column $table 0] [measure::column $table 1]]
    return $result
}

# Take the gate's slew rates and its coupling to BIAS from the core with its pair steered
proc model::slew {} {
    global env
    variable slow_hz
    variable slew_band
    set log [simulate slew model_slew.sp [list fclk $slow_hz]]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) slew model_slew.dat]]
    set times [measure::column $table 0]
    set gate [measure::column $table 1]
    set bias [measure::column $table 2]
    set rise_at [measure::log_value $log slew_rise]
    set bias_at [measure::log_value $log slew_bias_at]
    set fall_at [measure::log_value $log slew_fall]

    # Slew through the same band above the operating gate, up and then down
    lassign $slew_band low high
    set start_gate [lindex $gate 0]
    set low [expr {$start_gate + $low}]
    set high [expr {$start_gate + $high}]
    set result [dict create]
    dict set result slew_up_volt_per_second [slew_rate $times $gate $low $high rising $rise_at]
    dict set result slew_down_volt_per_second [slew_rate $times $gate $low $high falling $fall_at]

    # Gate jump over BIAS jump, each from lines 0.5 to 4 us before and 3 us after to the fall
    set windows [list [expr {$bias_at - 4e-6}] [expr {$bias_at - 0.5e-6}] \
        [expr {$bias_at + 3e-6}] [expr {$fall_at - 0.5e-6}]]
    set gate_jump [jump_at $times $gate $bias_at {*}$windows]
    set bias_jump [jump_at $times $bias $bias_at {*}$windows]
    if {abs($bias_jump) < 0.05} {
        error "model: BIAS moved only $bias_jump V in the slew run"
    }
    dict set result gate_coupling [expr {$gate_jump / $bias_jump}]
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

# Return the settling time into a band and the final value of a recovery
# The waveform is averaged over windows from t0 to t1, the last window gives
# the final value, and the settling time counts from t0 to the last entry of
# the window means into the band.
proc model::recovery {times values t0 t1} {
    variable window_second
    variable band_fraction
    variable hold_second
    lassign [measure::window_means $times $values $window_second $t0 $t1] centres means
    if {[llength $centres] < 2} {
        error "model: fewer than two windows from $t0 to $t1 s"
    }
    set settle [measure::settle_time $centres $means [lindex $centres 0] $band_fraction $hold_second]
    return [list [expr {[lindex $centres 0] - $t0 + $settle}] [lindex $means end]]
}

# Return the magnitude of the model's error against the core in percent
proc model::agreement_pct {model core} {
    return [expr {abs([measure::relative_error_pct $model $core])}]
}

# Simulate the blocks, write the parameter file and print the parameters
proc model::parameters {} {
    global env
    variable ratios

    # C_B from the kit's parameters and the drawn units, with its top plate's wiring
    set loop [loop]
    lassign [switched_units $env(SIGNOFF_NETLIST)] units wiring
    set capacitance [measure::units_capacitance [dict get $loop cap_ca] [dict get $loop cap_dw] $units]
    if {abs([measure::relative_error_pct [dict get $loop deck_cb] $capacitance]) > 0.1} {
        error "model: the loop deck's C_B differs from the netlist's [expr {$capacitance * 1e12}] pF"
    }

    # Pass device, stopped levels, gate filter and slew from the core
    set pass [pass $env(SIGNOFF_NETLIST)]
    if {[dict get $pass pass_deck_cb] != [dict get $loop deck_cb]} {
        error "model: the pass deck's C_B [dict get $pass pass_deck_cb] differs from the loop deck's"
    }
    set hold [hold_capacitance $env(SIGNOFF_NETLIST) [dict get $loop cap_ca] [dict get $loop cap_dw]]

    # Collect the parameters
    # The wiring on the switched top plate is charged and emptied with C_B, so
    # the model counts it in C_B.
    set parameters [dict merge [bandgap] $loop $pass [slew]]
    dict set parameters cb_farad [expr {$capacitance + $wiring}]
    dict set parameters hold_farad $hold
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
    figure hold_pf [expr {$hold * 1e12}]
    figure pass_gate_v [dict get $parameters pass_gate_volt]
    figure pass_current_ua [expr {[dict get $parameters pass_current_ampere] * 1e6}]
    figure pass_slope_mv [expr {[dict get $parameters pass_slope_volt] * 1e3}]
    figure gate_stopped_v [dict get $parameters gate_stopped_volt]
    figure bias_stopped_v [dict get $parameters bias_stopped_volt]
    figure slew_up_mv_per_us [expr {[dict get $parameters slew_up_volt_per_second] * 1e-3}]
    figure slew_down_mv_per_us [expr {[dict get $parameters slew_down_volt_per_second] * 1e-3}]
    figure gate_coupling [dict get $parameters gate_coupling]
    figure filter_us [expr {[dict get $parameters filter_second] * 1e6}]
    figure reference_delay_us [expr {[dict get $parameters reference_delay_second] * 1e6}]
    figure gate_cold_v [dict get $parameters gate_cold_volt]
    return $path
}

# Compare the model's 10 MHz unit output with the extracted core's
proc model::agreement {path} {
    global env project_root
    variable clock_hz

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

    # Run the extracted core at 10 MHz once, from the expected gate
    # The unit bench's own row holds its two pre-charges within 0.2 %.
    set log [simulate core unit.sp [list fclk $clock_hz precharges 1]]
    set core_unit [measure::log_value $log unit_expected]
    figure core_unit_ua [expr {$core_unit * 1e6}]
    figure agreement_pct [agreement_pct $model_unit $core_unit]
}

# Return the model's settling time and final value after an event, from its trace
# The trace starts half a sample after time zero, so a start from cold at
# time zero is measured from the first sample and counted from zero.
proc model::trace_recovery {trace event_time span} {
    set table [measure::read_table $trace]
    set times [measure::column $table 0]
    set start [expr {max($event_time, [lindex $times 0])}]
    lassign [recovery $times [measure::column $table 1] $start [expr {$event_time + $span}]] settle final
    return [list [expr {$settle + $start - $event_time}] $final]
}

# Compare the model's start from cold and its recovery from a clock gap and a rate step with the extracted core's
proc model::start {path} {
    global env
    variable slow_hz
    variable ramp_second

    # Run the extracted core from cold through the gap and the step
    set log [simulate start model_start.sp [list fclk $slow_hz ramp $ramp_second]]
    set origin [measure::startup_origin [measure::log_value $log ramp] [measure::log_value $log vdd]]
    set run_at [measure::log_value $log run_at]
    if {abs($run_at - $origin) > 1e-9} {
        error "model: run rises at $run_at s in the start run, not at the supply's crossing of 1.62 V at $origin s"
    }
    set gap_start [measure::log_value $log gap_start]
    set gap_end [measure::log_value $log gap_end]
    set step [measure::log_value $log step]
    set stop [measure::log_value $log stop]
    set fast_hz [measure::log_value $log fast_hz]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) start model_start.dat]]
    set times [measure::column $table 0]
    if {[lindex $times end] < $stop * 0.999} {
        error "model: model_start.dat ends at [lindex $times end] s, before the stop at $stop s"
    }
    set unit [measure::column $table 1]
    set core [dict create]
    dict set core cold [recovery $times $unit $origin $gap_start]
    dict set core gap [recovery $times $unit $gap_end $step]
    dict set core step [recovery $times $unit $step $stop]

    # Run the model through the same events, each over the core's span after it
    # The model's power turns valid at its time zero, as the supply crosses 1.62 V.
    puts stderr "model: running the real-number model"
    set folder [file join $env(SIGNOFF_DIR) runner]
    set program [model_run::compile [model_run::read_parameters $path] $folder]
    set scenarios [list cold [list steady $slow_hz] [expr {$gap_start - $origin}] \
        gap [list stop $slow_hz [expr {$gap_end - $gap_start}]] [expr {$step - $gap_end}] \
        step [list step $slow_hz $fast_hz] [expr {$stop - $step}]]
    set model [dict create]
    foreach {event words span} $scenarios {
        set trace [file join $folder trace_$event.dat]
        set figures [model_run::simulate $program $words $folder $trace]
        dict set model $event [trace_recovery $trace [expr {[dict get $figures event_us] * 1e-6}] $span]
    }

    # Print both and their agreement
    set errors {}
    foreach event {cold gap step} {
        lassign [dict get $core $event] core_settle core_final
        lassign [dict get $model $event] model_settle model_final
        figure core_${event}_final_ua [expr {$core_final * 1e6}]
        figure model_${event}_final_ua [expr {$model_final * 1e6}]
        figure core_${event}_3pct_us [expr {$core_settle * 1e6}]
        figure model_${event}_3pct_us [expr {$model_settle * 1e6}]
        set error [agreement_pct $model_settle $core_settle]
        figure ${event}_agreement_pct $error
        lappend errors $error
    }
    figure start_agreement_pct [measure::worst_magnitude $errors]
}

proc model::main {mode} {
    global env
    if {$mode ni {parameters agreement}} {
        error "usage: tclsh benches/model.tcl parameters|agreement"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "model: $name is not set, so signoff did not start this bench"
        }
    }
    set path [parameters]
    # Run the start comparison in the same bench
    # It reuses the block runs above, and signoff starts this bench long
    # before the rows of the project's own, where a bench of its own waited.
    if {$mode eq "agreement"} {
        agreement $path
        start $path
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
