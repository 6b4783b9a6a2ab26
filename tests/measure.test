# Hohscal measurement library tests

package require tcltest 2.5
namespace import ::tcltest::*

# Load the library beside the tests
set test_folder [file dirname [file normalize [info script]]]
set cases [file join $test_folder cases]
source [file join $test_folder .. scripts measure.tcl]

# Compare a number within a relative or absolute tolerance
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value not within $tolerance of $expected"
}

# Compare a number within a relative tolerance
proc near_relative {value expected fraction} {
    return [near $value $expected [expr {abs($expected) * $fraction}]]
}

# Build a waveform from microsecond pairs
proc wave_us {pairs} {
    set times {}
    set values {}
    foreach {time value} $pairs {
        lappend times [expr {$time * 1e-6}]
        lappend values $value
    }
    return [list $times $values]
}

# Multiply two complex numbers
proc complex_multiply {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    return [list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]]
}

# Divide two complex numbers
proc complex_divide {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    set denominator [expr {$b_re * $b_re + $b_im * $b_im}]
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $denominator}] \
                 [expr {($a_im * $b_re - $a_re * $b_im) / $denominator}]]
}

# Make probe data of a unilateral loop, v1x = -(k + T)/(1 + T), i2 = -k/(1 + T)
proc probe_data {loop k} {
    lassign $loop t_re t_im
    set one_plus [list [expr {1.0 + $t_re}] $t_im]
    set v1x [complex_divide [list [expr {-$k - $t_re}] [expr {-$t_im}]] $one_plus]
    set i2 [complex_divide [list [expr {-$k}] 0.0] $one_plus]
    return [concat $v1x $i2]
}

# Make a loop gain A0 / prod(1 + j f/p) at 20 points a decade
proc pole_loop {gain poles {first 1.0} {decades 9}} {
    set frequencies {}
    set t_re {}
    set t_im {}
    for {set index 0} {$index <= 20 * $decades} {incr index} {
        set frequency [expr {$first * 10.0 ** ($index / 20.0)}]
        set loop [list $gain 0.0]
        foreach pole $poles {
            set loop [complex_divide $loop [list 1.0 [expr {$frequency / $pole}]]]
        }
        lappend frequencies $frequency
        lappend t_re [lindex $loop 0]
        lappend t_im [lindex $loop 1]
    }
    return [list $frequencies $t_re $t_im]
}

puts "measure.test: read_log and log_value"

test read_log-1.1 {reads a meas line with its padding} -body {
    measure::log_value [measure::read_log [file join $cases ngspice.log]] vbias_mv
} -result 500.1234

test read_log-1.2 {takes the first number after the sign} -body {
    near [measure::log_value [measure::read_log [file join $cases ngspice.log]] avg_unit] 1e-5 1e-18
} -result ok

test read_log-1.3 {ignores the at value of a max line} -body {
    measure::log_value [measure::read_log [file join $cases ngspice.log]] vmax
} -result 1.0

test read_log-1.4 {ignores lines not of the form name = number} -body {
    set log [measure::read_log [file join $cases ngspice.log]]
    list [dict exists $log TEMP] [dict exists $log Doing] [dict exists $log tcross] \
        [dict exists $log unit_label] [dict exists $log gain_db]
} -result {0 0 0 0 0}

test read_log-1.5 {keeps a name repeated with the same value} -body {
    near [measure::log_value [measure::read_log [file join $cases ngspice.log]] source_ramp] 1e-5 1e-18
} -result ok

test read_log-1.6 {refuses a name printed with different values} -body {
    measure::log_value [measure::read_log [file join $cases ngspice.log]] trim_code
} -returnCodes error -match glob -result {*trim_code*different values*}

test read_log-1.7 {fails for a missing file} -body {
    measure::read_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no_such.log*not found*}

test read_log-1.8 {fails for a folder} -body {
    measure::read_log $cases
} -returnCodes error -match glob -result {*not found*}

test log_value-1.1 {fails for a name the log lacks} -body {
    measure::log_value [measure::read_log [file join $cases ngspice_without.log]] vbias_mv
} -returnCodes error -match glob -result {*vbias_mv*not found*}

test log_value-1.2 {fails for a name printed without a number} -body {
    measure::log_value [measure::read_log [file join $cases ngspice.log]] unit_label
} -returnCodes error -match glob -result {*unit_label*not found*}

test log_value-1.3 {fails for a log that is not a dict} -body {
    measure::log_value {a b c} vbias_mv
} -returnCodes error -match glob -result {*not a dict*}

puts "measure.test: read_table and column"

test read_table-1.1 {reads names and rows of a wrdata file} -body {
    set table [measure::read_table [file join $cases table_good.dat]]
    lassign [lindex [dict get $table rows] 1] time a b
    list [dict get $table names] [llength [dict get $table rows]] \
        [near $time 1e-6 1e-18] [near $a 1.5 0] [near $b -0.5 0]
} -result {{time v(a) v(b)} 4 ok ok ok}

