# Hohscal measurement library

package require Tcl 8.6

namespace eval measure {
    namespace export read_log log_value read_table column mim_capacitance \
        startup_origin settle_time window_average peak_to_peak \
        relative_error_pct worst_magnitude box_drift_ppm loop_gain phase_margin \
        netlist_mim_units units_capacitance read_subcircuits net_connections lone_nets \
        flat_devices role_devices

    # Match a plain decimal number, no inf, nan or hex.
    # Tcl's string is double accepts nan, inf and 0x10, so fields are checked
    # against this pattern instead.
    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Fail with a message
proc measure::fail {message} {
    return -code error -level 2 $message
}

# Read a whole file, naming the caller in the error
proc measure::read_text {caller what path} {
    if {![file isfile $path]} {
        fail "$caller: $what '$path' not found"
    }
    if {[catch {open $path r} channel]} {
        fail "$caller: cannot read $what '$path': $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Test one field for a plain number
proc measure::is_number {text} {
    variable number_pattern
    return [regexp "^${number_pattern}\$" $text]
}

# Convert one field to a double
proc measure::to_double {text what} {
    if {![is_number $text]} {
        fail "$what: '$text' is not a number"
    }

    # Reject values that overflow a double
    if {[catch {expr {double($text)}} value]} {
        fail "$what: '$text' is out of range"
    }
    return $value
}

# Convert a list to doubles
proc measure::to_doubles {values what} {
    if {[catch {llength $values}]} {
        fail "$what: not a list"
    }

    set result {}
    set index 0
    foreach value $values {
        lappend result [to_double $value "$what item $index"]
        incr index
    }
    return $result
}

# Check a strictly increasing scale
proc measure::check_scale {times values what} {
    set times [to_doubles $times "$what times"]
    set values [to_doubles $values "$what values"]

    # Compare lengths
    if {[llength $times] == 0} {
        fail "$what: empty time list"
    }
    if {[llength $times] != [llength $values]} {
        fail "$what: [llength $times] times but [llength $values] values"
    }

    # Require strictly increasing times
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] <= [lindex $times [expr {$index - 1}]]} {
            fail "$what: times not strictly increasing at item $index"
        }
    }
    return [list $times $values]
}

# Interpolate a value at one time
proc measure::value_at {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$time >= [lindex $times $last]} {
        return [lindex $values $last]
    }

    # Find the segment by bisection
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }

    # Interpolate inside the segment
    set time_low [lindex $times $low]
    set time_high [lindex $times $high]
    set value_low [lindex $values $low]
    set value_high [lindex $values $high]
    return [expr {$value_low + ($value_high - $value_low) * ($time - $time_low) / ($time_high - $time_low)}]
}

# Cut a waveform to a window
proc measure::window {times values t_start t_end what} {
    lassign [check_scale $times $values $what] times values
    set t_start [to_double $t_start "$what window start"]
    set t_end [to_double $t_end "$what window end"]

    # Check the window against the data
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t_end <= $t_start} {
        fail "$what: empty window $t_start to $t_end"
    }
    if {$t_start < $first || $t_end > $last} {
        fail "$what: window $t_start to $t_end outside data $first to $last"
    }

    # Collect edges and inner samples
    set window_times [list $t_start]
    set window_values [list [value_at $times $values $t_start]]
    foreach time $times value $values {
        if {$time > $t_start && $time < $t_end} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    lappend window_times $t_end
    lappend window_values [value_at $times $values $t_end]
    return [list $window_times $window_values]
}

# Read name = number lines of an ngspice log
proc measure::read_log {path} {
    variable number_pattern

    set text [read_text read_log "log file" $path]

    # Take the first number after the sign
    set pattern "^\\s*(\\w+)\\s*=\\s*(${number_pattern})(?:\\s|\$)"
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp $pattern $line -> name number]} {
            continue
        }
        set value [to_double $number "read_log: '$path' name '$name'"]

        # Keep every distinct value of a name printed again.
        # A failed .meas can reprint an earlier run's value, so log_value
        # refuses a name that holds two values.
        if {![dict exists $result $name]} {
            dict set result $name $value
        } elseif {$value ni [dict get $result $name]} {
            dict lappend result $name $value
        }
    }
    return $result
}

