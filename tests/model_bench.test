# Hohscal model bench tests

package require tcltest 2.5
namespace import ::tcltest::*

# Load the bench's procedures without running it
set test_folder [file dirname [file normalize [info script]]]
set project_root [file dirname $test_folder]
set cases [file join $test_folder cases]
source [file join $project_root benches model.tcl]

# Pick a scratch folder outside the project
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) hohscal_model_bench_test_[pid]]
} else {
    set scratch [file join /tmp hohscal_model_bench_test_[pid]]
}
file mkdir $scratch

# Write a template deck into the scratch folder
proc template {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set template_text "* Bench title
.include ../cells/bandgap.spice
.include tails.spice
.param fclk=2e6 duty=0.5
vclock clk 0 pulse(0 1.8 0 100p 100p 1n 2n)
.end
"

puts "model_bench.test: deck"

test model-bench-deck-1.1 {drops cells, moves includes and replaces a parameter} -body {
    set deck [model::deck [template bench.sp $template_text] header.spice netlist.spice {fclk 1e7} $scratch]
    set lines [split $deck \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [expr {[lsearch -glob $lines "*bandgap.spice*"] < 0}] \
        [expr {[lsearch -exact $lines ".include [file join $scratch tails.spice]"] >= 0}] \
        [expr {[lsearch -exact $lines ".param fclk=1e7"] >= 0}] \
        [expr {[lsearch -exact $lines ".param duty=0.5"] >= 0}]
} -result {{* Bench title, assembled by benches/model.tcl} {.include header.spice} {.include netlist.spice} 1 1 1 1}

test model-bench-deck-1.2 {fails for a parameter the template lacks} -body {
    model::deck [template bench.sp $template_text] header.spice netlist.spice {clock 1e7} $scratch
} -returnCodes error -match glob -result {*no .param clock line*}

test model-bench-deck-1.3 {keeps the top levels without their block includes} -body {
    template top.spice ".include bandgap.spice\n.subckt hohscal_analog a b\n.ends\n"
    file mkdir [file join $scratch cells]
    file rename -force [file join $scratch top.spice] [file join $scratch cells hohscal.spice]
    set bench [file join $scratch bench]
    file mkdir $bench
    set path [model::top_levels $bench ../cells/hohscal.spice $scratch]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [string match "*.include*" $text] [string match "*.subckt hohscal_analog*" $text]
} -result {0 1}

test model-bench-deck-1.4 {cuts the control section from a marker to .endc} -body {
    set text "* Bench title\n.control\nrun\n* second run\nrun\nmeas tran b avg v(b)\n.endc\n.end\n"
    set deck [model::deck [template cut.sp $text] h.spice n.spice {} $scratch {* second run}]
    list [regexp -all {\nrun} $deck] [string match "*meas tran b*" $deck] [string match "*.endc*" $deck]
} -result {1 0 1}

test model-bench-deck-1.5 {fails for a cut marker the template lacks} -body {
    model::deck [template bench.sp $template_text] h.spice n.spice {} $scratch {* no such line}
} -returnCodes error -match glob -result {*no line '* no such line'*}

# Expect the bench's own templates to take the rate and the ramp that it sets
test model-bench-deck-1.6 {sets the rate and the ramp in the pass and start templates} -body {
    set result {}
    foreach template {model_pass.sp model_start.sp} {
        set deck [model::deck [file join $project_root benches $template] h.spice n.spice \
            [list fclk 2e6 ramp $model::ramp_second] $scratch]
        lappend result [regexp -line {^\.param fclk=2e6$} $deck] [regexp -line {^\.param ramp=10e-6$} $deck]
    }
    set result
} -result {1 1 1 1}

puts "model_bench.test: runner output and parameters"

test model-bench-runner-1.1 {reads a figure of the runner} -body {
    model::runner_figure "compiling\nmodel.unit_ua = 9.99513\nmodel.two_thirds_ua = 6.6634\n" model.unit_ua
} -result 9.99513

test model-bench-runner-1.2 {fails for a figure the runner did not print} -body {
    model::runner_figure "model.two_thirds_ua = 6.6634\n" model.unit_ua
} -returnCodes error -match glob -result {*printed no model.unit_ua*}

test model-bench-runner-1.3 {fails for a garbled figure} -body {
    model::runner_figure "model.unit_ua = ten\n" model.unit_ua
} -returnCodes error -match glob -result {*ten*}

test model-bench-parameters-1.1 {writes every parameter the runner reads} -body {
    set path [file join $scratch parameters.txt]
    model::write_parameters $path {cb_farad 2e-12 vbias_volt 0.5 gain_unit 1.0
        gain_two_thirds 0.6667 gain_one_third 0.3333 tau_second 2e-6 startup_second 0
        hold_farad 20e-12 pass_gate_volt 0.69 pass_current_ampere 10e-6 pass_slope_volt 0.066
        gate_stopped_volt 1.8 bias_stopped_volt 1.6 slew_up_volt_per_second 17e3
        slew_down_volt_per_second 17e3 gate_coupling 0.33 filter_second 3.5e-6
        reference_delay_second 6.9e-6 gate_cold_volt 1.25}
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [llength [split [string trim $text] \n]] [string match "*cb_farad = 2e-12*" $text] \
        [string match "*gate_coupling = 0.33\n*" $text] [string match "*reference_delay_second = 6.9e-06\n*" $text] \
        [llength [dict keys [model_run::read_parameters $path]]]
} -result {19 1 1 1 19}

test model-bench-parameters-1.2 {fails for a missing parameter} -body {
    model::write_parameters [file join $scratch missing.txt] {cb_farad 2e-12}
} -returnCodes error -match glob -result {*vbias_volt*}

puts "model_bench.test: reference delay"

# Sample a start-up of V_BIAS every 10 ns from 0 to 100 us
# Each shape is a proc of the time in us that returns volts.
proc start_up {shape} {
    set times {}
    set values {}
    for {set index 0} {$index <= 10000} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend times $time
        lappend values [$shape [expr {$time * 1e6}]]
    }
    return [list $times $values]
}

# A kick to 1 V before the origin at 9 us, then a first-order rise with 5 us
proc first_order {us} {
    if {$us < 9.0} {
        return [expr {$us > 6.0 ? 1.0 : 0.0}]
    }
    return [expr {0.5 * (1.0 - exp(-($us - 9.0) / 5.0))}]
}

# Nothing for 12 us after the origin, 1.5 times the final value for 4 us, then the final value
# The trapezoids across the two jumps take 7.5 ns and 2.5 ns less than the exact 10 us.
proc held_then_over {us} {
    if {$us < 21.0} {
        return 0.0
    }
    return [expr {$us < 25.0 ? 0.75 : 0.5}]
}

# The final value at once, with 20 % overshoot for 10 us
proc over_only {us} {
    return [expr {$us < 19.0 ? 0.6 : 0.5}]
}

test model-bench-reference-1.1 {takes the time constant of a first-order rise and leaves out the kick before the origin} -body {
    lassign [start_up first_order] times values
    format %.3f [expr {[model::reference_delay $times $values 9.00005e-6] * 1e6}]
} -result 5.000

test model-bench-reference-1.2 {counts an overshoot against the shortfall} -body {
    lassign [start_up held_then_over] times values
    expr {abs([model::reference_delay $times $values 9e-6] * 1e6 - 10.0) < 0.02}
} -result 1

test model-bench-reference-1.3 {gives zero for an overshoot alone} -body {
    lassign [start_up over_only] times values
    model::reference_delay $times $values 9e-6
} -result 0.0

test model-bench-reference-1.4 {fails for a start-up that ends at zero} -body {
    model::reference_delay {0 1e-6 2e-6} {0.0 0.5 0.0} 0.5e-6
} -returnCodes error -match glob -result {*ends at 0.0 V*}

test model-bench-reference-1.5 {fails for an origin after the record} -body {
    model::reference_delay {0 1e-6 2e-6} {0.0 0.5 0.5} 3e-6
} -returnCodes error -match glob -result {*origin 3e-6 s lies outside*}

puts "model_bench.test: gains and time constant"

# Write a loop log with C_B 2 pF, 10 MHz and V_BIAS 0.5 V, so 10 uA is a gain of 1
proc loop_log {unit two_thirds one_third} {
    set path [file join $::scratch loop.log]
    set channel [open $path w]
    puts $channel "deck_cb = 2e-12\nclock_hz = 1e7\nloop_vbias = 0.5"
    puts $channel "loop_unit = $unit\nloop_two_thirds = $two_thirds\nloop_one_third = $one_third"
    close $channel
    return [measure::read_log $path]
}

test model-bench-gains-1.1 {divides each output by C_B * f_CLK * V_BIAS} -body {
    set gains [model::gains [loop_log 1.01e-5 6.6e-6 3.4e-6]]
    list [format %.4f [dict get $gains gain_unit]] [format %.4f [dict get $gains gain_two_thirds]] \
        [format %.4f [dict get $gains gain_one_third]]
} -result {1.0100 0.6600 0.3400}

test model-bench-gains-1.2 {fails for a log without an output} -body {
    set path [file join $scratch short.log]
    set channel [open $path w]
    puts $channel "deck_cb = 2e-12\nclock_hz = 1e7\nloop_vbias = 0.5\nloop_unit = 1e-5"
    close $channel
    model::gains [measure::read_log $path]
} -returnCodes error -match glob -result {*loop_two_thirds*}

test model-bench-tau-1.1 {takes 1/(2 pi f) of the crossover} -body {
    format %.4e [model::time_constant 74623]
} -result 2.1328e-06

test model-bench-tau-1.2 {fails for a crossover that is not a number} -body {
    model::time_constant none
} -returnCodes error -match glob -result {*none*}

puts "model_bench.test: pass device, filter and hold node"

test model-bench-pass-1.1 {takes the gate volts for each e-fold of the pass current} -body {
    format %.5f [model::pass_slope 0.79 2e-6 0.636 20e-6]
} -result [format %.5f [expr {0.154 / log(10.0)}]]

test model-bench-pass-1.2 {fails for currents given in the wrong order} -body {
    model::pass_slope 0.636 20e-6 0.79 2e-6
} -returnCodes error -match glob -result {*do not rise*}

test model-bench-pass-1.3 {fails for a gate that rises with its current} -body {
    model::pass_slope 0.636 2e-6 0.79 20e-6
} -returnCodes error -match glob -result {*does not fall*}

# Sample a first-order low-pass with its pole at 46 kHz, 40 points a decade
proc low_pass {pole} {
    set frequencies {}
    set gains {}
    for {set index 0} {$index <= 200} {incr index} {
        set frequency [expr {100.0 * pow(10.0, $index / 40.0)}]
        lappend frequencies $frequency
        lappend gains [expr {1.0 / sqrt(1.0 + pow($frequency / $pole, 2))}]
    }
    return [list $frequencies $gains]
}

test model-bench-filter-1.1 {takes the time constant of the -3 dB frequency} -body {
    lassign [low_pass 46e3] frequencies gains
    set expected [expr {1.0 / (2.0 * acos(-1.0) * 46e3)}]
    expr {abs([model::filter_time_constant $frequencies $gains] / $expected - 1.0) < 0.005}
} -result 1

test model-bench-filter-1.2 {fails for a curve that never reaches -3 dB} -body {
    lassign [low_pass 46e9] frequencies gains
    model::filter_time_constant $frequencies $gains
} -returnCodes error -match glob -result {*never falls below -3 dB*}

test model-bench-filter-1.3 {fails for a curve that starts below -3 dB} -body {
    lassign [low_pass 10.0] frequencies gains
    model::filter_time_constant $frequencies $gains
} -returnCodes error -match glob -result {*already below -3 dB*}

test model-bench-filter-1.4 {names the filter net of a flat or a hierarchical core} -body {
    set flat [template flat.spice ".subckt core a b\nX16 d xmirror_filtered vdd vdd sky130_fd_pr__pfet_01v8\n.ends\n"]
    set hierarchical [template hierarchical.spice ".subckt mirror_bank a b\nxu1 d filtered vdd vdd sky130_fd_pr__pfet_01v8\n.ends\n"]
    list [model::filter_node $flat] [model::filter_node $hierarchical]
} -result {xcore.xmirror_filtered xcore.xmirror.filtered}

test model-bench-hold-1.1 {counts the MIM units and the wiring on BIAS} -body {
    set netlist [template hold.spice ".subckt core vdd vss bias gate\nX1 bias vss sky130_fd_pr__cap_mim_m3_1 l=28.75 w=28.75\nX2 bias vss sky130_fd_pr__cap_mim_m3_1 l=28.75 w=28.75\nX3 gate vdd sky130_fd_pr__cap_mim_m3_1 l=30 w=30\nCw0 bias gate 1e-12\nCw1 gate vdd 5e-12\n.ends core\n"]
    set expected [expr {2 * 2e-15 * 28.9 * 28.9 + 1e-12}]
    expr {abs([model::hold_capacitance $netlist 2e-15 0.15e-6] / $expected - 1.0) < 1e-9}
} -result 1

puts "model_bench.test: slew and coupling"

# Write a gate that rises at 17 mV/us from 0.79 V after 1 us, jumps by
# -0.07 V at 26 us, and falls at 10 mV/us after 34 us
proc slewed_gate {} {
    set times {}
    set gate {}
    set bias {}
    for {set index 0} {$index <= 9000} {incr index} {
        set time [expr {$index * 10e-9}]
        set value 0.79
        if {$time > 1e-6} {
            set value [expr {0.79 + 17e3 * (min($time, 34e-6) - 1e-6)}]
        }
        if {$time > 26e-6} {
            set value [expr {$value - 0.07 * (1.0 - exp(-($time - 26e-6) / 0.6e-6))}]
        }
        if {$time > 34e-6} {
            set value [expr {$value - 10e3 * ($time - 34e-6)}]
        }
        lappend times $time
        lappend gate $value
        lappend bias [expr {$time > 26e-6 ? 0.3 : 0.5}]
    }
    return [list $times $gate $bias]
}

test model-bench-slew-1.1 {takes the rise and the fall through a band} -body {
    lassign [slewed_gate] times gate
    list [format %.0f [model::slew_rate $times $gate 0.84 1.09 rising 1e-6]] \
        [format %.0f [model::slew_rate $times $gate 0.84 1.09 falling 34e-6]]
} -result {17000 10000}

test model-bench-slew-1.2 {fails for a band that the waveform never leaves} -body {
    lassign [slewed_gate] times gate
    model::slew_rate $times $gate 0.84 2.5 rising 1e-6
} -returnCodes error -match glob -result {*never crosses 2.5 (rising)*}

test model-bench-slew-1.3 {takes the jump across an event from lines on each side} -body {
    lassign [slewed_gate] times gate bias
    set gate_jump [model::jump_at $times $gate 26e-6 22e-6 25.5e-6 29e-6 33.5e-6]
    set bias_jump [model::jump_at $times $bias 26e-6 22e-6 25.5e-6 29e-6 33.5e-6]
    list [expr {abs($gate_jump / -0.07 - 1.0) < 0.02}] [format %.3f $bias_jump] \
        [expr {abs($gate_jump / $bias_jump / 0.35 - 1.0) < 0.02}]
} -result {1 -0.200 1}

puts "model_bench.test: recovery"

# Write a first-order rise to 2 uA from t0 with a 5 us time constant, under
# a 2 MHz ripple of 10 % that 1 us windows remove
proc recovering {t0 stop} {
    set times {}
    set values {}
    for {set index 0} {$index * 10e-9 <= $stop} {incr index} {
        set time [expr {$index * 10e-9}]
        set value 0.0
        if {$time > $t0} {
            set value [expr {2e-6 * (1.0 - exp(-($time - $t0) / 5e-6))}]
        }
        set ripple [expr {0.2e-6 * sin(2.0 * acos(-1.0) * 2e6 * $time)}]
        lappend times $time
        lappend values [expr {$value + $ripple}]
    }
    return [list $times $values]
}

# Expect the window means to enter the 3 % band at t0 + 5 us x ln(10 sinh(0.1) / 0.03)
test model-bench-recovery-1.1 {takes the 3 % settling time of window means} -body {
    lassign [recovering 4e-6 80e-6] times values
    lassign [model::recovery $times $values 4e-6 80e-6] settle final
    set expected [expr {5e-6 * log(10.0 * sinh(0.1) / 0.03)}]
    list [expr {abs($settle / $expected - 1.0) < 0.01}] [format %.4f [expr {$final * 1e6}]]
} -result {1 2.0000}

test model-bench-recovery-1.2 {fails for a record that ends before it settles} -body {
    lassign [recovering 4e-6 20e-6] times values
    model::recovery $times $values 4e-6 20e-6
} -returnCodes error -match glob -result {*not settled*}

# Write a model trace whose samples start 5 ns after time zero, with a rise from zero
proc model_trace {name t0} {
    lassign [recovering $t0 80e-6] times values
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "time unit two_thirds one_third"
    foreach time $times value $values {
        if {$time > 0.0} {
            set time [expr {$time - 5e-9}]
        }
        if {$time >= 5e-9} {
            puts $channel "$time $value $value $value"
        }
    }
    close $channel
    return $path
}

# Expect the same settling time from time zero as from an event inside the trace
test model-bench-trace-1.1 {counts a start at time zero from zero, not from the first sample} -body {
    set expected [expr {5e-6 * log(10.0 * sinh(0.1) / 0.03)}]
    lassign [model::trace_recovery [model_trace zero.dat 0.0] 0.0 75e-6] zero_settle final
    lassign [model::trace_recovery [model_trace later.dat 4e-6] 4e-6 75e-6] later_settle
    list [expr {abs($zero_settle / $expected - 1.0) < 0.01}] [expr {abs($later_settle / $expected - 1.0) < 0.01}] \
        [format %.3f [expr {$final * 1e6}]]
} -result {1 1 2.000}

test model-bench-agreement-1.1 {gives the same error for a long and a short model} -body {
    list [model::agreement_pct 34.0 32.0] [model::agreement_pct 30.0 32.0]
} -result {6.25 6.25}

file delete -force $scratch
cleanupTests