test read_table-1.2 {keeps both columns of a complex vector} -body {
    set table [measure::read_table [file join $cases table_complex.dat]]
    list [dict get $table names] [lindex [dict get $table rows] 0 2]
} -result {{frequency v(x) v(x) i(vprobe) i(vprobe)} -0.00157078082}

test read_table-1.3 {fails for a text field} -body {
    measure::read_table [file join $cases table_text.dat]
} -returnCodes error -match glob -result {*table_text.dat* line 3*'failed' is not a number}

test read_table-1.4 {fails for a nan field} -body {
    measure::read_table [file join $cases table_nan.dat]
} -returnCodes error -match glob -result {*table_nan.dat* line 3*'nan' is not a number}

test read_table-1.5 {fails for a short row} -body {
    measure::read_table [file join $cases table_short_row.dat]
} -returnCodes error -match glob -result {*table_short_row.dat* line 3 has 2 fields, header has 3}

test read_table-1.6 {fails for a long row} -body {
    measure::read_table [file join $cases table_long_row.dat]
} -returnCodes error -match glob -result {*table_long_row.dat* line 2 has 4 fields, header has 3}

test read_table-1.7 {fails for a header without rows} -body {
    measure::read_table [file join $cases table_header_only.dat]
} -returnCodes error -match glob -result {*table_header_only.dat* has no rows}

test read_table-1.8 {fails for rows without a header} -body {
    measure::read_table [file join $cases table_no_header.dat]
} -returnCodes error -match glob -result {*table_no_header.dat* has no header*}

test read_table-1.9 {fails for an empty file} -body {
    measure::read_table [file join $cases table_empty.dat]
} -returnCodes error -match glob -result {*table_empty.dat* has no header}

test read_table-1.10 {fails for a missing file} -body {
    measure::read_table [file join $cases no_such.dat]
} -returnCodes error -match glob -result {*no_such.dat*not found*}

test column-1.1 {returns one column in order} -body {
    measure::column [measure::read_table [file join $cases table_good.dat]] 2
} -result {-0.25 -0.5 -0.75 -1.0}

test column-1.2 {fails past the last column} -body {
    measure::column [measure::read_table [file join $cases table_good.dat]] 3
} -returnCodes error -match glob -result {*index '3' out of range 0 to 2}

test column-1.3 {fails for a negative index} -body {
    measure::column [measure::read_table [file join $cases table_good.dat]] -1
} -returnCodes error -match glob -result {*index '-1' out of range*}

test column-1.4 {fails for a non-integer index} -body {
    measure::column [measure::read_table [file join $cases table_good.dat]] v(a)
} -returnCodes error -match glob -result {*index 'v(a)' out of range*}

test column-1.5 {fails for something that is not a table} -body {
    measure::column {names {a b}} 0
} -returnCodes error -match glob -result {*not a table*}

puts "measure.test: mim_capacitance"

# Compare with 8 ca (11.03 + dw)^2 worked by hand
test mim_capacitance-1.1 {gives the nominal C_B} -body {
    near_relative [measure::mim_capacitance 2.00e-15 0.15e-6 11.03 11.03 8] 1.9998784e-12 1e-9
} -result ok

test mim_capacitance-1.2 {gives C_B at cap high} -body {
    near_relative [measure::mim_capacitance 2.23e-15 0.245e-6 11.03 11.03 8] 2.26792115e-12 1e-9
} -result ok

test mim_capacitance-1.3 {gives C_B at cap low} -body {
    near_relative [measure::mim_capacitance 1.78e-15 0.055e-6 11.03 11.03 8] 1.749771684e-12 1e-9
} -result ok

test mim_capacitance-1.4 {scales with count and keeps width and length apart} -body {
    near_relative [measure::mim_capacitance 2.00e-15 0.15e-6 20.0 10.0 1] [expr {2.00e-15 * 20.15 * 10.15}] 1e-12
} -result ok

test mim_capacitance-1.5 {fails for a count of zero} -body {
    measure::mim_capacitance 2.00e-15 0.15e-6 11.03 11.03 0
} -returnCodes error -match glob -result {*count '0'*}

test mim_capacitance-1.6 {fails for a fractional count} -body {
    measure::mim_capacitance 2.00e-15 0.15e-6 11.03 11.03 1.5
} -returnCodes error -match glob -result {*count '1.5'*}

test mim_capacitance-1.7 {fails for a side below 10 um} -body {
    measure::mim_capacitance 2.00e-15 0.15e-6 11.03 9.99 8
} -returnCodes error -match glob -result {*below 10 um}

