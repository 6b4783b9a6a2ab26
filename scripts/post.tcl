# Hohscal bench post-processing

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    # Map benches to their procs
    variable entries {
        startup      post::startup
        drift        post::drift
        bandgap_loop post::loop
        loop         post::ota_loop
        function     post::function
        unit         post::unit
        match        post::match
        power        post::power
        line         post::line
        ripple       post::ripple
        ready        post::ready
        recovery     post::recovery
    }

    # Output ratios against the unit
    variable ratios {unit 1.0 two_thirds 0.666666666667 one_third 0.333333333333}
}

# Print one figure
proc post::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Return a file of the run folder
proc post::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) $name]
    if {![file isfile $path]} {
        error "$name not found in $::env(SIGNOFF_DIR)"
    }
    return $path
}

# Read a table and check its columns
proc post::table {name count {scale ""}} {
    set table [measure::read_table [run_file $name]]
    set names [dict get $table names]
    if {[llength $names] != $count} {
        error "$name has [llength $names] columns ($names), $count expected"
    }
    if {$scale ne "" && [lindex $names 0] ne $scale} {
        error "$name has scale '[lindex $names 0]', '$scale' expected"
    }
    return $table
}

# Measure settling, accuracy and ready flag after power-up
proc post::startup {bench} {
    set log [measure::read_log [run_file run.log]]
    set ramp [measure::log_value $log source_ramp]
    set vdd [measure::log_value $log source_vdd]
    set table [table startup.dat 3 time]
    set times [measure::column $table 0]
    set vbias [measure::column $table 1]
    set ready [measure::column $table 2]

    # Count from the supply crossing 1.62 V
    set t0 [measure::startup_origin $ramp $vdd]
    set settle [measure::settle_time $times $vbias $t0 0.005 20e-6]
    figure settle_us [expr {$settle * 1e6}]

    # Compare the final V_BIAS with 0.5 V
    set deviation [measure::relative_error_pct [lindex $vbias end] 0.5]
    figure vbias_error_pct [expr {abs($deviation)}]

    # Judge the ready flag against 90% of the supply
    figure bandgap_ok [expr {[lindex $ready end] >= 0.9 * $vdd ? 1 : 0}]

    # Span V_BIAS over the last 20 us against its final value
    set end_time [lindex $times end]
    set span [measure::peak_to_peak $times $vbias [expr {$end_time - 20e-6}] $end_time]
    figure vbias_steady_pct [expr {100.0 * $span / abs([lindex $vbias end])}]
}

# Measure the box drift of V_BIAS over temperature
proc post::drift {bench} {
    set table [table drift.dat 2]
    figure ppm_per_c [measure::box_drift_ppm \
        [measure::column $table 0] [measure::column $table 1]]
}

# Measure the phase margin from a double-injection probe
proc post::loop {bench} {
    set name $bench.dat
    set table [table $name 5 frequency]

    # Compute the loop gain at each frequency
    lassign [measure::table_loop_gain $table $name] t_re t_im

    set result [measure::phase_margin [measure::column $table 0] $t_re $t_im]
    figure phase_margin_deg [dict get $result pm_deg]
    figure crossover_khz [expr {[dict get $result crossover_hz] / 1e3}]
}

# Return C_B from the simulated netlist and the kit's MIM parameters
# The schematic keeps C_B in subcircuit sc_resistor. The extracted core is
# flat, and there C_B is the units whose top plate is net xsc_top. The figure
# core_extracted tells which of the two was simulated.
proc post::switched_capacitance {log} {
    return [dict get [switched_parts $log] units]
}

