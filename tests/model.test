# Hohscal model runner tests

package require tcltest 2.5
namespace import ::tcltest::*

# Find the project from the tests
set test_folder [file dirname [file normalize [info script]]]
set project_root [file dirname $test_folder]
set cases [file join $test_folder cases]
set runner_script [file join $project_root scripts model_run.tcl]
source $runner_script

# Pick a scratch root outside the project
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch_root $env(TMPDIR)
} else {
    set scratch_root /tmp
}
set scratch [file join $scratch_root hohscal_model_test_[pid]]

# Compare a number within a relative tolerance
proc near_relative {value expected fraction} {
    if {abs($value - $expected) <= abs($expected) * $fraction} {
        return ok
    }
    return "$value not within [expr {$fraction * 100}] % of $expected"
}

# Compile a case's parameters and run one scenario
proc run_case {name words} {
    set folder [file join $::scratch $name]
    set program [model_run::compile [model_run::read_parameters [file join $::cases $name]] $folder]
    return [model_run::simulate $program $words $folder]
}

# Read a case file
proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

puts "model.test: read_parameters"

test model-parameters-1.1 {reads every parameter under its model name} -body {
    model_run::read_parameters [file join $cases model_nominal.txt]
} -result {CB_FARAD 2e-12 VBIAS_VOLT 0.5 GAIN_UNIT 1.0 GAIN_TWO_THIRDS 0.666666666667 GAIN_ONE_THIRD 0.333333333333 TAU_SECOND 2e-6 STARTUP_SECOND 30e-6 HOLD_FARAD 1e-15 PASS_GATE_VOLT 0.7 PASS_CURRENT_AMPERE 10e-6 PASS_SLOPE_VOLT 0.066 GATE_STOPPED_VOLT 1.8 BIAS_STOPPED_VOLT 0.5 SLEW_UP_VOLT_PER_SECOND 1e9 SLEW_DOWN_VOLT_PER_SECOND 1e9 GATE_COUPLING 0 FILTER_SECOND 1e-9 REFERENCE_DELAY_SECOND 0 GATE_COLD_VOLT 1.8}

test model-parameters-1.2 {fails for a missing file} -body {
    model_run::read_parameters [file join $cases model_no_such.txt]
} -returnCodes error -match glob -result {parameter file '*model_no_such.txt' not found}

test model-parameters-1.3 {fails for a missing name} -body {
    model_run::read_parameters [file join $cases model_missing_name.txt]
} -returnCodes error -match glob -result {*no value for 'vbias_volt'}

test model-parameters-1.4 {fails for a value that is not a number} -body {
    model_run::read_parameters [file join $cases model_not_a_number.txt]
} -returnCodes error -match glob -result {*line 3: gain_unit 'one' is not a number}

test model-parameters-1.5 {fails for a line with a unit after the value} -body {
    model_run::read_parameters [file join $cases model_garbled_line.txt]
} -returnCodes error -match glob -result {*line 6: 'tau_second = 2 us' is not of the form name = value}

test model-parameters-1.6 {fails for a name given twice} -body {
    model_run::read_parameters [file join $cases model_duplicate_name.txt]
} -returnCodes error -match glob -result {*line 20: 'cb_farad' given twice}

test model-parameters-1.7 {fails for a missing start-up name} -body {
    model_run::read_parameters [file join $cases model_missing_slew.txt]
} -returnCodes error -match glob -result {*no value for 'slew_down_volt_per_second'}

test model-parameters-1.8 {fails for a coupling that is not a number} -body {
    model_run::read_parameters [file join $cases model_coupling_not_a_number.txt]
} -returnCodes error -match glob -result {*line 16: gate_coupling '0.3x' is not a number}

test model-parameters-1.9 {fails for a coupling of 1 or more} -body {
    model_run::read_parameters [file join $cases model_coupling_above_one.txt]
} -returnCodes error -match glob -result {*gate_coupling 1.2 is out of range}

test model-parameters-1.10 {fails for a missing reference delay} -body {
    model_run::read_parameters [file join $cases model_missing_delay.txt]
} -returnCodes error -match glob -result {*no value for 'reference_delay_second'}

test model-parameters-1.11 {fails for a negative reference delay} -body {
    model_run::read_parameters [file join $cases model_negative_delay.txt]
} -returnCodes error -match glob -result {*reference_delay_second -2e-6 is out of range}