test mim_capacitance-1.8 {fails for a zero ca} -body {
    measure::mim_capacitance 0 0.15e-6 11.03 11.03 8
} -returnCodes error -match glob -result {*ca 0.0 is not positive}

test mim_capacitance-1.9 {fails for a negative ca} -body {
    measure::mim_capacitance -2e-15 0.15e-6 11.03 11.03 8
} -returnCodes error -match glob -result {*is not positive}

test mim_capacitance-1.10 {fails for a text width} -body {
    measure::mim_capacitance 2e-15 0.15e-6 wide 11.03 8
} -returnCodes error -match glob -result {*width: 'wide' is not a number}

puts "measure.test: startup_origin"

test startup_origin-1.1 {gives the ramp end at 1.62 V} -body {
    near_relative [measure::startup_origin 10e-6 1.62] 10e-6 1e-12
} -result ok

test startup_origin-1.2 {gives 9 us at 1.8 V} -body {
    near_relative [measure::startup_origin 10e-6 1.8] 9e-6 1e-12
} -result ok

test startup_origin-1.3 {gives 8.1818 us at 1.98 V} -body {
    near_relative [measure::startup_origin 10e-6 1.98] 8.181818181818e-6 1e-9
} -result ok

test startup_origin-1.4 {clamps to the ramp end below the threshold} -body {
    near_relative [measure::startup_origin 1e-3 1.5] 1e-3 1e-12
} -result ok

test startup_origin-1.5 {takes another threshold} -body {
    near_relative [measure::startup_origin 1e-3 1.8 0.9] 0.5e-3 1e-12
} -result ok

test startup_origin-1.6 {fails for a zero ramp} -body {
    measure::startup_origin 0 1.8
} -returnCodes error -match glob -result {*ramp 0.0 is not positive}

test startup_origin-1.7 {fails for a negative vdd} -body {
    measure::startup_origin 10e-6 -1.8
} -returnCodes error -match glob -result {*vdd -1.8 is not positive}

test startup_origin-1.8 {fails for a missing vdd} -body {
    measure::startup_origin 10e-6 {}
} -returnCodes error -match glob -result {*vdd: '' is not a number}

puts "measure.test: settle_time"

# Expect re-entry at 30 + 10 (0.498495 - 0.49)/(0.5015 - 0.49) us after the undershoot
test settle_time-1.1 {counts from t0 to the last entry into the band} -body {
    lassign [wave_us {0 0 9 0 20 0.55 30 0.49 40 0.5015 100 0.501}] times values
    near_relative [measure::settle_time $times $values 9e-6 0.005 20e-6] 28.386956521739e-6 1e-9
} -result ok

test settle_time-1.2 {takes t0 between samples} -body {
    lassign [wave_us {0 0 9 0 20 0.55 30 0.49 40 0.5015 100 0.501}] times values
    near_relative [measure::settle_time $times $values 8.1818e-6 0.005 20e-6] [expr {37.386956521739e-6 - 8.1818e-6}] 1e-9
} -result ok

# Expect re-entry at 4 + 0.02/0.03 us after a small late undershoot
test settle_time-1.3 {uses the last excursion when the early one is larger} -body {
    lassign [wave_us {0 0 1 1.5 2 1.0 3 1.0 4 0.97 5 1.0 40 1.0}] times values
    near_relative [measure::settle_time $times $values 0 0.01 10e-6] 4.666666666667e-6 1e-9
} -result ok

# Expect re-entry at 4 + 0.49/0.5 us after a big late overshoot
test settle_time-1.4 {uses the last excursion when the late one is larger} -body {
    lassign [wave_us {0 0 1 0.97 2 1.0 3 1.0 4 1.5 5 1.0 40 1.0}] times values
    near_relative [measure::settle_time $times $values 0 0.01 10e-6] 4.98e-6 1e-9
} -result ok

test settle_time-1.5 {bands a negative final value by its magnitude} -body {
    lassign [wave_us {0 0 1 -1.5 2 -1.0 3 -1.0 4 -0.97 5 -1.0 40 -1.0}] times values
    near_relative [measure::settle_time $times $values 0 0.01 10e-6] 4.666666666667e-6 1e-9
} -result ok

test settle_time-1.6 {gives zero inside the band from t0 on} -body {
    lassign [wave_us {0 0 1 1.5 2 1.005 3 0.995 40 1.0}] times values
    measure::settle_time $times $values 2e-6 0.01 10e-6
} -result 0.0

test settle_time-1.7 {fails for a ramp that never settles} -body {
    set pairs {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend pairs $step [expr {0.5 * $step / 100.0}]
    }
    lassign [wave_us $pairs] times values
    measure::settle_time $times $values 9e-6 0.005 20e-6
} -returnCodes error -match glob -result {settle_time: not settled*}