# Return C_B's units, its top plate's wiring and whether the core was extracted
# The schematic has no wiring, so it comes back as zero there.
proc post::switched_parts {log} {
    # Take the cells that signoff supplied, else the deck's own include
    set units {}
    set reasons {}
    foreach {name subckt top_net} {
        cells.spice sc_resistor ""
        cells.spice core xsc_top
        run.sp sc_resistor ""
    } {
        set path [file join $::env(SIGNOFF_DIR) $name]
        if {![catch {measure::netlist_mim_units $path $subckt $top_net} units]} {
            break
        }
        lappend reasons $units
        set units {}
    }

    # Say whether the core was its flat extracted netlist
    set extracted [expr {$subckt eq "core" ? 1 : 0}]
    figure core_extracted $extracted
    if {[llength $units] == 0} {
        error "no C_B found: [join $reasons {; }]"
    }
    set capacitance [measure::units_capacitance \
        [measure::log_value $log cap_ca] [measure::log_value $log cap_dw] $units]
    figure cb_pf [expr {$capacitance * 1e12}]
    set wiring 0.0
    if {$extracted} {
        set wiring [measure::net_capacitance $path core $top_net]
    }
    return [dict create units $capacitance wiring $wiring extracted $extracted]
}

# Return C_B after checking the pre-charge's C_B against the netlist
# A pre-charge from another C_B starts the loop off its settled gate, so that
# the run may end unsettled. The schematic has no wiring to compare.
proc post::precharge_capacitance {log} {
    set parts [switched_parts $log]
    set capacitance [dict get $parts units]
    set deck [measure::log_value $log precharge_cb]
    set difference [measure::relative_error_pct $deck $capacitance]
    if {abs($difference) > 0.1} {
        error "the pre-charge's C_B [expr {$deck * 1e12}] pF differs from the\
            netlist's [expr {$capacitance * 1e12}] pF by $difference %; set\
            cb_units, cb_width and cb_length in benches/parameters.spice"
    }
    set deck_wiring [measure::log_value $log precharge_wiring]
    set wiring [dict get $parts wiring]
    if {[dict get $parts extracted] && abs($deck_wiring - $wiring) > 5e-15} {
        error "the pre-charge's top-plate wiring [expr {$deck_wiring * 1e15}] fF\
            differs from the extracted [expr {$wiring * 1e15}] fF by more than\
            5 fF; set top_plate_wiring in benches/parameters.spice"
    }
    figure top_plate_wiring_ff [expr {$wiring * 1e15}]
    return $capacitance
}

# Judge the three outputs of the whole circuit from power-up
proc post::function {bench} {
    variable ratios
    set log [measure::read_log [run_file run.log]]
    set capacitance [switched_capacitance $log]

    # Form C_B * f_CLK * V_BIAS with the measured V_BIAS
    set reference [expr {$capacitance * [measure::log_value $log clock_hz] \
        * [measure::log_value $log vbias]}]
    figure reference_ua [expr {$reference * 1e6}]

    # Compare each output with its ratio of the reference
    set errors {}
    dict for {output ratio} $ratios {
        set error [measure::relative_error_pct \
            [measure::log_value $log $output] [expr {$ratio * $reference}]]
        figure ${output}_error_pct $error
        lappend errors $error
    }
    figure worst_error_pct [measure::worst_magnitude $errors]

    # Compare the last window with an earlier one
    set drift [measure::relative_error_pct \
        [measure::log_value $log unit] [measure::log_value $log unit_early]]
    figure settling_pct [expr {abs($drift)}]
}

# Judge the unit output after pre-charges below and above the expected gate
# A run with one pre-charge starts from the expected gate and prints no spread.
proc post::unit {bench} {
    set log [measure::read_log [run_file run.log]]
    set capacitance [precharge_capacitance $log]
    set clock [measure::log_value $log clock_hz]

    # Take the runs that the deck made
    set precharges [measure::log_value $log precharges]
    if {$precharges == 2} {
        set sides {below above}
    } elseif {$precharges == 1} {
        set sides {expected}
    } else {
        error "the unit deck made $precharges pre-charges, not 1 or 2"
    }

    set errors {}
    foreach side $sides {
        set reference [expr {$capacitance * $clock \
            * [measure::log_value $log vbias_$side]}]
        set unit [measure::log_value $log unit_$side]
        set error [measure::relative_error_pct $unit $reference]
        figure unit_${side}_ua [expr {$unit * 1e6}]
        figure error_${side}_pct $error
        lappend errors $error
    }
    figure error_pct [measure::worst_magnitude $errors]
    if {$sides eq "expected"} {
        return
    }

    # Require both pre-charges to end at the same current
    set spread [measure::relative_error_pct \
        [measure::log_value $log unit_above] [measure::log_value $log unit_below]]
    figure precharge_spread_pct [expr {abs($spread)}]
}

