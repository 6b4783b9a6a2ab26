# Hohscal plot data tests

package require tcltest 2.5
namespace import ::tcltest::*

# Load the plot driver beside the tests
set test_folder [file dirname [file normalize [info script]]]
set cases [file join $test_folder cases]
source [file join $test_folder .. scripts plots.tcl]

# Pick a scratch root outside the project
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch_root $env(TMPDIR)
} else {
    set scratch_root /tmp
}

# Make an empty scratch folder
proc scratch_folder {name} {
    global scratch_root
    set folder [file join $scratch_root hohscal_plots_test_[pid]_$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Name a case file
proc case {name} {
    global cases
    return [file join $cases $name]
}

# Compare a number within an absolute tolerance
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value not within $tolerance of $expected"
}

# Compare each named value of a dict
proc near_all {values expected tolerance} {
    set result {}
    foreach {name value} $expected {
        lappend result $name [near [dict get $values $name] $value $tolerance]
    }
    return $result
}

# Return the loop gain of the case, 1000 / ((1 + j f/10) (1 + j f/1e5))
proc case_loop {frequency} {
    set a [expr {$frequency / 10.0}]
    set b [expr {$frequency / 1e5}]
    set magnitude [expr {1000.0 / (hypot(1.0, $a) * hypot(1.0, $b))}]
    set phase [expr {-(atan($a) + atan($b)) * 180.0 / acos(-1.0)}]
    return [list [expr {20.0 * log10($magnitude)}] $phase]
}

puts "plots.test: unit runs"

test unit_point-1.1 {reads output, reference and error of a unit run} -body {
    set point [plots::unit_point [case plots_unit_run.txt] [case plots_unit_post.txt]]
    near_all $point {fclk_mhz 10 cb_pf 2 vbias_v 0.5 unit_ua 10.2 reference_ua 10 error_pct 2} 1e-9
} -result {fclk_mhz ok cb_pf ok vbias_v ok unit_ua ok reference_ua ok error_pct ok}

test unit_point-1.2 {reports the extracted core} -body {
    dict get [plots::unit_point [case plots_unit_run.txt] [case plots_unit_post.txt]] extracted
} -result 1

test unit_point-1.3 {refuses a missing post log} -body {
    plots::unit_point [case plots_unit_run.txt] [case plots_no_such_post.txt]
} -returnCodes error -match glob -result {*plots_no_such_post.txt' not found}

test unit_point-1.4 {refuses a garbled figure line} -body {
    plots::unit_point [case plots_unit_garbled.txt] [case plots_unit_post.txt]
} -returnCodes error -match glob -result {*line 5: garbled figure line 'unit_above *=  1.03e-05x from=*}

test unit_point-1.5 {refuses a figure printed again with another value} -body {
    plots::unit_point [case plots_unit_repeated.txt] [case plots_unit_post.txt]
} -returnCodes error -match glob -result {*line 6: vbias_below printed again with another value}

test unit_point-1.6 {refuses a log without the figure} -body {
    plots::unit_point [case plots_unit_post.txt] [case plots_unit_post.txt]
} -returnCodes error -match glob -result {*no figure 'clock_hz'}

puts "plots.test: run headers and corners"

test run_header-1.1 {reads process, supply and temperature} -body {
    plots::run_header [case plots_run_header.txt]
} -result {process ss vdd 1.62 temp -20}

test run_header-1.2 {refuses a run.sp without the header first} -body {
    plots::run_header [case plots_run_header_garbled.txt]
} -returnCodes error -match glob -result {*is not a run header}

test corner_table-1.1 {reads the corners of a limits file} -body {
    plots::corner_table [case plots_limits.txt]
} -result {tt {tt 1.8 27} slow_cold {ss 1.62 -20} fast_hot {ff 1.98 85}}

test corner_table-1.2 {keeps a later table's keys out of a corner} -body {
    plots::corner_table [case plots_limits_no_temp.txt]
} -returnCodes error -match glob -result {*a corner without temp}

test check_corner-1.1 {accepts a run at its corner} -setup {
    set folder [scratch_folder run_ss]
    file copy -force [case plots_run_header.txt] [file join $folder run.sp]
    set saved $plots::limits
    set plots::limits [case plots_limits.txt]
} -body {
    plots::check_corner $folder slow_cold
} -cleanup {
    set plots::limits $saved
    file delete -force $folder
} -result {}

test check_corner-1.2 {refuses a run at another corner} -setup {
    set folder [scratch_folder run_ss]
    file copy -force [case plots_run_header.txt] [file join $folder run.sp]
    set saved $plots::limits
    set plots::limits [case plots_limits.txt]
} -body {
    plots::check_corner $folder fast_hot
} -cleanup {
    set plots::limits $saved
    file delete -force $folder
} -returnCodes error -match glob -result {*ran at ss 1.62 -20, not at fast_hot*}

puts "plots.test: start-up runs"

test startup_wave-1.1 {converts time to us and places the settling mark} -body {
    set wave [plots::startup_wave [case plots_startup.txt] \
        [case plots_startup_run.txt] [case plots_startup_post.txt]]
    list [lindex [dict get $wave rows] 1] \
        [near_all $wave {settle_us 20 mark_us 29 mark_v 0.445} 1e-9]
} -result {{10.0 1.0 1.8} {settle_us ok mark_us ok mark_v ok}}

test startup_wave-1.2 {refuses a short row} -body {
    plots::startup_wave [case plots_startup_garbled.txt] \
        [case plots_startup_run.txt] [case plots_startup_post.txt]
} -returnCodes error -match glob -result {*line 4 has 2 fields, header has 3}

test startup_wave-1.3 {refuses a missing table} -body {
    plots::startup_wave [case plots_no_such_startup.txt] \
        [case plots_startup_run.txt] [case plots_startup_post.txt]
} -returnCodes error -match glob -result {*not found}

puts "plots.test: loop runs"

test loop_curve-1.1 {gives gain and phase of a known loop} -body {
    set curve [plots::loop_curve [case plots_loop.txt]]
    set worst_gain 0.0
    set worst_phase 0.0
    foreach row [dict get $curve rows] {
        lassign $row frequency gain phase
        lassign [case_loop $frequency] expected_gain expected_phase
        set worst_gain [expr {max($worst_gain, abs($gain - $expected_gain))}]
        set worst_phase [expr {max($worst_phase, abs($phase - $expected_phase))}]
    }
    list [llength [dict get $curve rows]] [near $worst_gain 0 1e-6] [near $worst_phase 0 1e-6]
} -result {61 ok ok}

test loop_curve-1.2 {finds crossover and margin of a known loop} -body {
    # Solve |T| = 1 by bisection in log frequency
    set low 1e3
    set high 1e5
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [case_loop $middle] 0] > 0.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180.0 + [lindex [case_loop $low] 1]}]
    set curve [plots::loop_curve [case plots_loop.txt]]
    list [near [expr {[dict get $curve crossover_hz] / $low}] 1.0 0.01] \
        [near [dict get $curve margin_deg] $margin 0.5]
} -result {ok ok}