test settle_time-1.8 {fails for an oscillation that never settles} -body {
    set pairs {}
    for {set step 0} {$step <= 2000} {incr step} {
        lappend pairs [expr {$step * 0.1}] [expr {0.5 + 0.05 * sin(2.0 * acos(-1.0) * $step / 100.0)}]
    }
    lassign [wave_us $pairs] times values
    measure::settle_time $times $values 9e-6 0.005 20e-6
} -returnCodes error -match glob -result {settle_time: not settled*}

test settle_time-1.9 {fails for a record shorter than the hold after t0} -body {
    lassign [wave_us {0 0 9 0.5 20 0.5}] times values
    measure::settle_time $times $values 9e-6 0.005 20e-6
} -returnCodes error -match glob -result {settle_time: not settled*shorter than the hold*}

test settle_time-1.10 {fails for an empty time list} -body {
    measure::settle_time {} {} 0 0.005 20e-6
} -returnCodes error -match glob -result {*empty time list}

test settle_time-1.11 {fails for unsorted times} -body {
    measure::settle_time {0 2e-6 1e-6 3e-5} {0 1 1 1} 0 0.005 1e-6
} -returnCodes error -match glob -result {*not strictly increasing at item 2}

test settle_time-1.12 {fails for lists of unequal length} -body {
    measure::settle_time {0 1e-6 2e-6} {0 1} 0 0.005 1e-7
} -returnCodes error -match glob -result {*3 times but 2 values}

test settle_time-1.13 {fails for t0 after the data} -body {
    measure::settle_time {0 1e-6 2e-6} {0 1 1} 3e-6 0.005 0
} -returnCodes error -match glob -result {*t0 3e-*6 outside data*}

test settle_time-1.14 {fails for t0 before the data} -body {
    measure::settle_time {0 1e-6 2e-6} {0 1 1} -1e-6 0.005 0
} -returnCodes error -match glob -result {*t0 -1e-*6 outside data*}

test settle_time-1.15 {fails for a zero final value} -body {
    measure::settle_time {0 1e-6 2e-6} {1 0 0} 0 0.005 0
} -returnCodes error -match glob -result {*final value is zero}

test settle_time-1.16 {fails for a text value} -body {
    measure::settle_time {0 1e-6 2e-6} {1 x 1} 0 0.005 0
} -returnCodes error -match glob -result {*values item 1: 'x' is not a number}

puts "measure.test: window_average and peak_to_peak"

# Sum trapezoids 0.5 x 1.5 + 1 x 2 + 0.5 x 3.5 over 2 s
test window_average-1.1 {averages with interpolated edges} -body {
    near [measure::window_average {0 1 2 3} {0 2 2 8} 0.5 2.5] 2.25 1e-12
} -result ok

test window_average-1.2 {averages the whole record} -body {
    near [measure::window_average {0 1 2 3} {0 2 2 8} 0 3] [expr {(1.0 + 2.0 + 5.0) / 3.0}] 1e-12
} -result ok

test window_average-1.3 {weights unequal steps by time} -body {
    near [measure::window_average {0 1 4} {0 0 3} 0 4] 1.125 1e-12
} -result ok

test window_average-1.4 {fails for swapped edges} -body {
    measure::window_average {0 1 2 3} {0 2 2 8} 2.5 0.5
} -returnCodes error -match glob -result {*empty window*}

test window_average-1.5 {fails for an empty window} -body {
    measure::window_average {0 1 2 3} {0 2 2 8} 1 1
} -returnCodes error -match glob -result {*empty window*}

test window_average-1.6 {fails for a window past the data} -body {
    measure::window_average {0 1 2 3} {0 2 2 8} 1 3.5
} -returnCodes error -match glob -result {*outside data*}

test window_average-1.7 {fails for lists of unequal length} -body {
    measure::window_average {0 1 2 3} {0 2 2} 1 2
} -returnCodes error -match glob -result {*4 times but 3 values}

test window_average-1.8 {fails for a text edge} -body {
    measure::window_average {0 1 2 3} {0 2 2 8} start 2
} -returnCodes error -match glob -result {*window start: 'start' is not a number}

# Expect edge values 5 and 52 around an inner minimum of -3
test peak_to_peak-1.1 {spans inner samples and interpolated edges} -body {
    near [measure::peak_to_peak {0 1 2 3 4} {0 10 -3 4 100} 0.5 3.5] 55.0 1e-12
} -result ok

test peak_to_peak-1.2 {gives the same span in reversed order} -body {
    near [measure::peak_to_peak {0 1 2 3 4} {100 4 -3 10 0} 0.5 3.5] 55.0 1e-12
} -result ok

test peak_to_peak-1.3 {leaves out samples beyond the window} -body {
    near [measure::peak_to_peak {0 1 2 3 4} {-50 1 3 2 50} 1 3] 2.0 1e-12
} -result ok