# Return one value of a log
proc measure::log_value {logdict name} {
    if {[catch {dict size $logdict}]} {
        fail "log_value: log is not a dict"
    }
    if {![dict exists $logdict $name]} {
        fail "log_value: name '$name' not found in the log"
    }

    # Refuse a name printed with different values
    set values [dict get $logdict $name]
    if {[llength $values] != 1} {
        fail "log_value: name '$name' printed with different values: $values"
    }
    return [lindex $values 0]
}

# Read a wrdata table with a header line
proc measure::read_table {path} {
    set text [read_text read_table "table file" $path]

    set names {}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -inline -all {\S+} $line]

        # Skip blank lines
        if {[llength $fields] == 0} {
            continue
        }

        # Take the first line as the header
        if {[llength $names] == 0} {
            foreach field $fields {
                if {[is_number $field]} {
                    fail "read_table: '$path' line $line_number has no header of column names"
                }
            }
            set names $fields
            continue
        }

        # Check the row length and its numbers
        if {[llength $fields] != [llength $names]} {
            fail "read_table: '$path' line $line_number has [llength $fields] fields, header has [llength $names]"
        }
        lappend rows [to_doubles $fields "read_table: '$path' line $line_number"]
    }

    # Refuse an empty table
    if {[llength $names] == 0} {
        fail "read_table: '$path' has no header"
    }
    if {[llength $rows] == 0} {
        fail "read_table: '$path' has no rows"
    }
    return [dict create names $names rows $rows]
}

# Return one column of a table
proc measure::column {table index} {
    if {[catch {dict get $table names} names] || [catch {dict get $table rows} rows]} {
        fail "column: not a table"
    }
    if {![string is integer -strict $index] || $index < 0 || $index >= [llength $names]} {
        fail "column: index '$index' out of range 0 to [expr {[llength $names] - 1}]"
    }

    set result {}
    foreach row $rows {
        lappend result [lindex $row $index]
    }
    return $result
}

# Return the capacitance of cap_mim_m3_1 units
proc measure::mim_capacitance {ca dw width length count} {
    set ca [to_double $ca "mim_capacitance ca"]
    set dw [to_double $dw "mim_capacitance dw"]
    set width [to_double $width "mim_capacitance width"]
    set length [to_double $length "mim_capacitance length"]

    # Check the product's rules
    if {![string is integer -strict $count] || $count < 1} {
        fail "mim_capacitance: count '$count' is not a whole number of at least 1"
    }
    if {$width < 10.0 || $length < 10.0} {
        fail "mim_capacitance: side $width x $length um below 10 um"
    }
    if {$ca <= 0.0} {
        fail "mim_capacitance: ca $ca is not positive"
    }

    # Grow each side by dw, given in m
    set effective_width [expr {$width + $dw * 1e6}]
    set effective_length [expr {$length + $dw * 1e6}]
    return [expr {$count * $ca * $effective_width * $effective_length}]
}

# List the cap_mim_m3_1 units of one subcircuit
# Each unit comes back as {width length count}, read from the netlist that
# was simulated, so the reference follows the drawn array. With a top net,
# only units whose first terminal (the top plate) is that net count, which
# finds C_B in the flat netlist of the extracted core.
proc measure::netlist_mim_units {path subckt {top_net ""}} {
    set text [read_text netlist_mim_units netlist $path]

    # Join continuation lines
    regsub -all {\n\+} $text { } text

    set inside 0
    set found 0
    set units {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }

        # Track the wanted subcircuit
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $subckt]}]
            incr found $inside
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [lsearch -exact $words sky130_fd_pr__cap_mim_m3_1] < 0} {
            continue
        }
        if {$top_net ne "" && [lindex $words 1] ne [string tolower $top_net]} {
            continue
        }

        # Read w, l and an optional m or mult
        set size [dict create m 1]
        foreach word $words {
            if {[regexp {^(w|l|m|mult)=(.*)$} $word -> key value]} {
                if {$key eq "mult"} {
                    set key m
                }
                dict set size $key $value
            }
        }
        if {![dict exists $size w] || ![dict exists $size l]} {
            fail "netlist_mim_units: unit without w and l in '$line'"
        }
        lappend units [list \
            [to_double [dict get $size w] "netlist_mim_units w"] \
            [to_double [dict get $size l] "netlist_mim_units l"] \
            [dict get $size m]]
    }

    if {$found == 0} {
        fail "netlist_mim_units: no subcircuit '$subckt' in '$path'"
    }
    if {[llength $units] == 0 && $top_net ne ""} {
        fail "netlist_mim_units: no cap_mim_m3_1 unit on '$top_net' in '$subckt'"
    }
    if {[llength $units] == 0} {
        fail "netlist_mim_units: no cap_mim_m3_1 unit in '$subckt'"
    }
    return $units
}

