# Hohscal model runner

package require Tcl 8.6

namespace eval model_run {
    variable project_root [file dirname [file dirname [file normalize [info script]]]]

    # Parameter file names and the model parameters that they set
    variable parameters {
        cb_farad        CB_FARAD
        vbias_volt      VBIAS_VOLT
        gain_unit       GAIN_UNIT
        gain_two_thirds GAIN_TWO_THIRDS
        gain_one_third  GAIN_ONE_THIRD
        tau_second      TAU_SECOND
        startup_second  STARTUP_SECOND
        hold_farad      HOLD_FARAD
        pass_gate_volt  PASS_GATE_VOLT
        pass_current_ampere PASS_CURRENT_AMPERE
        pass_slope_volt PASS_SLOPE_VOLT
        gate_stopped_volt GATE_STOPPED_VOLT
        bias_stopped_volt BIAS_STOPPED_VOLT
        slew_up_volt_per_second SLEW_UP_VOLT_PER_SECOND
        slew_down_volt_per_second SLEW_DOWN_VOLT_PER_SECOND
        gate_coupling   GATE_COUPLING
        filter_second   FILTER_SECOND
        reference_delay_second REFERENCE_DELAY_SECOND
        gate_cold_volt  GATE_COLD_VOLT
    }

    # Scenarios and their words after the name
    variable scenarios {
        steady {fclk_hz}
        step   {from_hz to_hz}
        stop   {fclk_hz gap_second}
    }

    variable outputs {unit two_thirds one_third}
}

# Check that a value is a finite number
proc model_run::number {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
            [string match -nocase *inf* $value]} {
        return 0
    }
    return 1
}

# Read a parameter file into a dictionary of model parameters
proc model_run::read_parameters {path} {
    variable parameters
    if {![file isfile $path]} {
        error "parameter file '$path' not found"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # Read name = value lines
    set values {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path line $line_number: '$line' is not of the form name = value"
        }
        if {![dict exists $parameters $name]} {
            error "$path line $line_number: unknown name '$name'"
        }
        if {[dict exists $values $name]} {
            error "$path line $line_number: '$name' given twice"
        }
        if {![number $value]} {
            error "$path line $line_number: $name '$value' is not a number"
        }
        dict set values $name $value
    }

    # Check that every name is there and in range
    # Only the start-up time, the reference's delay and the gate coupling may
    # be zero, and the coupling, a capacitive divider, stays below 1.
    set result {}
    dict for {name parameter} $parameters {
        if {![dict exists $values $name]} {
            error "$path: no value for '$name'"
        }
        set value [dict get $values $name]
        if {$value < 0.0 || ($value == 0.0 && $name ni {startup_second reference_delay_second gate_coupling})
                || ($name eq "gate_coupling" && $value >= 1.0)} {
            error "$path: $name $value is out of range"
        }
        dict set result $parameter $value
    }
    return $result
}

# Turn scenario words into the runner's plusargs
proc model_run::scenario_plusargs {words} {
    variable scenarios
    set kind [lindex $words 0]
    if {![dict exists $scenarios $kind]} {
        error "unknown scenario '$words' (use steady FCLK, step FROM TO or stop FCLK GAP)"
    }
    set names [dict get $scenarios $kind]
    set values [lrange $words 1 end]
    if {[llength $values] != [llength $names]} {
        error "scenario $kind needs [llength $names] values ($names), got '$values'"
    }
    foreach name $names value $values {
        if {![number $value] || $value <= 0.0} {
            error "scenario $kind: $name '$value' is not a positive number"
        }
    }
    switch $kind {
        steady {
            return [list +first_hz=[lindex $values 0]]
        }
        step {
            lassign $values from_hz to_hz
            return [list +first_hz=$from_hz +second_hz=$to_hz]
        }
        stop {
            lassign $values fclk_hz gap_second
            return [list +first_hz=$fclk_hz +second_hz=$fclk_hz +gap_second=$gap_second]
        }
    }
}

# Compile the runner with one set of parameters
proc model_run::compile {parameters folder} {
    variable project_root
    file mkdir $folder
    set program [file join $folder model_run.vvp]
    set command [list iverilog -g2012 -s model_run -o $program]
    dict for {parameter value} $parameters {
        lappend command -Pmodel_run.$parameter=[format %.17g $value]
    }
    lappend command [file join $project_root model hohscal_model.sv] \
        [file join $project_root model model_run.sv]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "compile failed: $output"
    }
    return $program
}

# Read the figures of a runner log
proc model_run::read_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![string match model.* $line]} {
            continue
        }
        if {![regexp {^model\.(\w+) = (\S+)$} $line -> name value] || ![number $value]} {
            error "garbled figure line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Run one scenario and return its figures
# A trace path makes the runner write every output sample there.
proc model_run::simulate {program words folder {trace ""}} {
    variable outputs
    set plusargs [scenario_plusargs $words]
    if {$trace ne ""} {
        lappend plusargs +trace_file=$trace
    }
    set log [file join $folder model_run.[join $words _].log]
    set status [catch {exec vvp -n $program {*}$plusargs 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        error "run of '$words' failed, see $log"
    }
    set figures [read_figures $output]

    # Check that every figure is there
    set needed {event_us}
    foreach output $outputs {
        lappend needed ${output}_ua ${output}_settle_3pct_us ${output}_settle_1pct_us
        if {[lindex $words 0] ne "steady"} {
            lappend needed before_${output}_ua
        }
    }
    foreach name $needed {
        if {![dict exists $figures $name]} {
            error "run of '$words' printed no model.$name, see $log"
        }
    }
    return $figures
}

# Run the runner from the command line
proc model_run::main {arguments} {
    variable outputs
    if {[llength $arguments] < 3} {
        error "usage: tclsh scripts/model_run.tcl PARAMETER_FILE SCENARIO OUTPUT_FOLDER"
    }

    # Take the words between the file and the folder as the scenario
    set path [lindex $arguments 0]
    set folder [lindex $arguments end]
    set words [join [lrange $arguments 1 end-1]]
    scenario_plusargs $words

    set parameters [read_parameters $path]
    puts "model_run: compiling with $path"
    set program [compile $parameters $folder]
    puts "model_run: running $words"
    set figures [simulate $program $words $folder]

    # Print the settled outputs, and the settling times of a change
    foreach output $outputs {
        if {[lindex $words 0] ne "steady"} {
            puts "model.before_${output}_ua = [dict get $figures before_${output}_ua]"
        }
        puts "model.${output}_ua = [dict get $figures ${output}_ua]"
    }
    if {[lindex $words 0] ne "steady"} {
        foreach output $outputs {
            puts "model.${output}_settle_3pct_us = [dict get $figures ${output}_settle_3pct_us]"
            puts "model.${output}_settle_1pct_us = [dict get $figures ${output}_settle_1pct_us]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_run::main $argv} message]} {
        puts stderr "model_run.tcl: $message"
        exit 1
    }
    exit 0
}