test peak_to_peak-1.4 {fails for a window before the data} -body {
    measure::peak_to_peak {0 1 2 3 4} {0 10 -3 4 100} -1 3
} -returnCodes error -match glob -result {*outside data*}

test peak_to_peak-1.5 {fails for swapped edges} -body {
    measure::peak_to_peak {0 1 2 3 4} {0 10 -3 4 100} 3 1
} -returnCodes error -match glob -result {*empty window*}

test peak_to_peak-1.6 {fails for a text value} -body {
    measure::peak_to_peak {0 1 2} {0 high 1} 0 2
} -returnCodes error -match glob -result {*'high' is not a number}

puts "measure.test: relative_error_pct and worst_magnitude"

test relative_error_pct-1.1 {gives a positive error above} -body {
    near [measure::relative_error_pct 101.0 100.0] 1.0 1e-12
} -result ok

test relative_error_pct-1.2 {gives a negative error below} -body {
    near [measure::relative_error_pct 99.0 100.0] -1.0 1e-12
} -result ok

test relative_error_pct-1.3 {divides by the expected value} -body {
    near [measure::relative_error_pct 100.0 101.0] [expr {-100.0 / 101.0}] 1e-12
} -result ok

test relative_error_pct-1.4 {fails for a zero expected value} -body {
    measure::relative_error_pct 1.0 0
} -returnCodes error -match glob -result {*expected value is zero}

test relative_error_pct-1.5 {fails for a text value} -body {
    measure::relative_error_pct failed 1.0
} -returnCodes error -match glob -result {*measured: 'failed' is not a number}

test worst_magnitude-1.1 {picks a negative worst in the middle} -body {
    measure::worst_magnitude {1.0 -3.0 2.0}
} -result 3.0

test worst_magnitude-1.2 {picks the worst last} -body {
    measure::worst_magnitude {-1.0 2.0 -3.5}
} -result 3.5

test worst_magnitude-1.3 {picks the worst first} -body {
    measure::worst_magnitude {-3.5 2.0 -1.0}
} -result 3.5

test worst_magnitude-1.4 {fails for an empty list} -body {
    measure::worst_magnitude {}
} -returnCodes error -match glob -result {*empty list}

test worst_magnitude-1.5 {fails for a text item} -body {
    measure::worst_magnitude {1.0 failed}
} -returnCodes error -match glob -result {*item 1: 'failed' is not a number}

puts "measure.test: box_drift_ppm"

# Expect 0.0015 / (0.5001667 x 105) x 1e6
test box_drift_ppm-1.1 {gives the box drift} -body {
    near [measure::box_drift_ppm {-20 27 85} {0.500 0.501 0.4995}] 28.5619 0.001
} -result ok

test box_drift_ppm-1.2 {gives the same drift in reversed order} -body {
    near [measure::box_drift_ppm {85 27 -20} {0.4995 0.501 0.500}] 28.5619 0.001
} -result ok

test box_drift_ppm-1.3 {takes the extremes from anywhere} -body {
    near [measure::box_drift_ppm {27 -20 85 50} {0.501 0.5 0.5 0.4995}] \
        [expr {0.0015 / (0.50012500 * 105.0) * 1e6}] 1e-6
} -result ok

test box_drift_ppm-1.4 {fails for two points} -body {
    measure::box_drift_ppm {-20 85} {0.5 0.501}
} -returnCodes error -match glob -result {*2 points, at least 3 needed}

test box_drift_ppm-1.5 {fails for lists of unequal length} -body {
    measure::box_drift_ppm {-20 27 85} {0.5 0.501}
} -returnCodes error -match glob -result {*3 temperatures but 2 values}

test box_drift_ppm-1.6 {fails for a zero temperature span} -body {
    measure::box_drift_ppm {27 27 27} {0.5 0.501 0.502}
} -returnCodes error -match glob -result {*zero temperature span}

test box_drift_ppm-1.7 {fails for a zero mean} -body {
    measure::box_drift_ppm {-20 27 85} {-0.1 0.0 0.1}
} -returnCodes error -match glob -result {*zero mean}

test box_drift_ppm-1.8 {fails for a text value} -body {
    measure::box_drift_ppm {-20 27 85} {0.5 nan 0.5}
} -returnCodes error -match glob -result {*'nan' is not a number}

puts "measure.test: loop_gain"

test loop_gain-1.1 {returns T of a unilateral model for several k} -body {
    set report {}
    foreach k {0.01 0.1 0.5 0.9 0.99} {
        foreach loop {{1000.0 0.0} {-3.0 4.0} {0.5 -2.0} {1.0 -1e-3}} {
            lassign [measure::loop_gain {*}[probe_data $loop $k]] re im
            set miss [expr {hypot($re - [lindex $loop 0], $im - [lindex $loop 1])}]
            if {$miss > 1e-9 * hypot([lindex $loop 0], [lindex $loop 1])} {
                lappend report "k $k T $loop gave $re $im"
            }
        }
    }
    set report
} -result {}