# Return the capacitance of a list of units
proc measure::units_capacitance {ca dw units} {
    set total 0.0
    foreach unit $units {
        lassign $unit width length count
        set total [expr {$total + [mim_capacitance $ca $dw $width $length $count]}]
    }
    return $total
}

# Read the subcircuits of a netlist as name -> {ports instances}
# Each instance is its list of nets; kit devices and elements count as leaves.
proc measure::read_subcircuits {path} {
    set text [read_text read_subcircuits netlist $path]
    regsub -all {\n\+} $text { } text

    set subcircuits [dict create]
    set current ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] in {* $ .}} {
            if {[lindex $words 0] eq ".subckt"} {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                dict set subcircuits $current [list $ports {}]
            } elseif {[lindex $words 0] eq ".ends"} {
                set current ""
            }
            continue
        }
        if {$current eq ""} {
            continue
        }

        # Drop a trailing comment
        set cut [lsearch -exact $words {$}]
        if {$cut >= 0} {
            set words [lrange $words 0 [expr {$cut - 1}]]
        }

        # Take nets by element kind
        set kind [string index [lindex $words 0] 0]
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend plain $word
        }
        switch -- $kind {
            x {
                if {[llength $plain] < 2} {
                    fail "read_subcircuits: instance without nets in '$line'"
                }
                set entry [list [lindex $plain end] [lrange $plain 0 end-1] [lindex $words 0]]
            }
            c - r - l - v - i - d {
                if {[llength $plain] < 2} {
                    fail "read_subcircuits: element without two nets in '$line'"
                }
                set entry [list {} [lrange $plain 0 1] [lindex $words 0]]
            }
            m {
                if {[llength $plain] < 5} {
                    fail "read_subcircuits: transistor without four nets in '$line'"
                }
                set entry [list {} [lrange $plain 0 3] [lindex $words 0]]
            }
            default {
                fail "read_subcircuits: unknown element in '$line'"
            }
        }
        lassign [dict get $subcircuits $current] ports instances
        lappend instances $entry
        dict set subcircuits $current [list $ports $instances]
    }
    return $subcircuits
}

# Name an instance's nets as seen from the top
proc measure::outer_nets {nets prefix mapping} {
    set outer {}
    foreach net $nets {
        if {[dict exists $mapping $net]} {
            lappend outer [dict get $mapping $net]
        } elseif {$net in {0 gnd}} {
            lappend outer 0
        } else {
            lappend outer $prefix$net
        }
    }
    return $outer
}

# Map a child subcircuit's ports to the nets it is given
proc measure::port_mapping {subcircuits child outer caller} {
    set child_ports [lindex [dict get $subcircuits $child] 0]
    if {[llength $child_ports] != [llength $outer]} {
        fail "$caller: $child has [llength $child_ports] ports, [llength $outer] given"
    }
    set mapping {}
    foreach port $child_ports net $outer {
        dict set mapping $port $net
    }
    return $mapping
}

# Count the connections of every net below one subcircuit, flattened
proc measure::net_connections {subcircuits name {mapping {}}} {
    set counts {}
    foreach leaf [flat_devices $subcircuits $name "" "" $mapping] {
        foreach net [lindex $leaf 2] {
            dict incr counts $net
        }
    }
    return $counts
}

# List the kit devices and elements below one subcircuit, flattened
# Each entry is {path model nets}, with an empty model for an element. The
# path joins instance names with dots, as ngspice names the device, and inner
# nets take the instance's name and an underscore as prefix, as the extracted
# core names them.
proc measure::flat_devices {subcircuits name {prefix ""} {path_prefix ""} {mapping {}}} {
    if {![dict exists $subcircuits $name]} {
        fail "flat_devices: no subcircuit '$name'"
    }
    set devices {}
    lassign [dict get $subcircuits $name] ports instances
    foreach entry $instances {
        lassign $entry child nets instance

        set outer [outer_nets $nets $prefix $mapping]

        # Descend into subcircuits of the netlist, keep kit devices
        if {$child ne "" && [dict exists $subcircuits $child]} {
            set child_mapping [port_mapping $subcircuits $child $outer flat_devices]
            lappend devices {*}[flat_devices $subcircuits $child \
                "$prefix${instance}_" "$path_prefix$instance." $child_mapping]
            continue
        }
        lappend devices [list $path_prefix$instance $child $outer]
    }
    return $devices
}

