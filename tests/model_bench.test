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
        gain_two_thirds 0.6667 gain_one_third 0.3333 tau_second 2e-6 startup_second 0}
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [llength [split [string trim $text] \n]] [string match "*cb_farad = 2e-12*" $text]
} -result {7 1}

test model-bench-parameters-1.2 {fails for a missing parameter} -body {
    model::write_parameters [file join $scratch missing.txt] {cb_farad 2e-12}
} -returnCodes error -match glob -result {*vbias_volt*}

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

file delete -force $scratch
cleanupTests