test loop_gain-1.2 {keeps the sign of T} -body {
    lassign [measure::loop_gain {*}[probe_data {5.0 0.0} 0.3]] positive
    lassign [measure::loop_gain {*}[probe_data {-5.0 0.0} 0.3]] negative
    list [near $positive 5.0 1e-9] [near $negative -5.0 1e-9]
} -result {ok ok}

test loop_gain-1.3 {differs from the voltage ratio alone when loaded} -body {
    lassign [probe_data {10.0 0.0} 0.5] v_re v_im
    set voltage_only [expr {-$v_re / (1.0 + $v_re)}]
    lassign [measure::loop_gain {*}[probe_data {10.0 0.0} 0.5]] re
    list [near $re 10.0 1e-9] [expr {abs($voltage_only - 10.0) > 1.0}]
} -result {ok 1}

test loop_gain-1.4 {fails for a zero probe current} -body {
    measure::loop_gain -0.5 0.0 0.0 0.0
} -returnCodes error -match glob -result {*Ti: division by zero}

test loop_gain-1.5 {fails for a text value} -body {
    measure::loop_gain -0.5 0.0 failed 0.0
} -returnCodes error -match glob -result {*i2_re: 'failed' is not a number}

test loop_gain-1.6 {fails for a missing value} -body {
    measure::loop_gain -0.5 0.0 {} 0.0
} -returnCodes error -match glob -result {*i2_re: '' is not a number}

puts "measure.test: phase_margin"

# Expect |T| = 1 at 786.15 kHz and 180 - 89.93 - 38.17 deg for gain 1000 and poles at 1 kHz and 1 MHz
test phase_margin-1.1 {gives the margin of a two-pole loop} -body {
    set result [measure::phase_margin {*}[pole_loop 1000.0 {1e3 1e6}]]
    list [near [dict get $result pm_deg] 51.90 0.5] \
        [near_relative [dict get $result crossover_hz] 786.15e3 0.01]
} -result {ok ok}

# Expect |T| = 1 at 1 MHz and 180 - 89.94 deg for gain 1000 and a pole at 1 kHz
test phase_margin-1.2 {gives about 90 deg for a one-pole loop} -body {
    set result [measure::phase_margin {*}[pole_loop 1000.0 {1e3}]]
    list [near [dict get $result pm_deg] 90.06 0.5] \
        [near_relative [dict get $result crossover_hz] 1e6 0.01]
} -result {ok ok}

# Expect |T| = 1 at 86.65 kHz and 180 - 89.34 - 83.41 - 40.91 deg for gain 1000 and poles at 1, 10 and 100 kHz
test phase_margin-1.3 {unwraps the phase past -180 deg} -body {
    set result [measure::phase_margin {*}[pole_loop 1000.0 {1e3 1e4 1e5}]]
    list [near [dict get $result pm_deg] -33.66 0.5] \
        [near_relative [dict get $result crossover_hz] 86.645e3 0.01]
} -result {ok ok}

test phase_margin-1.4 {fails for a flipped sign} -body {
    measure::phase_margin {*}[pole_loop -1000.0 {1e3 1e6}]
} -returnCodes error -match glob -result {*positive feedback*}

test phase_margin-1.5 {fails for a loop gain never above 1} -body {
    measure::phase_margin {*}[pole_loop 0.5 {1e3 1e6}]
} -returnCodes error -match glob -result {*never above 1}

test phase_margin-1.6 {fails for a sweep ending above 1} -body {
    measure::phase_margin {*}[pole_loop 1000.0 {1e3 1e6} 1.0 5]
} -returnCodes error -match glob -result {*never falls below 1}

test phase_margin-1.7 {fails for unsorted frequencies} -body {
    measure::phase_margin {10 1000 100} {10 0.1 1} {0 0 0}
} -returnCodes error -match glob -result {*not positive and strictly increasing*}

test phase_margin-1.8 {fails for lists of unequal length} -body {
    measure::phase_margin {10 100 1000} {10 1} {0 0 0}
} -returnCodes error -match glob -result {*3 frequencies but 2 and 3*}

test phase_margin-1.9 {fails for a text value} -body {
    measure::phase_margin {10 100 1000} {10 x 0.1} {0 0 0}
} -returnCodes error -match glob -result {*'x' is not a number}

puts "measure.test: netlist_mim_units and units_capacitance"

test netlist-mim-1.1 {reads the units of one subcircuit only} -body {
    set units [measure::netlist_mim_units [file join $cases post_cells.spice] sc_resistor]
    list [llength $units] [lindex $units 0] [lindex $units 6]
} -result {8 {11.03 11.03 1} {11.03 11.03 1}}

