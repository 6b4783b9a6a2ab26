# Hohscal datasheet plots

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/hohscal.toml
    variable limits signoff/hohscal.limits.toml
    variable out build/plots
    variable corners {tt slow_cold fast_hot}
    variable unit_rates {2e6 5e6 10e6 15e6 20e6}
    variable loop_rates {2e6 20e6}
    variable ramp 1e-5

    # Two simulations at a time, each on one thread
    variable jobs 2
}

# Report progress
proc plots::say {text} {
    puts "plots: $text"
    flush stdout
}

# Fail with a message
proc plots::fail {message} {
    return -code error -level 2 $message
}

# Read named figures of a log, refusing garbled and repeated lines
# measure::read_log passes over a line whose value is not a number, so a
# garbled figure would read as a missing one. Each line that starts with a
# wanted name and an equals sign must therefore hold a plain number.
proc plots::log_figures {path names} {
    set text [measure::read_text plots file $path]
    set figures [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![measure::is_number $value]} {
            fail "'$path' line $line_number: garbled figure line '[string trim $line]'"
        }
        set value [expr {double($value)}]
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            fail "'$path' line $line_number: $name printed again with another value"
        }
        dict set figures $name $value
    }

    # Require every wanted name
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "'$path': no figure '$name'"
        }
    }
    return $figures
}

# Read the process, supply and temperature from the header of a run.sp
proc plots::run_header {path} {
    set text [measure::read_text plots file $path]
    set first [lindex [split $text \n] 0]
    if {![regexp {^\* run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C} $first -> process vdd temp]} {
        fail "'$path': first line '$first' is not a run header"
    }
    return [dict create process $process vdd $vdd temp $temp]
}

