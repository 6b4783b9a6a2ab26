# Hohscal post script tests

package require tcltest 2.5
namespace import ::tcltest::*

# Find the project from the tests
set test_folder [file dirname [file normalize [info script]]]
set project_root [file dirname $test_folder]
set cases [file join $test_folder cases]
set post_script [file join $project_root scripts post.tcl]
set run_count 0

# Pick a scratch root outside the project
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch_root $env(TMPDIR)
} else {
    set scratch_root /tmp
}

# Run post.tcl on a run folder made from case files
proc run_post {bench files {made {}}} {
    global cases post_script project_root scratch_root run_count env

    # Copy case files under their run names
    incr run_count
    set folder [file join $scratch_root hohscal_post_test_[pid]_$run_count]
    file delete -force $folder
    file mkdir $folder
    foreach {source target} $files {
        file copy [file join $cases $source] [file join $folder $target]
    }

    # Write files made by the test itself
    foreach {target text} $made {
        set channel [open [file join $folder $target] w]
        puts -nonewline $channel $text
        close $channel
    }

    # Run from the project root as signoff does
    set saved_folder [pwd]
    set env(SIGNOFF_DIR) $folder
    cd $project_root
    set code [catch {exec [info nameofexecutable] $post_script $bench} output]
    cd $saved_folder
    unset env(SIGNOFF_DIR)
    file delete -force $folder
    return [list $code $output]
}

# Parse name = number lines of a passing run
proc figures {result} {
    lassign $result code output
    if {$code != 0} {
        return "post.tcl failed: $output"
    }
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return "unparsed line '$line'"
        }
        lappend values $name $value
    }
    return $values
}