test netlist-mim-1.2 {reads multipliers under m and mult} -body {
    measure::netlist_mim_units [file join $cases netlist_mim_mult.spice] sc_resistor
} -result {{20.0 10.0 2} {10.0 20.0 3}}

test netlist-mim-1.3 {sums units with their multipliers} -body {
    set units [measure::netlist_mim_units [file join $cases netlist_mim_mult.spice] sc_resistor]
    near_relative [measure::units_capacitance 2e-15 0.15e-6 $units] \
        [expr {5 * 2e-15 * 20.15 * 10.15}] 1e-9
} -result ok

test netlist-mim-1.4 {gives the nominal C_B of the drawn array} -body {
    set units [measure::netlist_mim_units [file join $cases post_cells.spice] sc_resistor]
    near_relative [measure::units_capacitance 2e-15 0.15e-6 $units] 1.9998784e-12 1e-7
} -result ok

test netlist-mim-1.5 {fails for a unit without its width} -body {
    measure::netlist_mim_units [file join $cases netlist_mim_no_width.spice] sc_resistor
} -returnCodes error -match glob -result {*without w and l*}

test netlist-mim-1.7 {reads only the units on the top net of a flat core} -body {
    measure::netlist_mim_units [file join $cases netlist_mim_flat.spice] core xsc_top
} -result {{11.03 11.03 1} {11.03 11.03 1} {11.03 11.03 2}}

test netlist-mim-1.8 {fails when no unit has its top plate on the net} -body {
    measure::netlist_mim_units [file join $cases netlist_mim_flat.spice] core xsc_bottom
} -returnCodes error -match glob -result {*no cap_mim_m3_1 unit on 'xsc_bottom'*}

test netlist-mim-1.6 {fails for a subcircuit without MIM units} -body {
    measure::netlist_mim_units [file join $cases netlist_mim_no_units.spice] sc_resistor
} -returnCodes error -match glob -result {*no cap_mim_m3_1 unit*}

test netlist-mim-1.7 {fails for a missing subcircuit} -body {
    measure::netlist_mim_units [file join $cases post_cells.spice] clock_gen
} -returnCodes error -match glob -result {*no subcircuit 'clock_gen'*}

test netlist-mim-1.8 {fails for a missing netlist} -body {
    measure::netlist_mim_units [file join $cases no_such.spice] sc_resistor
} -returnCodes error -match glob -result {*not found*}

puts "measure.test: lone_nets"

test lone-nets-1.1 {finds no lone net in a connected core} -body {
    measure::lone_nets [file join $cases nets_clean.spice] core
} -result {}

test lone-nets-1.2 {finds a mistyped net in each instance and an unused port} -body {
    measure::lone_nets [file join $cases nets_lone.spice] core
} -result {spare x1_inn x2_inn}

test lone-nets-1.3 {fails for a missing top} -body {
    measure::lone_nets [file join $cases nets_clean.spice] hohscal
} -returnCodes error -match glob -result {*no subcircuit 'hohscal'*}

test lone-nets-1.4 {fails for an instance without nets} -body {
    measure::lone_nets [file join $cases nets_garbled.spice] core
} -returnCodes error -match glob -result {*instance without nets*}

test lone-nets-1.5 {fails for a missing netlist} -body {
    measure::lone_nets [file join $cases no_such.spice] core
} -returnCodes error -match glob -result {*not found*}

puts "measure.test: flat_devices and role_devices"

test flat-devices-1.1 {flattens a hierarchical core, elements too, with dotted paths and prefixed nets} -body {
    set subcircuits [measure::read_subcircuits [file join $cases devices_hierarchy.spice]]
    measure::flat_devices $subcircuits core
} -result {{xmirror.xa sky130_fd_pr__pfet_01v8 {xmirror_drain gate vdd vdd}} {xmirror.xb sky130_fd_pr__pfet_01v8 {xmirror_drain gate vdd vdd}} {xmirror.xdiode sky130_fd_pr__pfet_01v8 {gate gate vdd vdd}} {xmirror.xc sky130_fd_pr__pfet_01v8 {iout cascode xmirror_drain vdd}} {xn sky130_fd_pr__nfet_01v8 {cascode cascode vss vss}} {xcap sky130_fd_pr__cap_mim_m3_1 {gate vdd}} {rload {} {iout vss}}}

test flat-devices-1.2 {fails for a missing subcircuit} -body {
    set subcircuits [measure::read_subcircuits [file join $cases devices_hierarchy.spice]]
    measure::flat_devices $subcircuits top
} -returnCodes error -match glob -result {*no subcircuit 'top'*}