# Read the corners of a limits file as name -> {process vdd temp}
proc plots::corner_table {path} {
    set text [measure::read_text plots file $path]
    set table [dict create]
    set blocks [lrange [split [string map {[[corner]] \x01} $text] \x01] 1 end]
    foreach block $blocks {
        # Stop at the next table
        set block [lindex [split [string map {\n[ \x02} $block] \x02] 0]
        set entry [dict create]
        foreach key {name process vdd temp} {
            if {![regexp -line "^\\s*$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*\$" $block -> value]} {
                fail "'$path': a corner without $key"
            }
            dict set entry $key $value
        }
        dict set table [dict get $entry name] \
            [list [dict get $entry process] [dict get $entry vdd] [dict get $entry temp]]
    }
    if {[dict size $table] == 0} {
        fail "'$path' defines no corner"
    }
    return $table
}

# Check that a run folder ran at the named corner
proc plots::check_corner {folder corner} {
    variable limits
    set table [corner_table $limits]
    if {![dict exists $table $corner]} {
        fail "corner '$corner' is not in $limits"
    }
    lassign [dict get $table $corner] process vdd temp
    set header [run_header [file join $folder run.sp]]
    if {[dict get $header process] ne $process || [dict get $header vdd] != $vdd \
            || [dict get $header temp] != $temp} {
        fail "'$folder' ran at [dict values $header], not at $corner ($process, $vdd V, $temp C)"
    }
}

# List the run folders of one bench under a signoff output folder
proc plots::run_folders {folder bench} {
    set folders [lsort [glob -nocomplain -types d [file join $folder spec $bench *]]]
    if {[llength $folders] == 0} {
        fail "no runs of bench '$bench' in '$folder'"
    }
    return $folders
}

# Read one unit run: output, reference and error
# The output and V_BIAS are the means of the two pre-charged runs, and the
# reference is C_B * f_CLK * V_BIAS from the run's own C_B and V_BIAS.
proc plots::unit_point {run_log post_log} {
    set log [log_figures $run_log {clock_hz vbias_below vbias_above unit_below unit_above}]
    set post [log_figures $post_log {cb_pf core_extracted}]

    set clock [dict get $log clock_hz]
    set capacitance [expr {[dict get $post cb_pf] * 1e-12}]
    set vbias [expr {([dict get $log vbias_below] + [dict get $log vbias_above]) / 2.0}]
    set unit [expr {([dict get $log unit_below] + [dict get $log unit_above]) / 2.0}]
    if {$clock <= 0.0 || $capacitance <= 0.0 || $vbias <= 0.0} {
        fail "'$run_log': clock $clock Hz, C_B $capacitance F or V_BIAS $vbias V not positive"
    }
    set reference [expr {$capacitance * $clock * $vbias}]
    return [dict create \
        fclk_mhz [expr {$clock / 1e6}] \
        cb_pf [dict get $post cb_pf] \
        vbias_v $vbias \
        unit_ua [expr {$unit * 1e6}] \
        reference_ua [expr {$reference * 1e6}] \
        error_pct [measure::relative_error_pct $unit $reference] \
        extracted [expr {int([dict get $post core_extracted])}]]
}

# Read a startup run as time in us, V_BIAS and bandgap_ok, with its settling
proc plots::startup_wave {table_path run_log post_log} {
    set table [measure::read_table $table_path]
    if {[llength [dict get $table names]] != 3} {
        fail "'$table_path' has columns [dict get $table names], 3 expected"
    }
    set log [log_figures $run_log {source_ramp source_vdd}]
    set post [log_figures $post_log {settle_us}]

    set rows {}
    foreach row [dict get $table rows] {
        lassign $row time vbias ready
        lappend rows [list [expr {$time * 1e6}] $vbias $ready]
    }

    # Place the settling mark, counted from the supply crossing 1.62 V
    set origin [measure::startup_origin [dict get $log source_ramp] [dict get $log source_vdd]]
    set settled [expr {$origin + [dict get $post settle_us] * 1e-6}]
    set times [measure::column $table 0]
    set level [measure::value_at $times [measure::column $table 1] $settled]
    return [dict create rows $rows settle_us [dict get $post settle_us] \
        mark_us [expr {$settled * 1e6}] mark_v $level]
}

# Read a loop run as frequency, gain in dB and unwrapped phase in degrees
proc plots::loop_curve {table_path} {
    set table [measure::read_table $table_path]
    set names [dict get $table names]
    if {[llength $names] != 5 || [lindex $names 0] ne "frequency"} {
        fail "'$table_path' has columns $names, frequency and two complex vectors expected"
    }

    # Form the loop gain at each frequency
    set pi [expr {acos(-1.0)}]
    set rows {}
    set frequencies {}
    set t_re {}
    set t_im {}
    set previous ""
    foreach row [dict get $table rows] {
        lassign $row frequency v_re v_im i_re i_im
        lassign [measure::loop_gain $v_re $v_im $i_re $i_im] re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            fail "'$table_path': zero loop gain at $frequency Hz"
        }

        # Unwrap the phase from the lowest frequency
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        set previous $phase
        lappend rows [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
        lappend frequencies $frequency
        lappend t_re $re
        lappend t_im $im
    }

    # Find the crossover and margin as the loop row does
    set margin [measure::phase_margin $frequencies $t_re $t_im]
    return [dict create rows $rows \
        crossover_hz [dict get $margin crossover_hz] \
        margin_deg [dict get $margin pm_deg]]
}

# Read the figures of a noise run
proc plots::noise_figures {run_log} {
    return [log_figures $run_log {
        clock_hz unit_dc poly_noise_ratio
        unit_density_1khz unit_density_100khz unit_rms
        unit_density_1khz_fraction unit_density_100khz_fraction unit_rms_fraction
        unit_density_1khz_with_resistor unit_rms_with_resistor
    }]
}

# Say whether a signoff run folder simulated the flat extracted core
proc plots::core_view {cells_path} {
    if {![catch {measure::netlist_mim_units $cells_path core xsc_top}]} {
        return "extracted core"
    }
    return "schematic core"
}

# Write rows to a data file, blocks separated by two blank lines
proc plots::write_data {path blocks} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    set first 1
    foreach block $blocks {
        if {!$first} {
            puts $channel "\n"
        }
        set first 0
        foreach row $block {
            puts $channel [join $row " "]
        }
    }
    close $channel
}