# Compare one figure within a tolerance
proc figure_near {values name expected tolerance} {
    if {[catch {dict get $values $name} value]} {
        return "no figure $name in '$values'"
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$name $value not within $tolerance of $expected"
}

# Keep the message of a failing run
proc failure {result} {
    lassign $result code output
    if {$code == 0} {
        return "post.tcl passed: $output"
    }
    return $output
}

set startup_files {post_run.log run.log post_startup.dat startup.dat}

puts "post.test: startup"

# Expect re-entry at 30 + 10 (0.498495 - 0.49)/(0.5015 - 0.49) us, counted from 9 us
test post-startup-1.1 {prints settling, error and ready flag} -body {
    set values [figures [run_post startup $startup_files]]
    list [dict keys $values] \
        [figure_near $values settle_us 28.38696 1e-4] \
        [figure_near $values vbias_error_pct 0.2 1e-6] \
        [figure_near $values bandgap_ok 1 0]
} -result {{settle_us vbias_error_pct bandgap_ok vbias_steady_pct} ok ok ok}

# Expect 0.0005 x 20 / 60 over the last 20 us against the final 0.501 V
test post-startup-1.8 {spans V_BIAS over the last 20 us} -body {
    set values [figures [run_post startup $startup_files]]
    figure_near $values vbias_steady_pct 0.0332668 1e-6
} -result ok

# Expect 3 mV against 0.5 V from a swing that stays inside the 0.5 % band
test post-startup-1.9 {spans a swing that the settling band lets pass} -body {
    set values [figures [run_post startup {post_run.log run.log post_startup_swing.dat startup.dat}]]
    list [figure_near $values settle_us 10.945 1e-6] \
        [figure_near $values vbias_steady_pct 0.6 1e-9]
} -result {ok ok}

test post-startup-1.2 {prints a low ready flag as 0} -body {
    set values [figures [run_post startup {post_run.log run.log post_startup_not_ready.dat startup.dat}]]
    figure_near $values bandgap_ok 0 0
} -result ok

test post-startup-1.3 {fails for a V_BIAS that never settles} -body {
    failure [run_post startup {post_run.log run.log post_startup_ramp.dat startup.dat}]
} -match glob -result {*not settled*}

test post-startup-1.4 {fails for a missing startup.dat} -body {
    failure [run_post startup {post_run.log run.log}]
} -match glob -result {*startup.dat not found*}

test post-startup-1.5 {fails for a missing run.log} -body {
    failure [run_post startup {post_startup.dat startup.dat}]
} -match glob -result {*run.log not found*}

test post-startup-1.6 {fails for a log without source_ramp} -body {
    failure [run_post startup {post_run_no_ramp.log run.log post_startup.dat startup.dat}]
} -match glob -result {*source_ramp*not found*}

test post-startup-1.7 {fails for a table of the wrong columns} -body {
    failure [run_post startup {post_run.log run.log post_drift.dat startup.dat}]
} -match glob -result {*startup.dat has 2 columns*}

puts "post.test: drift"

# Expect 0.0015 / (0.5001667 x 105) x 1e6
test post-drift-1.1 {prints the box drift} -body {
    set values [figures [run_post drift {post_drift.dat drift.dat}]]
    list [dict keys $values] [figure_near $values ppm_per_c 28.5619 0.001]
} -result {ppm_per_c ok}

test post-drift-1.2 {fails for a missing drift.dat} -body {
    failure [run_post drift {post_run.log run.log}]
} -match glob -result {*drift.dat not found*}

puts "post.test: loop and bandgap_loop"

# Expect 727.71 kHz and 54.035 deg from the model in tests/cases/loop_model.sp
set loop_files {post_loop.dat loop.dat post_loop_run.log run.log post_cells.spice cells.spice}

test post-loop-1.1 {prints margin and crossover of the loop bench} -body {
    set values [figures [run_post loop $loop_files]]
    list [dict keys $values] \
        [figure_near $values cb_pf 1.9998784 1e-5] \
        [figure_near $values phase_margin_deg 54.035 0.1] \
        [figure_near $values crossover_khz 727.71 1.5]
} -result {{core_extracted cb_pf phase_margin_deg crossover_khz} ok ok ok}

test post-loop-1.2 {prints margin and crossover of the bandgap loop bench} -body {
    set values [figures [run_post bandgap_loop {post_loop.dat bandgap_loop.dat}]]
    list [dict keys $values] \
        [figure_near $values phase_margin_deg 54.035 0.1] \
        [figure_near $values crossover_khz 727.71 1.5]
} -result {{phase_margin_deg crossover_khz} ok ok}

test post-loop-1.3 {reads the file named after its own bench} -body {
    failure [run_post bandgap_loop {post_loop.dat loop.dat}]
} -match glob -result {*bandgap_loop.dat not found*}

test post-loop-1.4 {fails for columns that are not complex pairs} -body {
    failure [run_post bandgap_loop {post_loop_real.dat bandgap_loop.dat}]
} -match glob -result {*not a frequency and two complex vectors*}

test post-loop-1.5 {fails for a deck C_B unlike the netlist's} -body {
    failure [run_post loop {post_loop.dat loop.dat post_loop_run_other_cb.log run.log post_cells.spice cells.spice}]
} -match glob -result {*deck C_B 2.5 pF differs*}

test post-loop-1.6 {fails without the simulated netlist} -body {
    failure [run_post loop {post_loop.dat loop.dat post_loop_run.log run.log}]
} -match glob -result {*no C_B found*cells.spice*not found*}

test post-loop-1.7 {reads C_B from the deck when signoff supplied no core} -body {
    set values [figures [run_post loop {post_loop.dat loop.dat post_loop_run.log run.log post_cells.spice run.sp}]]
    figure_near $values cb_pf 1.9998784 1e-5
} -result ok

puts "post.test: function"

# Expect C_B 1.9998784 pF and a reference of 9.999392 uA at 10 MHz and 0.5 V
test post-function-1.1 {prints each output error and the worst} -body {
    set values [figures [run_post function {post_function.log run.log post_cells.spice cells.spice}]]
    list [figure_near $values cb_pf 1.9998784 1e-5] \
        [figure_near $values reference_ua 9.999392 1e-5] \
        [figure_near $values unit_error_pct 1.00614 1e-4] \
        [figure_near $values two_thirds_error_pct -2.49409 1e-4] \
        [figure_near $values one_third_error_pct 2.00618 1e-4] \
        [figure_near $values worst_error_pct 2.49409 1e-4] \
        [figure_near $values settling_pct 1.0 1e-6]
} -result {ok ok ok ok ok ok ok}

test post-function-1.2 {picks the worst output when it comes first} -body {
    set values [figures [run_post function {post_function_unit_worst.log run.log post_cells.spice cells.spice}]]
    list [figure_near $values unit_error_pct -2.99411 1e-4] \
        [figure_near $values two_thirds_error_pct 0.50612 1e-4] \
        [figure_near $values one_third_error_pct -0.99398 1e-4] \
        [figure_near $values worst_error_pct 2.99411 1e-4]
} -result {ok ok ok ok}

test post-function-1.3 {fails without the simulated netlist} -body {
    failure [run_post function {post_function.log run.log}]
} -match glob -result {*no C_B found*}

test post-function-1.4 {fails for a log without the outputs} -body {
    failure [run_post function {post_loop_run.log run.log post_cells.spice cells.spice}]
} -match glob -result {*vbias*}

puts "post.test: unit"

# Expect a reference of 1.9998784 uA at 2 MHz and 0.5 V
test post-unit-1.1 {prints both pre-charges and the worst, below worse} -body {
    set values [figures [run_post unit {post_unit.log run.log post_cells.spice cells.spice}]]
    list [figure_near $values error_below_pct 1.00614 1e-4] \
        [figure_near $values error_above_pct 0.50611 1e-4] \
        [figure_near $values error_pct 1.00614 1e-4] \
        [figure_near $values precharge_spread_pct 0.49505 1e-4]
} -result {ok ok ok ok}

# Expect four units of 11.03 um from the flat netlist, half the reference
test post-unit-1.4 {finds C_B in the flat netlist of the extracted core} -body {
    set values [figures [run_post unit {post_unit_flat.log run.log netlist_mim_flat.spice cells.spice}]]
    list [figure_near $values cb_pf 0.9999392 1e-4] \
        [figure_near $values error_below_pct 102.012 1e-3] \
        [figure_near $values core_extracted 1 0] \
        [figure_near $values top_plate_wiring_ff 41.0 1e-6]
} -result {ok ok ok ok}

test post-unit-1.5 {says that a schematic core was not extracted} -body {
    set values [figures [run_post unit {post_unit.log run.log post_cells.spice cells.spice}]]
    figure_near $values core_extracted 0 0
} -result ok

test post-unit-1.2 {picks the worst when the run from above is worse} -body {
    set values [figures [run_post unit {post_unit_above_worst.log run.log post_cells.spice cells.spice}]]
    list [figure_near $values error_above_pct 1.00614 1e-4] \
        [figure_near $values error_pct 1.00614 1e-4] \
        [figure_near $values precharge_spread_pct 0.49751 1e-4]
} -result {ok ok ok}

test post-unit-1.3 {fails for a log without the run from above} -body {
    failure [run_post unit {post_unit_no_above.log run.log post_cells.spice cells.spice}]
} -match glob -result {*vbias_above*}

# Expect 1.98 uA against the reference of 1.9998784 uA, about 1 % low
test post-unit-1.6 {takes one run from the expected gate, with no spread} -body {
    set values [figures [run_post unit {post_unit_expected.log run.log post_cells.spice cells.spice}]]
    list [figure_near $values error_expected_pct -0.99398 1e-4] \
        [figure_near $values error_pct 0.99398 1e-4] \
        [dict exists $values precharge_spread_pct]
} -result {ok ok 0}

test post-unit-1.7 {fails for one pre-charge without its run} -body {
    failure [run_post unit {post_unit_expected_missing.log run.log post_cells.spice cells.spice}]
} -match glob -result {*vbias_expected*}

test post-unit-1.8 {fails for a log that does not give the pre-charges} -body {
    failure [run_post unit {post_unit_no_precharges.log run.log post_cells.spice cells.spice}]
} -match glob -result {*precharges*}

test post-unit-1.9 {fails for three pre-charges} -body {
    failure [run_post unit {post_unit_precharges_three.log run.log post_cells.spice cells.spice}]
} -match glob -result {*not 1 or 2*}

puts "post.test: pre-charge"

# Expect the schematic's wiring as zero, whatever the deck declares
test post-precharge-1.1 {takes a schematic core without comparing its wiring} -body {
    set values [figures [run_post unit {post_unit.log run.log post_cells.spice cells.spice}]]
    figure_near $values top_plate_wiring_ff 0.0 0
} -result ok

test post-precharge-1.2 {fails for a pre-charge C_B unlike the netlist's} -body {
    failure [run_post unit {post_unit_other_cb.log run.log post_cells.spice cells.spice}]
} -match glob -result {*pre-charge's C_B 2.5 pF differs from the netlist's 1.9998784 pF*}

# Declare 31.8 fF against the flat netlist's 41 fF
test post-precharge-1.3 {fails for a wiring unlike the extracted core's} -body {
    failure [run_post unit {post_unit_flat_other_wiring.log run.log netlist_mim_flat.spice cells.spice}]
} -match glob -result {*top-plate wiring 31.8 fF differs from the extracted 41.0 fF*}

test post-precharge-1.4 {fails for a log without the pre-charge C_B} -body {
    failure [run_post unit {post_unit_no_precharge.log run.log post_cells.spice cells.spice}]
} -match glob -result {*precharge_cb*}

test post-precharge-1.6 {fails for a garbled wiring figure} -body {
    failure [run_post unit {post_unit_garbled_wiring.log run.log post_cells.spice cells.spice}]
} -match glob -result {*precharge_wiring*}

test post-precharge-1.5 {checks the pre-charge of the match bench too} -body {
    failure [run_post match {post_unit_other_cb.log run.log post_cells.spice cells.spice}]
} -match glob -result {*pre-charge's C_B 2.5 pF differs*}

puts "post.test: match, power, line and ripple"

# Expect a reference of 1.9998784 pF * 10 MHz * 0.49 V = 9.799404 uA
test post-match-1.1 {prints the unit against its sample's V_BIAS and the ratio errors} -body {
    set values [figures [run_post match {post_match.log run.log post_cells.spice cells.spice}]]
    list [figure_near $values two_thirds_error_pct 0.5 1e-6] \
        [figure_near $values one_third_error_pct -1.0 1e-6] \
        [figure_near $values vbias_v 0.49 1e-9] \
        [figure_near $values reference_ua 9.799404 1e-5] \
        [figure_near $values unit_error_pct 2.04701 1e-4]
} -result {ok ok ok ok ok}

test post-match-1.3 {fails for a log without V_BIAS} -body {
    failure [run_post match {post_match_no_vbias.log run.log post_cells.spice cells.spice}]
} -match glob -result {*vbias*}

test post-match-1.2 {fails for a missing log} -body {
    failure [run_post match {}]
} -match glob -result {*run.log not found*}

test post-power-1.1 {prints power less the delivered outputs} -body {
    set values [figures [run_post power {post_power.log run.log post_cells.spice cells.spice}]]
    list [figure_near $values supply_ua 60.0 1e-6] \
        [figure_near $values internal_ua 40.0 1e-6] \
        [figure_near $values power_uw 72.0 1e-6] \
        [figure_near $values supply_bounce_mv 0.2 1e-9]
} -result {ok ok ok ok}

test post-power-1.3 {fails when the outputs never ran} -body {
    failure [run_post power {post_power_dead.log run.log post_cells.spice cells.spice}]
} -match glob -result {*did not run*}

test post-power-1.2 {fails for a reversed supply meter} -body {
    failure [run_post power {post_power_reversed.log run.log post_cells.spice cells.spice}]
} -match glob -result {*does not flow into the circuit*}

test post-line-1.1 {prints the change for a rising output} -body {
    figure_near [figures [run_post line {post_line.log run.log post_cells.spice cells.spice}]] regulation_pct 0.5 1e-6
} -result ok

test post-line-1.2 {prints the change for a falling output} -body {
    figure_near [figures [run_post line {post_line_falling.log run.log post_cells.spice cells.spice}]] regulation_pct 0.497512 1e-5
} -result ok

test post-line-1.3 {fails when the supply did not step over the range} -body {
    failure [run_post line {post_line_no_step.log run.log post_cells.spice cells.spice}]
} -match glob -result {*not over the range*}

test post-ripple-1.1 {prints ripple against the mean} -body {
    figure_near [figures [run_post ripple {post_ripple.log run.log post_cells.spice cells.spice}]] ripple_pct 1.0 1e-6
} -result ok

test post-ripple-1.2 {fails for an output with no current} -body {
    failure [run_post ripple {post_ripple_dead.log run.log post_cells.spice cells.spice}]
} -match glob -result {*not positive*}

puts "post.test: ready"

# Write a ready.dat with first-order outputs from run_at
# The unit, two-thirds and one-third outputs settle with the time constants
# given, and ready and bandgap_ok step to the supply at their times (us).
proc ready_table {ready_at bandgap_at run_at taus {final_supply 1.8}} {
    set text "time v(vdd) v(ready) v(xdut.bandgap_ok) v(xdut.run) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third)\n"
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {$step * 0.05}]
        set supply [expr {min($final_supply, $final_supply * $time / 200.0)}]
        set ready [expr {$time >= $ready_at ? $supply : 0.0}]
        set bandgap [expr {$time >= $bandgap_at ? $supply : 0.0}]
        set run [expr {$time >= $run_at ? $supply : 0.0}]
        set outputs {}
        foreach tau $taus full {10e-6 6.666667e-6 3.333333e-6} {
            set current [expr {$time <= $run_at ? 0.0 : $full * (1.0 - exp(-($time - $run_at) / $tau))}]
            lappend outputs $current
        }
        append text [format "%.6e %g %g %g %g %.6e %.6e %.6e\n" [expr {$time * 1e-6}] \
            $supply $ready $bandgap $run {*}$outputs]
    }
    return $text
}