# Measure the OTA loop and check the deck's C_B against the netlist
proc post::ota_loop {bench} {
    set log [measure::read_log [run_file run.log]]
    set capacitance [switched_capacitance $log]
    set deck [measure::log_value $log deck_cb]

    # Refuse an equivalent resistor made from another C_B
    set difference [measure::relative_error_pct $deck $capacitance]
    if {abs($difference) > 0.1} {
        error "deck C_B [expr {$deck * 1e12}] pF differs from the netlist's\
            [expr {$capacitance * 1e12}] pF by $difference %"
    }
    loop $bench
}

# Measure the unit against this sample's reference and the ratios against the unit
proc post::match {bench} {
    variable ratios
    set log [measure::read_log [run_file run.log]]
    set capacitance [precharge_capacitance $log]

    # Form C_B * f_CLK * V_BIAS with this sample's V_BIAS
    set vbias [measure::log_value $log vbias]
    set reference [expr {$capacitance * [measure::log_value $log clock_hz] * $vbias}]
    set unit [measure::log_value $log unit]
    figure vbias_v $vbias
    figure reference_ua [expr {$reference * 1e6}]
    figure unit_error_pct [measure::relative_error_pct $unit $reference]

    # Compare each smaller output with its ratio of the unit
    foreach output {two_thirds one_third} {
        set expected [expr {[dict get $ratios $output] * $unit}]
        figure ${output}_error_pct [measure::relative_error_pct \
            [measure::log_value $log $output] $expected]
    }
}

# Measure supply power less the delivered outputs
proc post::power {bench} {
    set log [measure::read_log [run_file run.log]]
    set capacitance [precharge_capacitance $log]

    # Refuse a run in which the controller never raised run
    set nominal [expr {$capacitance * [measure::log_value $log clock_hz] * 0.5}]
    if {[measure::log_value $log unit] < 0.5 * $nominal} {
        error "unit output [measure::log_value $log unit] A is under half of its\
            nominal $nominal A, so the outputs did not run"
    }

    # The supply meter reads negative while the circuit draws current
    set supply [expr {-[measure::log_value $log supply]}]
    if {$supply <= 0.0} {
        error "supply current $supply A does not flow into the circuit"
    }
    set delivered 0.0
    foreach output {unit two_thirds one_third} {
        set delivered [expr {$delivered + [measure::log_value $log $output]}]
    }
    set internal [expr {$supply - $delivered}]
    figure supply_ua [expr {$supply * 1e6}]
    figure internal_ua [expr {$internal * 1e6}]
    figure power_uw [expr {[measure::log_value $log supply_v] * $internal * 1e6}]

    # Supply bounce behind the bench's 10 Ohm, with the controller's flops in
    figure supply_bounce_mv [expr {[measure::log_value $log supply_peak_to_peak] * 1e3}]
}

# Measure the unit output change over the supply step
proc post::line {bench} {
    set log [measure::read_log [run_file run.log]]
    precharge_capacitance $log
    set before [measure::log_value $log supply_before]
    set after [measure::log_value $log supply_after]
    if {$after - $before < 0.3} {
        error "supply moved from $before V to $after V, not over the range"
    }
    set change [measure::relative_error_pct \
        [measure::log_value $log unit_after] [measure::log_value $log unit_before]]
    figure regulation_pct [expr {abs($change)}]
}

# Measure the unit output ripple, peak to peak against the mean
proc post::ripple {bench} {
    set log [measure::read_log [run_file run.log]]
    precharge_capacitance $log
    set mean [measure::log_value $log unit]
    if {$mean <= 0.0} {
        error "unit output mean $mean A is not positive"
    }
    figure ripple_pct [expr {100.0 * [measure::log_value $log unit_peak_to_peak] / $mean}]
}