# Write curves and their marks under build/plots/data, returning both paths
proc plots::write_curves {name blocks marks} {
    variable out
    set data [file join $out data $name.dat]
    set mark_data [file join $out data ${name}_marks.dat]
    write_data $data $blocks
    write_data $mark_data [lmap mark $marks {list $mark}]
    return [list $data $mark_data]
}

# Run one bench through signoff sim into build/plots
proc plots::simulate {name bench corners at {options {}}} {
    variable config
    variable out
    variable jobs
    set folder [file join $out $name]
    set command [list signoff sim -j $jobs {*}$options --out $folder $config $bench \
        --corner [join $corners ,]]
    foreach setting $at {
        lappend command --at $setting
    }
    say "running [join $command]"
    set started [clock seconds]
    set status [catch {exec -ignorestderr {*}$command << "" 2>@1} output]
    foreach line [split $output \n] {
        if {[string match "$bench *:*" $line] || [string match "row *" $line]
                || [string match "Not a sign-off*" $line]} {
            puts "  $line"
        }
    }
    say "$name took [expr {[clock seconds] - $started}] s"
    if {$status} {
        fail "signoff sim for $name failed: [lindex [split $output \n] end]"
    }
}

# Join rates for --at
proc plots::rate_list {rates} {
    return [join $rates ,]
}

# Run every simulation behind the plots
proc plots::run {args} {
    variable corners
    variable limits
    variable unit_rates
    variable loop_rates
    variable ramp
    if {[llength $args] == 0} {
        set args {unit startup loop}
    }
    foreach part $args {
        switch -- $part {
            unit {
                # Fix the duty at 50 %, which the duty row would sweep
                foreach corner $corners {
                    simulate unit_$corner unit [list $corner] \
                        [list fclk=[rate_list $unit_rates] duty=0.5]
                }
            }
            startup {
                # Pin the corner's own supply and temperature and leave out
                # the samples, which the crossing and mismatch rows would add
                foreach corner $corners {
                    lassign [dict get [corner_table $limits] $corner] process vdd temp
                    simulate startup_$corner startup [list $corner] \
                        [list ramp=$ramp vdd=$vdd temp=$temp] {--samples 0}
                }
            }
            loop {
                simulate loop_tt loop [list tt] [list fclk=[rate_list $loop_rates]]
            }
            default {
                fail "unknown part '$part' (unit, startup or loop)"
            }
        }
    }
}

# Quote a text for a gnuplot string
proc plots::quoted {text} {
    return "\"[string map {\" ' \\ /} $text]\""
}

# Draw one gnuplot script
# The footnote lines become note1 and note2, and the key labels label1 on.
proc plots::gnuplot {script settings notes labels} {
    variable root
    set definitions {}
    foreach {name value} $settings {
        lappend definitions "$name=[quoted $value]"
    }
    set index 0
    foreach line $notes {
        lappend definitions "note[incr index]=[quoted $line]"
    }
    set index 0
    foreach label $labels {
        lappend definitions "label[incr index]=[quoted $label]"
    }
    exec gnuplot -e [join $definitions "; "] [file join $root plots $script] 2>@1
}

# Describe the view of a list of runs
proc plots::view_text {views} {
    set views [lsort -unique $views]
    if {[llength $views] != 1} {
        fail "runs mix views: [join $views {, }]"
    }
    return [lindex $views 0]
}