test loop_curve-1.3 {refuses a garbled value} -body {
    plots::loop_curve [case plots_loop_garbled.txt]
} -returnCodes error -match glob -result {*line 3*'nan' is not a number}

test loop_curve-1.4 {refuses a table of the wrong shape} -body {
    plots::loop_curve [case plots_startup.txt]
} -returnCodes error -match glob -result {*has columns time v(vbias) v(bandgap_ok), frequency and two complex vectors expected}

puts "plots.test: noise runs and views"

test noise_figures-1.1 {reads the noise figures} -body {
    set figures [plots::noise_figures [case plots_noise_run.txt]]
    near_all $figures {unit_dc 1e-05 unit_density_1khz 4e-11 unit_density_100khz 1.5e-11 unit_rms 8e-09 poly_noise_ratio 1} 1e-15
} -result {unit_dc ok unit_density_1khz ok unit_density_100khz ok unit_rms ok poly_noise_ratio ok}

test noise_figures-1.2 {refuses a run without its rms} -body {
    plots::noise_figures [case plots_noise_run_short.txt]
} -returnCodes error -match glob -result {*no figure 'unit_rms'}

test core_view-1.1 {names the extracted core} -body {
    plots::core_view [case plots_cells_extracted.txt]
} -result {extracted core}

test core_view-1.2 {names the schematic core} -body {
    plots::core_view [case plots_cells_schematic.txt]
} -result {schematic core}

test view_text-1.1 {refuses runs of mixed views} -body {
    plots::view_text {{extracted core} {schematic core}}
} -returnCodes error -match glob -result {runs mix views*}

test write_data-1.1 {separates blocks by two blank lines} -setup {
    set folder [scratch_folder data]
} -body {
    set path [file join $folder out.dat]
    plots::write_data $path {{{1 2} {3 4}} {{5 6}}}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    file delete -force $folder
} -result "1 2\n3 4\n\n\n5 6\n"

test write_curves-1.1 {writes curves and marks under the output folder} -setup {
    set folder [scratch_folder curves]
    set saved_out $plots::out
    set plots::out $folder
} -body {
    lassign [plots::write_curves loop {{{1 2}} {{3 4}}} {{10 -120} {20 -110}}] data marks
    set texts {}
    foreach path [list $data $marks] {
        set channel [open $path]
        lappend texts [file tail $path] [read $channel]
        close $channel
    }
    set texts
} -cleanup {
    set plots::out $saved_out
    file delete -force $folder
} -result [list loop.dat "1 2\n\n\n3 4\n" loop_marks.dat "10 -120\n\n\n20 -110\n"]

cleanupTests