# Pick the MOSFETs of one role by their gate and one channel terminal
# A drawn device may have drain and source exchanged, so either terminal
# counts. Diode-connected devices are left out, and a role that matches no
# device fails.
proc measure::role_devices {devices gate terminal} {
    set found {}
    foreach device $devices {
        lassign $device path model nets
        if {![string match *fet* $model] || [llength $nets] != 4} {
            continue
        }
        lassign $nets drain device_gate source
        if {$device_gate ne $gate || $drain eq $gate || $source eq $gate} {
            continue
        }
        if {$drain eq $terminal || $source eq $terminal} {
            lappend found [list $path $model]
        }
    }
    if {[llength $found] == 0} {
        fail "role_devices: no MOSFET with gate '$gate' on '$terminal'"
    }
    return $found
}

# List the nets below a subcircuit that reach only one device terminal
proc measure::lone_nets {path top} {
    set subcircuits [read_subcircuits $path]
    if {![dict exists $subcircuits $top]} {
        fail "lone_nets: no subcircuit '$top' in '$path'"
    }

    # Count each port once more for the level above
    set ports [lindex [dict get $subcircuits $top] 0]
    set mapping {}
    foreach port $ports {
        dict set mapping $port $port
    }
    set counts [net_connections $subcircuits $top $mapping]
    foreach port $ports {
        dict incr counts $port
    }

    set lone {}
    dict for {net count} $counts {
        if {$count < 2} {
            lappend lone $net
        }
    }
    return [lsort $lone]
}

# Return the time a linear supply ramp crosses the threshold
proc measure::startup_origin {ramp vdd {threshold 1.62}} {
    set ramp [to_double $ramp "startup_origin ramp"]
    set vdd [to_double $vdd "startup_origin vdd"]
    set threshold [to_double $threshold "startup_origin threshold"]
    if {$ramp <= 0.0} {
        fail "startup_origin: ramp $ramp is not positive"
    }
    if {$vdd <= 0.0} {
        fail "startup_origin: vdd $vdd is not positive"
    }
    return [expr {$ramp * min(1.0, $threshold / $vdd)}]
}

# Return the settling time from t0 into a band around the final value
proc measure::settle_time {times values t0 tolerance hold} {
    lassign [check_scale $times $values settle_time] times values
    set t0 [to_double $t0 "settle_time t0"]
    set tolerance [to_double $tolerance "settle_time tolerance"]
    set hold [to_double $hold "settle_time hold"]

    # Check the arguments
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t0 < $first || $t0 > $last} {
        fail "settle_time: t0 $t0 outside data $first to $last"
    }
    if {$tolerance <= 0.0} {
        fail "settle_time: tolerance $tolerance is not positive"
    }
    if {$hold < 0.0} {
        fail "settle_time: hold $hold is negative"
    }

    # Refuse a record too short to judge
    if {$last - $t0 < $hold} {
        fail "settle_time: not settled, data after t0 $t0 is shorter than the hold $hold"
    }
    set final [lindex $values end]
    if {$final == 0.0} {
        fail "settle_time: final value is zero"
    }
    set band [expr {$tolerance * abs($final)}]

    # Start the waveform at t0
    set start_value [value_at $times $values $t0]
    set wave_times [list $t0]
    set wave_values [list $start_value]
    foreach time $times value $values {
        if {$time > $t0} {
            lappend wave_times $time
            lappend wave_values $value
        }
    }

    # Find the last sample outside the band
    set outside -1
    for {set index [expr {[llength $wave_values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $wave_values $index] - $final) > $band} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        return 0.0
    }

    # Interpolate the last entry into the band
    set time_out [lindex $wave_times $outside]
    set value_out [lindex $wave_values $outside]
    set time_in [lindex $wave_times [expr {$outside + 1}]]
    set value_in [lindex $wave_values [expr {$outside + 1}]]
    if {$value_out > $final} {
        set edge [expr {$final + $band}]
    } else {
        set edge [expr {$final - $band}]
    }
    set crossing [expr {$time_out + ($edge - $value_out) / ($value_in - $value_out) * ($time_in - $time_out)}]

    # Refuse a waveform still moving near its end.
    # A ramp or an oscillation enters the band just before the last sample,
    # so the hold turns it into an error.
    if {$last - $crossing < $hold} {
        fail "settle_time: not settled, last entry into the band at $crossing is less than $hold before the end at $last"
    }
    return [expr {$crossing - $t0}]
}