# Draw the unit output against f_CLK
proc plots::draw_unit {} {
    variable out
    variable corners
    variable unit_rates
    set blocks {}
    set views {}
    say "unit output against f_CLK"
    foreach corner $corners {
        set points {}
        foreach folder [run_folders [file join $out unit_$corner] unit] {
            check_corner $folder $corner
            set point [unit_point [file join $folder run.log] [file join $folder post.log]]
            lappend views [expr {[dict get $point extracted] ? "extracted core" : "schematic core"}]
            lappend points [list [dict get $point fclk_mhz] [dict get $point unit_ua] \
                [dict get $point reference_ua] [dict get $point error_pct] \
                [dict get $point cb_pf] [dict get $point vbias_v]]
        }

        # Require each rate once
        set points [lsort -real -index 0 $points]
        set rates {}
        foreach point $points {
            lappend rates [format %g [expr {[lindex $point 0] * 1e6}]]
        }
        set expected {}
        foreach rate $unit_rates {
            lappend expected [format %g $rate]
        }
        if {$rates ne $expected} {
            fail "unit runs at $corner cover rates $rates, $expected expected"
        }
        foreach point $points {
            say [format "  %-9s %5.1f MHz  unit %8.4f uA  reference %8.4f uA  error %+6.3f %%  C_B %.4f pF  V_BIAS %.5f V" \
                $corner {*}[lrange $point 0 5]]
        }
        lappend blocks $points
    }
    set data [file join $out data unit.dat]
    write_data $data $blocks
    set notes [list \
        "signoff sim, unit bench at [join $corners {, }], duty 50 %, [view_text $views] with schematic bandgap and clock_gen" \
        "mean of the two pre-charged runs over 20 to 25 us, ideal line from each run's C_B and V_BIAS, $out/unit_*"]
    gnuplot unit_vs_clock.gp [list data $data output doc/unit_vs_clock.png] $notes $corners
    say "wrote doc/unit_vs_clock.png"
}

# Draw the start-up waveforms
proc plots::draw_startup {} {
    variable out
    variable corners
    variable ramp
    set blocks {}
    set marks {}
    set labels {}
    say "start-up waveforms"
    foreach corner $corners {
        set folders [run_folders [file join $out startup_$corner] startup]
        if {[llength $folders] != 1} {
            fail "[llength $folders] startup runs in $out/startup_$corner, 1 expected"
        }
        set found [lindex $folders 0]
        check_corner $found $corner
        set wave [startup_wave [file join $found startup.dat] \
            [file join $found run.log] [file join $found post.log]]
        lappend blocks [dict get $wave rows]
        lappend marks [list [dict get $wave mark_us] [dict get $wave mark_v]]
        lappend labels [format "%s, settled %.1f us" $corner [dict get $wave settle_us]]
        say [format "  %-9s settled %.2f us after the supply crossed 1.62 V" $corner [dict get $wave settle_us]]
    }
    lassign [write_curves startup $blocks $marks] data mark_data
    set notes [list \
        "signoff sim, startup bench at [join $corners {, }], [format %g [expr {$ramp * 1e6}]] us supply ramp, schematic bandgap alone" \
        "settled within 0.5 % of the final V_BIAS, counted from the supply crossing 1.62 V, $out/startup_*"]
    gnuplot startup.gp [list data $data marks $mark_data output doc/startup.png \
        ramp_us [format %g [expr {$ramp * 1e6}]]] $notes $labels
    say "wrote doc/startup.png"
}