test role-devices-1.1 {finds the sources of a role and leaves the diode out} -body {
    set subcircuits [measure::read_subcircuits [file join $cases devices_hierarchy.spice]]
    measure::role_devices [measure::flat_devices $subcircuits core] gate xmirror_drain
} -result {{xmirror.xa sky130_fd_pr__pfet_01v8} {xmirror.xb sky130_fd_pr__pfet_01v8}}

test role-devices-1.2 {takes drain and source in both orders in a flat netlist} -body {
    set subcircuits [measure::read_subcircuits [file join $cases devices_flat.spice]]
    measure::role_devices [measure::flat_devices $subcircuits core] gate xmirror_drain
} -result {{x0 sky130_fd_pr__pfet_01v8} {x1 sky130_fd_pr__pfet_01v8}}

test role-devices-1.3 {fails for a role that matches no device} -body {
    set subcircuits [measure::read_subcircuits [file join $cases devices_flat.spice]]
    measure::role_devices [measure::flat_devices $subcircuits core] cascode iout_missing
} -returnCodes error -match glob -result {*no MOSFET with gate 'cascode' on 'iout_missing'*}


puts "measure.test: window_means and first_rise"

# Build a 2 MHz square wave from 0 to 2 on a 10 ns grid, with 1 ns edges
proc square_wave {stop_us} {
    set times {}
    set values {}
    set time 0.0
    for {set step 0} {$step <= round($stop_us * 100)} {incr step} {
        set time [expr {$step * 1e-8}]
        set phase [expr {fmod($time, 5e-7)}]
        lappend times $time
        lappend values [expr {$phase < 2.5e-7 ? 2.0 : 0.0}]
    }
    return [list $times $values]
}

test measure-window-means-1.1 {averages a square wave over whole periods} -body {
    lassign [square_wave 10] times values
    lassign [measure::window_means $times $values 1e-6 0.0 1e-5] centres means
    list [llength $means] [near [lindex $centres 0] 5e-7 1e-12] \
        [near [tcl::mathfunc::min {*}$means] 1.0 0.03] [near [tcl::mathfunc::max {*}$means] 1.0 0.03]
} -result {10 ok ok ok}

test measure-window-means-1.2 {follows a ramp window by window} -body {
    lassign [wave_us {0 0 10 10}] times values
    lassign [measure::window_means $times $values 2e-6 0.0 [lindex $times end]] centres means
    list [near [lindex $means 0] 1.0 1e-9] [near [lindex $means end] 9.0 1e-9]
} -result {ok ok}

test measure-window-means-1.3 {fails for a span outside the data} -body {
    lassign [wave_us {0 0 10 10}] times values
    measure::window_means $times $values 1e-6 0.0 20e-6
} -returnCodes error -match glob -result {*outside data*}

test measure-window-means-1.4 {fails for a garbled value} -body {
    measure::window_means {0 1e-6 2e-6} {0 one 2} 1e-6 0.0 2e-6
} -returnCodes error -match glob -result {*one*}

test measure-first-rise-1.1 {finds a rise through half the reference} -body {
    lassign [wave_us {0 0 10 0 11 1.8 20 1.8}] times values
    near [measure::first_rise $times $values {1.8 1.8 1.8 1.8} 0.5] 10.5e-6 1e-12
} -result ok

test measure-first-rise-1.2 {ignores a falling edge} -body {
    lassign [wave_us {0 1.8 1 0 10 0 12 1.8}] times values
    near [measure::first_rise $times $values {1.8 1.8 1.8 1.8} 0.5] 11e-6 1e-12
} -result ok

test measure-first-rise-1.3 {fails for a waveform that never rises} -body {
    lassign [wave_us {0 0 10 0.5}] times values
    measure::first_rise $times $values {1.8 1.8} 0.5
} -returnCodes error -match glob -result {*never rises*}

puts "measure.test: net_capacitance and spice_value"

test measure-spice-value-1.1 {reads plain and suffixed values} -body {
    list [measure::spice_value 8e-16 v] [format %.3g [measure::spice_value 0.2f v]] \
        [format %.3g [measure::spice_value 2.5Meg v]] [format %.3g [measure::spice_value 3m v]]
} -result {8e-16 2e-16 2.5e+06 0.003}

test measure-net-capacitance-1.1 {sums the capacitors on one net of one subcircuit} -body {
    format %.4g [measure::net_capacitance [file join $cases netlist_top_plate.spice] core xsc_top]
} -result 3.1e-14

test measure-net-capacitance-1.2 {fails for a garbled value} -body {
    measure::net_capacitance [file join $cases netlist_top_plate_garbled.spice] core xsc_top
} -returnCodes error -match glob -result {*two*}

test measure-net-capacitance-1.3 {fails for a missing subcircuit} -body {
    measure::net_capacitance [file join $cases netlist_top_plate.spice] sc_resistor xsc_top
} -returnCodes error -match glob -result {*no subcircuit sc_resistor*}

cleanupTests