# Return the trapezoid average over a window
proc measure::window_average {times values t_start t_end} {
    lassign [window $times $values $t_start $t_end window_average] \
        window_times window_values

    set area 0.0
    for {set index 1} {$index < [llength $window_times]} {incr index} {
        set previous [expr {$index - 1}]
        set width [expr {[lindex $window_times $index] - [lindex $window_times $previous]}]
        set height [expr {([lindex $window_values $index] + [lindex $window_values $previous]) / 2.0}]
        set area [expr {$area + $width * $height}]
    }
    return [expr {$area / ([lindex $window_times end] - [lindex $window_times 0])}]
}

# Convert a SPICE value with an optional scale suffix
proc measure::spice_value {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    foreach {suffix scale} $scales {
        if {[string match *$suffix $lower]} {
            set number [string range $lower 0 end-[string length $suffix]]
            if {[is_number $number]} {
                return [expr {$number * $scale}]
            }
        }
    }
    return [to_double $text $what]
}

# Sum the plain capacitors on one net of a subcircuit
# Only C elements count, so the MIM devices of C_B itself are left out.
proc measure::net_capacitance {path subckt net} {
    set text [read_text net_capacitance netlist $path]

    set inside 0
    set found 0
    set total 0.0
    foreach line [split $text \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $subckt}]
            if {$inside} {
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "c"} {
            continue
        }
        if {[llength $fields] < 4} {
            fail "net_capacitance: capacitor line '$line' has no value"
        }
        if {$net in [lrange $fields 1 2]} {
            set total [expr {$total + [spice_value [lindex $fields 3] "net_capacitance [lindex $fields 0]"]}]
        }
    }
    if {!$found} {
        fail "net_capacitance: no subcircuit $subckt in '$path'"
    }
    return $total
}

# Return the loop gain of every row of a double-injection table
# The table holds the frequency and two complex vectors, the voltage and the
# current runs' probe readings, as the loop benches write them.
proc measure::table_loop_gain {table what} {
    set names [dict get $table names]
    if {[llength $names] != 5 || [lindex $names 1] ne [lindex $names 2]
            || [lindex $names 3] ne [lindex $names 4]} {
        fail "$what columns ($names) are not a frequency and two complex vectors"
    }
    set t_re {}
    set t_im {}
    foreach row [dict get $table rows] {
        lassign $row frequency v_re v_im i_re i_im
        lassign [loop_gain $v_re $v_im $i_re $i_im] re im
        lappend t_re $re
        lappend t_im $im
    }
    return [list $t_re $t_im]
}