# Draw the OTA loop gain
proc plots::draw_loop {} {
    variable out
    variable loop_rates
    set blocks {}
    set marks {}
    set labels {}
    set views {}
    say "OTA loop gain"
    set folders [run_folders [file join $out loop_tt] loop]
    foreach rate $loop_rates {
        set found ""
        foreach folder $folders {
            set clock [dict get [log_figures [file join $folder run.log] clock_hz] clock_hz]
            if {abs($clock / $rate - 1.0) < 1e-9} {
                set found $folder
            }
        }
        if {$found eq ""} {
            fail "no loop run at $rate Hz in $out/loop"
        }
        check_corner $found tt
        lappend views [core_view [file join $found cells.spice]]
        set curve [loop_curve [file join $found loop.dat]]
        lappend blocks [dict get $curve rows]
        lappend marks [list [dict get $curve crossover_hz] \
            [expr {[dict get $curve margin_deg] - 180.0}]]
        lappend labels [format "%g MHz, PM %.1f deg at %.1f kHz" [expr {$rate / 1e6}] \
            [dict get $curve margin_deg] [expr {[dict get $curve crossover_hz] / 1e3}]]
        say [format "  %g MHz  crossover %.2f kHz  phase margin %.2f deg" [expr {$rate / 1e6}] \
            [expr {[dict get $curve crossover_hz] / 1e3}] [dict get $curve margin_deg]]
    }
    lassign [write_curves loop $blocks $marks] data mark_data
    set notes [list \
        "signoff sim, loop bench at tt, C_B replaced by 1/(f_CLK * C_B), [view_text $views] with schematic bandgap" \
        "double-injection probe at BIAS, crossover and phase margin marked, $out/loop_tt"]
    gnuplot loop_gain.gp [list data $data marks $mark_data output doc/loop_gain.png] $notes $labels
    say "wrote doc/loop_gain.png"
}

# Draw every plot from the runs in build/plots
proc plots::draw {args} {
    if {[llength $args] == 0} {
        set args {unit startup loop}
    }
    foreach part $args {
        if {$part ni {unit startup loop}} {
            fail "unknown plot '$part' (unit, startup or loop)"
        }
        draw_$part
    }
}

# Run the noise estimate at tt, 10 MHz and print its figures
proc plots::noise {} {
    variable out
    simulate noise_tt noise [list tt] [list fclk=10e6]
    set folder [lindex [run_folders [file join $out noise_tt] noise] 0]
    check_corner $folder tt
    set figures [noise_figures [file join $folder run.log]]
    if {abs([dict get $figures poly_noise_ratio] - 1.0) > 0.01} {
        fail "res_high_po noise is [dict get $figures poly_noise_ratio] of 4kTR, the resistors are quiet"
    }
    set view [core_view [file join $folder cells.spice]]
    set unit [dict get $figures unit_dc]
    say "output noise of iout_unit at tt, [format %g [expr {[dict get $figures clock_hz] / 1e6}]] MHz, $view, $folder"
    say "  a .noise estimate of the linearised circuit, C_B replaced by 1/(f_CLK * C_B)"
    say "  it leaves out the sampled kT/C noise of C_B and the folding of noise by the clock"
    say [format "  unit output           %.4g uA" [expr {$unit * 1e6}]]
    say [format "  density at 1 kHz      %.4g A/sqrt(Hz), %.4g of the output per sqrt(Hz)" \
        [dict get $figures unit_density_1khz] [dict get $figures unit_density_1khz_fraction]]
    say [format "  density at 100 kHz    %.4g A/sqrt(Hz), %.4g of the output per sqrt(Hz)" \
        [dict get $figures unit_density_100khz] [dict get $figures unit_density_100khz_fraction]]
    say [format "  rms, 1 kHz to 1 MHz   %.4g A rms, %.4g %% of the output" \
        [dict get $figures unit_rms] [expr {100.0 * [dict get $figures unit_rms_fraction]}]]
    say [format "  with 4kT/R of the stand-in resistor: %.4g A/sqrt(Hz) at 1 kHz, %.4g A rms" \
        [dict get $figures unit_density_1khz_with_resistor] [dict get $figures unit_rms_with_resistor]]
    say [format "  res_high_po noise against 4kTR: %.4f" [dict get $figures poly_noise_ratio]]
}

# Dispatch from the command line
proc plots::main {arguments} {
    variable root
    cd $root
    set action [lindex $arguments 0]
    switch -- $action {
        run - draw {
            $action {*}[lrange $arguments 1 end]
        }
        noise {
            noise
        }
        default {
            fail "usage: tclsh scripts/plots.tcl run|draw ?unit startup loop? | noise"
        }
    }
}

# Run only when called as a script, so that the tests can source it
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
    exit 0
}