set ready_log "source_ramp = 0.0002\nclock_hz = 2e+07\n"

# Expect the two-thirds output last, 20 ln(1/0.03) = 70.13 us after run at 160 us
test post-ready-1.1 {prints the margin of ready over the slowest output} -body {
    set values [figures [run_post ready {} [list run.log $ready_log \
        ready.dat [ready_table 250 150 160 {10 20 5}]]]]
    list [figure_near $values supply_valid_us 180 0.06] \
        [figure_near $values bandgap_ok_us 150 0.06] \
        [figure_near $values ready_us 250 0.06] \
        [figure_near $values unit_settled_us 195.07 1.0] \
        [figure_near $values two_thirds_settled_us 230.13 1.0] \
        [figure_near $values margin_us 19.87 1.0]
} -result {ok ok ok ok ok ok}

test post-ready-1.2 {finds the slowest output when it is the unit} -body {
    set values [figures [run_post ready {} [list run.log $ready_log \
        ready.dat [ready_table 250 150 160 {20 10 5}]]]]
    figure_near $values margin_us 19.87 1.0
} -result ok

test post-ready-1.3 {prints a negative margin for an early ready} -body {
    set values [figures [run_post ready {} [list run.log $ready_log \
        ready.dat [ready_table 220 150 160 {10 20 5}]]]]
    figure_near $values margin_us -10.13 1.0
} -result ok