test model-parameters-1.12 {fails for a cold gate that is not a number} -body {
    model_run::read_parameters [file join $cases model_cold_not_a_number.txt]
} -returnCodes error -match glob -result {*line 19: gate_cold_volt '1.2V' is not a number}

puts "model.test: scenario_plusargs and read_figures"

test model-scenario-1.1 {turns each scenario into its plusargs} -body {
    list [model_run::scenario_plusargs {steady 10e6}] \
        [model_run::scenario_plusargs {step 2e6 20e6}] \
        [model_run::scenario_plusargs {stop 10e6 20e-6}]
} -result {+first_hz=10e6 {+first_hz=2e6 +second_hz=20e6} {+first_hz=10e6 +second_hz=10e6 +gap_second=20e-6}}

test model-scenario-1.2 {fails for a rate that is not a number} -body {
    model_run::scenario_plusargs {steady 10MHz}
} -returnCodes error -match glob -result {scenario steady: fclk_hz '10MHz' is not a positive number}

test model-scenario-1.3 {fails for a missing value} -body {
    model_run::scenario_plusargs {step 2e6}
} -returnCodes error -match glob -result {scenario step needs 2 values*}

test model-scenario-1.4 {fails for an unknown scenario} -body {
    model_run::scenario_plusargs {ramp 2e6}
} -returnCodes error -match glob -result {unknown scenario 'ramp 2e6'*}

test model-figures-1.1 {fails for a figure that is not a number} -body {
    model_run::read_figures [case_text model_garbled_figures.txt]
} -returnCodes error -match glob -result {garbled figure line 'model.two_thirds_ua = nan'}

puts "model.test: known-answer runs"

# Expect 2 pF x 10 MHz x 0.5 V = 10 uA and the mirror ratios
test model-run-1.1 {gives 10 uA at 2 pF, 0.5 V and 10 MHz} -body {
    set figures [run_case model_nominal.txt {steady 10e6}]
    list [near_relative [dict get $figures unit_ua] 10.0 0.001] \
        [near_relative [dict get $figures two_thirds_ua] [expr {20.0 / 3.0}] 0.001] \
        [near_relative [dict get $figures one_third_ua] [expr {10.0 / 3.0}] 0.001]
} -result {ok ok ok}

test model-run-1.2 {doubles the output with the clock rate} -body {
    near_relative [dict get [run_case model_nominal.txt {steady 20e6}] unit_ua] 20.0 0.001
} -result ok

test model-run-1.3 {doubles the output with C_B} -body {
    near_relative [dict get [run_case model_double_cb.txt {steady 10e6}] unit_ua] 20.0 0.001
} -result ok

# Expect the logistic rise of an exponential pass device in an integrating loop
# With no hold node, slew limit, coupling or filter, I' = (I / tau) (1 - I / I_final),
# so a 2 to 20 MHz step comes within 1 % at 2 us x ln(9 x 99) = 13.58 us.
test model-run-1.4 {settles a rate step with the loop's time constant} -body {
    set figures [run_case model_nominal.txt {step 2e6 20e6}]
    list [near_relative [dict get $figures before_unit_ua] 2.0 0.001] \
        [near_relative [dict get $figures unit_ua] 20.0 0.001] \
        [near_relative [dict get $figures unit_settle_1pct_us] [expr {2.0 * log(9.0 * 99.0)}] 0.03]
} -result {ok ok ok}

# Expect a start-up slew from the cold gate, 1.8 V, to 3 % of 10 uA at
# 0.7 V + 66 mV x ln(1 / 0.97), at 10 mV/us: (1.1 V - 2.01 mV) / 10 mV/us = 109.80 us
test model-run-2.1 {slews the gate down from its cold level at power-up} -body {
    set figures [run_case model_slew.txt {steady 10e6}]
    list [near_relative [dict get $figures unit_ua] 10.0 0.001] \
        [near_relative [dict get $figures unit_settle_3pct_us] \
            [expr {(1.1 - 0.066 * log(1.0 / 0.97)) / 0.01}] 0.01]
} -result {ok ok}

# Expect the gate to slew up at 20 mV/us through a 20 us stop, 0.4 V, and
# back down at 10 mV/us to 3 %: (0.4 V - 2.01 mV) / 10 mV/us = 39.80 us
test model-run-2.2 {slews the gate up through a clock stop and down after it} -body {
    set figures [run_case model_slew.txt {stop 10e6 20e-6}]
    list [near_relative [dict get $figures before_unit_ua] 10.0 0.001] \
        [near_relative [dict get $figures unit_settle_3pct_us] \
            [expr {(0.4 - 0.066 * log(1.0 / 0.97)) / 0.01}] 0.01]
} -result {ok ok}