# Return the averages of consecutive windows of one width
# Each window's average is a trapezoid integral, with samples interpolated at
# the window edges, so a width of whole clock periods removes the ripple.
proc measure::window_means {times values width t_start t_end} {
    lassign [check_scale $times $values window_means] times values
    set width [to_double $width "window_means width"]
    set t_start [to_double $t_start "window_means start"]
    set t_end [to_double $t_end "window_means end"]
    if {$width <= 0.0} {
        fail "window_means: width $width is not positive"
    }
    if {$t_start < [lindex $times 0] || $t_end > [lindex $times end]} {
        fail "window_means: span $t_start to $t_end outside data [lindex $times 0] to [lindex $times end]"
    }
    set count [expr {int(floor(($t_end - $t_start) / $width + 1e-9))}]
    if {$count < 1} {
        fail "window_means: span $t_start to $t_end is shorter than one window of $width"
    }

    # Integrate segment by segment, split at window edges
    set areas [lrepeat $count 0.0]
    for {set index 1} {$index < [llength $times]} {incr index} {
        set time_a [lindex $times [expr {$index - 1}]]
        set time_b [lindex $times $index]
        set value_a [lindex $values [expr {$index - 1}]]
        set value_b [lindex $values $index]
        set low [expr {max($time_a, $t_start)}]
        set high [expr {min($time_b, $t_start + $count * $width)}]
        while {$low < $high} {
            set window [expr {min($count - 1, int(floor(($low - $t_start) / $width)))}]
            set edge [expr {min($high, $t_start + ($window + 1) * $width)}]

            # Step past an edge that rounding put at or below the start
            if {$edge <= $low} {
                incr window
                if {$window >= $count} {
                    break
                }
                set edge [expr {min($high, $t_start + ($window + 1) * $width)}]
            }
            set slope [expr {($value_b - $value_a) / ($time_b - $time_a)}]
            set height_low [expr {$value_a + $slope * ($low - $time_a)}]
            set height_high [expr {$value_a + $slope * ($edge - $time_a)}]
            lset areas $window [expr {[lindex $areas $window] + ($edge - $low) * ($height_low + $height_high) / 2.0}]
            set low $edge
        }
    }

    # Return window centres and averages
    set centres {}
    set means {}
    for {set window 0} {$window < $count} {incr window} {
        lappend centres [expr {$t_start + ($window + 0.5) * $width}]
        lappend means [expr {[lindex $areas $window] / $width}]
    }
    return [list $centres $means]
}

# Return the first time a waveform rises through a fraction of a reference
proc measure::first_rise {times values references fraction} {
    lassign [check_scale $times $values first_rise] times values
    set references [to_doubles $references "first_rise references"]
    set fraction [to_double $fraction "first_rise fraction"]
    if {[llength $references] != [llength $times]} {
        fail "first_rise: [llength $times] times but [llength $references] references"
    }
    set previous ""
    foreach time $times value $values reference $references {
        set level [expr {$value - $fraction * $reference}]
        if {$previous ne "" && $previous < 0.0 && $level >= 0.0} {
            return [expr {$previous_time + (0.0 - $previous) / ($level - $previous) * ($time - $previous_time)}]
        }
        set previous $level
        set previous_time $time
    }
    fail "first_rise: the waveform never rises through $fraction of its reference"
}

# Return max minus min over a window
proc measure::peak_to_peak {times values t_start t_end} {
    lassign [window $times $values $t_start $t_end peak_to_peak] \
        window_times window_values

    set low [tcl::mathfunc::min {*}$window_values]
    set high [tcl::mathfunc::max {*}$window_values]
    return [expr {$high - $low}]
}

# Return the error against an expected value in percent
proc measure::relative_error_pct {measured expected} {
    set measured [to_double $measured "relative_error_pct measured"]
    set expected [to_double $expected "relative_error_pct expected"]
    if {$expected == 0.0} {
        fail "relative_error_pct: expected value is zero"
    }
    return [expr {100.0 * ($measured / $expected - 1.0)}]
}

# Return the largest magnitude of a list
proc measure::worst_magnitude {values} {
    set values [to_doubles $values "worst_magnitude"]
    if {[llength $values] == 0} {
        fail "worst_magnitude: empty list"
    }

    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Return the box-method drift in ppm/C
proc measure::box_drift_ppm {temperatures values} {
    set temperatures [to_doubles $temperatures "box_drift_ppm temperatures"]
    set values [to_doubles $values "box_drift_ppm values"]

    # Check the points
    if {[llength $temperatures] != [llength $values]} {
        fail "box_drift_ppm: [llength $temperatures] temperatures but [llength $values] values"
    }
    if {[llength $values] < 3} {
        fail "box_drift_ppm: [llength $values] points, at least 3 needed"
    }
    set span [expr {[tcl::mathfunc::max {*}$temperatures] - [tcl::mathfunc::min {*}$temperatures]}]
    if {$span == 0.0} {
        fail "box_drift_ppm: zero temperature span"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean == 0.0} {
        fail "box_drift_ppm: zero mean"
    }

    # Divide the spread by mean and span
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$spread / ($mean * $span) * 1e6}]
}

# Divide two complex numbers
proc measure::complex_divide {a_re a_im b_re b_im what} {
    set denominator [expr {$b_re * $b_re + $b_im * $b_im}]
    if {$denominator == 0.0} {
        fail "$what: division by zero"
    }
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $denominator}] \
                 [expr {($a_im * $b_re - $a_re * $b_im) / $denominator}]]
}