# Expect a 1.62 V supply to count as valid at 99.9 % of its ramp, 199.8 us
test post-ready-1.7 {takes a supply that ends at 1.62 V as valid near its end} -body {
    set values [figures [run_post ready {} [list run.log $ready_log \
        ready.dat [ready_table 250 150 160 {10 20 5} 1.62]]]]
    list [figure_near $values supply_valid_us 199.8 0.06] \
        [figure_near $values margin_us 19.87 1.0]
} -result {ok ok}

test post-ready-1.4 {fails when ready never rises} -body {
    failure [run_post ready {} [list run.log $ready_log \
        ready.dat [ready_table 400 150 160 {10 20 5}]]]
} -match glob -result {*never rises*}

test post-ready-1.5 {fails for a missing ready.dat} -body {
    failure [run_post ready {} [list run.log $ready_log]]
} -match glob -result {*ready.dat not found*}

test post-ready-1.6 {fails for a garbled line} -body {
    set table [ready_table 250 150 160 {10 20 5}]
    set table [string map {"1.000000e-04 0.9 " "1.000000e-04 zero "} $table]
    failure [run_post ready {} [list run.log $ready_log ready.dat $table]]
} -match glob -result {*zero*}

puts "post.test: recovery"

# Write a recovery.dat whose outputs drop to half in the gap and step tenfold
# From gap_end the outputs recover from half with 5 us, and from the step they
# rise from 10 to 100 (in uA for the unit) with 8 us.
proc recovery_table {} {
    set text "time v(clk) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third)\n"
    for {set step 0} {$step <= 7200} {incr step} {
        set time [expr {$step * 0.05}]
        if {$time < 170.3} {
            set level 10.0
        } elseif {$time < 300.28} {
            set level [expr {10.0 * (1.0 - 0.5 * exp(-($time - 170.3) / 5.0))}]
        } else {
            set level [expr {100.0 - 90.0 * exp(-($time - 300.28) / 8.0)}]
        }
        set unit [expr {$level * 1e-6}]
        append text [format "%.6e 0 %.6e %.6e %.6e\n" [expr {$time * 1e-6}] \
            $unit [expr {$unit * 2.0 / 3.0}] [expr {$unit / 3.0}]]
    }
    return $text
}