# Expect BIAS to rise from empty as the gate slews down from 1.8 V, and push
# the gate back up by half of its rise. With H = V_G - 0.5 V_B falling at
# 10 mV/us, 3 % is reached at (1.8 V - (0.70201 V - 0.5 x 0.485 V)) / 10 mV/us
# = 134.05 us, against 109.80 us without the coupling.
test model-run-2.3 {couples the move of BIAS onto the gate} -body {
    set figures [run_case model_coupling.txt {steady 10e6}]
    list [near_relative [dict get $figures unit_ua] 10.0 0.001] \
        [near_relative [dict get $figures unit_settle_3pct_us] \
            [expr {(1.8 - (0.7 + 0.066 * log(1.0 / 0.97) - 0.5 * 0.97 * 0.5)) / 0.01}] 0.01]
} -result {ok ok}

# Expect the gate to hold at its cold 1.5 V while the reference is zero for
# 20 us, and then slew at 10 mV/us to 3 % of 10 uA:
# 20 us + (1.5 V - 0.70201 V) / 10 mV/us = 99.80 us
test model-run-2.6 {holds the cold gate until the reference arrives} -body {
    set figures [run_case model_cold.txt {steady 10e6}]
    list [near_relative [dict get $figures unit_ua] 10.0 0.001] \
        [near_relative [dict get $figures unit_settle_3pct_us] \
            [expr {20.0 + (1.5 - 0.7 - 0.066 * log(1.0 / 0.97)) / 0.01}] 0.01]
} -result {ok ok}

# Expect the stop of 20 us to leave the reference on, so that the recovery
# is the same as with no delay (test 2.2)
test model-run-2.7 {keeps the reference through a clock stop} -body {
    set figures [run_case model_cold.txt {stop 10e6 20e-6}]
    list [near_relative [dict get $figures before_unit_ua] 10.0 0.001] \
        [near_relative [dict get $figures unit_settle_3pct_us] \
            [expr {(0.4 - 0.066 * log(1.0 / 0.97)) / 0.01}] 0.01]
} -result {ok ok}

# Expect the output cells to follow the gate through the 8 us filter. The gate
# falls 66 mV x ln(10) at once, so the output is 20 uA x exp(-ln(10) exp(-t / 8 us))
# and comes within 3 % at 8 us x ln(ln(10) / ln(1 / 0.97)) = 34.60 us.
test model-run-2.4 {filters the gate for the output cells} -body {
    set figures [run_case model_filter.txt {step 2e6 20e6}]
    list [near_relative [dict get $figures unit_ua] 20.0 0.001] \
        [near_relative [dict get $figures unit_settle_3pct_us] \
            [expr {8.0 * log(log(10.0) / log(1.0 / 0.97))}] 0.02]
} -result {ok ok}

# Expect every output sample in the trace file, with its time in seconds
test model-run-2.5 {writes the outputs to a trace file} -body {
    set folder [file join $scratch trace]
    set program [model_run::compile [model_run::read_parameters [file join $cases model_nominal.txt]] $folder]
    set trace [file join $folder trace.dat]
    set figures [model_run::simulate $program {steady 10e6} $folder $trace]
    set channel [open $trace]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lassign [lindex $lines end] time unit two_thirds one_third
    list [lindex $lines 0] [near_relative $unit 10e-6 0.001] [near_relative $one_third [expr {10e-6 / 3.0}] 0.001] \
        [expr {$time > 1e-5 && $time < 1e-3}] [dict get $figures event_us]
} -result {{time unit two_thirds one_third} ok ok 1 0}

test model-run-1.5 {fails from the command line for a missing file} -body {
    set code [catch {exec [info nameofexecutable] $runner_script \
        [file join $cases model_no_such.txt] steady 10e6 [file join $scratch cli] 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -match glob -result {1 {model_run.tcl: parameter file '*model_no_such.txt' not found}}

test model-run-1.6 {fails for a failed compile} -body {
    set saved_root $model_run::project_root
    set model_run::project_root [file join $scratch no_project]
    model_run::compile [model_run::read_parameters [file join $cases model_nominal.txt]] \
        [file join $scratch broken]
} -cleanup {
    set model_run::project_root $saved_root
} -returnCodes error -match glob -result {compile failed*}

file delete -force $scratch
cleanupTests