# Return the loop gain of a double-injection probe
proc measure::loop_gain {v1x_re v1x_im i2_re i2_im} {
    set v_re [to_double $v1x_re "loop_gain v1x_re"]
    set v_im [to_double $v1x_im "loop_gain v1x_im"]
    set i_re [to_double $i2_re "loop_gain i2_re"]
    set i_im [to_double $i2_im "loop_gain i2_im"]

    # Form the voltage ratio Tv = -v1x / (1 + v1x)
    lassign [complex_divide [expr {-$v_re}] [expr {-$v_im}] \
        [expr {1.0 + $v_re}] $v_im "loop_gain Tv"] tv_re tv_im

    # Form the current ratio Ti = (1 + i2) / -i2
    lassign [complex_divide [expr {1.0 + $i_re}] $i_im \
        [expr {-$i_re}] [expr {-$i_im}] "loop_gain Ti"] ti_re ti_im

    # Combine them, T = (Tv Ti - 1) / (Tv + Ti + 2)
    set numerator_re [expr {$tv_re * $ti_re - $tv_im * $ti_im - 1.0}]
    set numerator_im [expr {$tv_re * $ti_im + $tv_im * $ti_re}]
    set denominator_re [expr {$tv_re + $ti_re + 2.0}]
    set denominator_im [expr {$tv_im + $ti_im}]
    return [complex_divide $numerator_re $numerator_im \
        $denominator_re $denominator_im "loop_gain T"]
}

# Return crossover and phase margin of a loop gain
proc measure::phase_margin {frequencies t_re t_im} {
    set frequencies [to_doubles $frequencies "phase_margin frequencies"]
    set t_re [to_doubles $t_re "phase_margin t_re"]
    set t_im [to_doubles $t_im "phase_margin t_im"]

    # Check the lists
    set count [llength $frequencies]
    if {$count < 2} {
        fail "phase_margin: $count frequencies, at least 2 needed"
    }
    if {[llength $t_re] != $count || [llength $t_im] != $count} {
        fail "phase_margin: $count frequencies but [llength $t_re] and [llength $t_im] gain values"
    }
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            fail "phase_margin: frequencies not positive and strictly increasing at $frequency"
        }
        set previous $frequency
    }

    # Unwrap the phase from the lowest frequency
    set pi [expr {acos(-1.0)}]
    set gains_db {}
    set phases {}
    foreach re $t_re im $t_im {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            fail "phase_margin: zero loop gain"
        }
        lappend gains_db [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {[llength $phases] > 0} {
            set step [expr {$phase - [lindex $phases end]}]
            set phase [expr {$phase - 360.0 * round($step / 360.0)}]
        }
        lappend phases $phase
    }

    # Refuse positive feedback
    if {abs([lindex $phases 0]) > 90.0} {
        fail "phase_margin: phase [lindex $phases 0] deg at the lowest frequency, positive feedback or a wrong sign"
    }

    # Find where the gain first falls through 0 dB
    if {[tcl::mathfunc::max {*}$gains_db] <= 0.0} {
        fail "phase_margin: loop gain never above 1"
    }
    set crossing -1
    for {set index 0} {$index < $count - 1} {incr index} {
        if {[lindex $gains_db $index] > 0.0 && [lindex $gains_db [expr {$index + 1}]] <= 0.0} {
            set crossing $index
            break
        }
    }
    if {$crossing < 0} {
        fail "phase_margin: loop gain never falls below 1"
    }

    # Interpolate in log frequency and dB
    set next [expr {$crossing + 1}]
    set gain_before [lindex $gains_db $crossing]
    set gain_after [lindex $gains_db $next]
    set fraction [expr {$gain_before / ($gain_before - $gain_after)}]
    set log_before [expr {log10([lindex $frequencies $crossing])}]
    set log_after [expr {log10([lindex $frequencies $next])}]
    set crossover [expr {10.0 ** ($log_before + $fraction * ($log_after - $log_before))}]
    set phase_before [lindex $phases $crossing]
    set phase_after [lindex $phases $next]
    set phase [expr {$phase_before + $fraction * ($phase_after - $phase_before)}]
    return [dict create crossover_hz $crossover pm_deg [expr {180.0 + $phase}]]
}

package provide measure 1.0