set recovery_log "gap_start = 0.0001503\ngap_end = 0.0001703\nstep = 0.00030028\nstop = 0.00036\n"

# Expect 5 ln(0.5/0.03) = 14.07 us and 8 ln(90/3) = 27.21 us, 8 ln 90 = 36.0 us
test post-recovery-1.1 {prints recovery from the gap and the step} -body {
    set values [figures [run_post recovery {} [list run.log $recovery_log \
        recovery.dat [recovery_table]]]]
    list [figure_near $values unit_gap_final_ua 10.0 0.01] \
        [figure_near $values unit_gap_3pct_us 14.07 1.0] \
        [figure_near $values unit_rate_final_ua 100.0 0.1] \
        [figure_near $values unit_rate_3pct_us 27.21 1.0] \
        [figure_near $values unit_rate_1pct_us 36.0 1.0] \
        [figure_near $values one_third_rate_3pct_us 27.21 1.0]
} -result {ok ok ok ok ok ok}

test post-recovery-1.2 {fails for a record that stops early} -body {
    set table [join [lrange [split [recovery_table] \n] 0 6000] \n]
    failure [run_post recovery {} [list run.log $recovery_log recovery.dat $table]]
} -match glob -result {*before the stop*}

test post-recovery-1.3 {fails for a log without the step time} -body {
    failure [run_post recovery {} [list run.log "gap_end = 0.0001703\nstop = 0.00036\n" \
        recovery.dat [recovery_table]]]
} -match glob -result {*step*}

puts "post.test: dispatcher"

test post-dispatch-1.1 {fails for an unknown bench} -body {
    failure [run_post vbias {}]
} -match glob -result {*no post entry for bench 'vbias'*}

test post-dispatch-1.2 {fails without SIGNOFF_DIR} -body {
    set saved_folder [pwd]
    set saved_env [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    cd $project_root
    set code [catch {exec [info nameofexecutable] $post_script drift} output]
    cd $saved_folder
    array set env $saved_env
    failure [list $code $output]
} -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