# Return the time a window-averaged output stays within a band of its final value
# The final value is the average of the last window, and the output must hold
# the band for the last hold seconds, or the run is too short to judge.
proc post::settled_at {centres means t0 tolerance hold} {
    set times {}
    set values {}
    foreach centre $centres mean $means {
        if {$centre >= $t0} {
            lappend times $centre
            lappend values $mean
        }
    }
    if {[llength $times] < 2} {
        error "fewer than two windows after $t0 s"
    }
    return [expr {[lindex $times 0] + [measure::settle_time $times $values [lindex $times 0] $tolerance $hold]}]
}

# Check that ready rises only after every output is within 3 %
proc post::ready {bench} {
    set log [measure::read_log [run_file run.log]]
    set ramp [measure::log_value $log source_ramp]
    set table [table ready.dat 8 time]
    set times [measure::column $table 0]
    set supply [measure::column $table 1]
    set stop [lindex $times end]

    # Find the supply, bandgap_ok and ready edges
    # The supply counts as valid at 1.62 V, or at 99.9 % of its final level
    # where that is lower. A 1.62 V corner would otherwise never reach it
    # through the bench's source resistance.
    set valid_level [expr {min(1.62, 0.999 * [lindex $supply end])}]
    set valid [measure::first_rise $times $supply [lrepeat [llength $times] $valid_level] 1.0]
    set bandgap_ok [measure::first_rise $times [measure::column $table 3] $supply 0.5]
    set ready [measure::first_rise $times [measure::column $table 2] $supply 0.5]
    figure supply_valid_us [expr {$valid * 1e6}]
    figure bandgap_ok_us [expr {$bandgap_ok * 1e6}]
    figure ready_us [expr {$ready * 1e6}]

    # Settle each output on 1 us windows
    set latest 0.0
    foreach {output column} {unit 5 two_thirds 6 one_third 7} {
        lassign [measure::window_means $times [measure::column $table $column] 1e-6 0.0 $stop] \
            centres means
        set settled [settled_at $centres $means 0.0 0.03 20e-6]
        figure ${output}_settled_us [expr {$settled * 1e6}]
        set latest [expr {max($latest, $settled)}]
    }
    figure margin_us [expr {($ready - $latest) * 1e6}]
}

# Measure recovery from a clock gap and from a 2 to 20 MHz step
proc post::recovery {bench} {
    set log [measure::read_log [run_file run.log]]
    set gap_end [measure::log_value $log gap_end]
    set step [measure::log_value $log step]
    set stop [measure::log_value $log stop]
    set table [table recovery.dat 5 time]
    set times [measure::column $table 0]
    if {[lindex $times end] < $stop * 0.999} {
        error "recovery.dat ends at [lindex $times end] s, before the stop at $stop s"
    }

    # Average every output over 1 us windows, two 2 MHz periods
    foreach {output column} {unit 2 two_thirds 3 one_third 4} {
        set values [measure::column $table $column]
        foreach {name t0 t1} [list gap $gap_end $step rate $step $stop] {
            lassign [measure::window_means $times $values 1e-6 $t0 $t1] centres means
            figure ${output}_${name}_final_ua [expr {[lindex $means end] * 1e6}]
            foreach tolerance {0.03 0.01} {
                set settled [settled_at $centres $means $t0 $tolerance 10e-6]
                set label [expr {round($tolerance * 100)}]
                figure ${output}_${name}_${label}pct_us [expr {($settled - $t0) * 1e6}]
            }
        }
    }
}

# Dispatch one bench
proc post::main {arguments} {
    variable entries
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/post.tcl BENCH"
    }
    set bench [lindex $arguments 0]
    if {![dict exists $entries $bench]} {
        error "no post entry for bench '$bench' (known: [dict keys $entries])"
    }
    [dict get $entries $bench] $bench
}

# Exit non-zero on any failure
if {[catch {post::main $argv} message]} {
    puts stderr "post.tcl [lindex $argv 0]: $message"
    exit 1
}
exit 0
