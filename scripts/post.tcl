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

    # Require two complex vectors
    set names [dict get $table names]
    if {[lindex $names 1] ne [lindex $names 2] || [lindex $names 3] ne [lindex $names 4]} {
        error "$name columns ($names) are not two complex vectors"
    }

    # Compute the loop gain at each frequency
    set t_re {}
    set t_im {}
    foreach row [dict get $table rows] {
        lassign $row frequency v_re v_im i_re i_im
        lassign [measure::loop_gain $v_re $v_im $i_re $i_im] re im
        lappend t_re $re
        lappend t_im $im
    }

    set result [measure::phase_margin [measure::column $table 0] $t_re $t_im]
    figure phase_margin_deg [dict get $result pm_deg]
    figure crossover_khz [expr {[dict get $result crossover_hz] / 1e3}]
}

# Return C_B from the simulated netlist and the kit's MIM parameters
# The schematic keeps C_B in subcircuit sc_resistor. The extracted core is
# flat, and there C_B is the units whose top plate is net xsc_top. The figure
# core_extracted tells which of the two was simulated.
proc post::switched_capacitance {log} {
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
    figure core_extracted [expr {$subckt eq "core" ? 1 : 0}]
    if {[llength $units] == 0} {
        error "no C_B found: [join $reasons {; }]"
    }
    set capacitance [measure::units_capacitance \
        [measure::log_value $log cap_ca] [measure::log_value $log cap_dw] $units]
    figure cb_pf [expr {$capacitance * 1e12}]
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
proc post::unit {bench} {
    set log [measure::read_log [run_file run.log]]
    set capacitance [switched_capacitance $log]
    set clock [measure::log_value $log clock_hz]

    set errors {}
    foreach side {below above} {
        set reference [expr {$capacitance * $clock \
            * [measure::log_value $log vbias_$side]}]
        set unit [measure::log_value $log unit_$side]
        set error [measure::relative_error_pct $unit $reference]
        figure unit_${side}_ua [expr {$unit * 1e6}]
        figure error_${side}_pct $error
        lappend errors $error
    }
    figure error_pct [measure::worst_magnitude $errors]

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

# Measure the output ratios against the unit
proc post::match {bench} {
    variable ratios
    set log [measure::read_log [run_file run.log]]
    switched_capacitance $log
    set unit [measure::log_value $log unit]
    foreach output {two_thirds one_third} {
        set expected [expr {[dict get $ratios $output] * $unit}]
        figure ${output}_error_pct [measure::relative_error_pct \
            [measure::log_value $log $output] $expected]
    }
}

# Measure supply power less the delivered outputs
proc post::power {bench} {
    set log [measure::read_log [run_file run.log]]
    switched_capacitance $log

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
}

# Measure the unit output change over the supply step
proc post::line {bench} {
    set log [measure::read_log [run_file run.log]]
    switched_capacitance $log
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
    switched_capacitance $log
    set mean [measure::log_value $log unit]
    if {$mean <= 0.0} {
        error "unit output mean $mean A is not positive"
    }
    figure ripple_pct [expr {100.0 * [measure::log_value $log unit_peak_to_peak] / $mean}]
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
