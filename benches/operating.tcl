# Operating-point bench
# signoff runs this once for each corner. It completes benches/operating.sp
# with device reads found in the simulated netlist, because the extracted core
# numbers its devices and names its inner nets apart from the schematic.

package require Tcl 8.6

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root scripts measure.tcl]

namespace eval operating {
    # cascodes and current sources, each by its gate and one channel net
    variable cascodes {
        xota_ncasc xota_fold1  xota_ncasc xota_fold2
        xota_pcasc xota_top1  xota_pcasc xota_top2
        xmirror_cascode xmirror_drain0  xmirror_cascode xmirror_drain_unit
        xmirror_cascode xmirror_drain_two  xmirror_cascode xmirror_drain_one
    }
    variable sources {
        ibias_ota xota_fold1  ibias_ota xota_fold2  ibias_casc xmirror_cascode
        xota_ptail xota_tail  xota_mirror xota_top1  xota_mirror xota_top2
        gate xmirror_drain0  xmirror_filtered xmirror_drain_unit
        xmirror_filtered xmirror_drain_two  xmirror_filtered xmirror_drain_one
    }
    variable begin_marker "* ---- device and inner-net reads"
    variable end_marker "* ---- end of device and inner-net reads ----"
}

# Return the ngspice node of a core net, flat or hierarchical
# In a flat core the net keeps its name. In the schematic, xota_tail is net
# tail of instance xota.
proc operating::node {subcircuits net} {
    lassign [dict get $subcircuits core] ports instances
    set children {}
    foreach entry $instances {
        lassign $entry child nets instance
        if {$net in $nets} {
            return xcore.$net
        }
        if {$child ne "" && [dict exists $subcircuits $child]} {
            lappend children $instance
        }
    }
    foreach instance $children {
        if {[string match ${instance}_* $net]} {
            return xcore.$instance.[string range $net [string length ${instance}_] end]
        }
    }
    error "operating: no net '$net' in core"
}

# Return the ngspice name of a device's transistor
proc operating::transistor {device} {
    lassign $device path model
    return "@m.xcore.$path.m$model"
}

# Write the lines of one worst-margin search
proc operating::margin_lines {devices worst} {
    set lines [list "  let $worst = 10"]
    foreach device $devices {
        set name [transistor $device]
        lappend lines \
            "  let margin = abs(${name}\[vds\]) - abs(${name}\[vdsat\])" \
            "  echo \"margin\$suffix [lindex $device 0] \$&margin\"" \
            "  if margin < $worst" \
            "    let $worst = margin" \
            "  end"
    }
    return $lines
}

# Write the device and inner-net reads for one netlist
proc operating::reads {subcircuits} {
    variable cascodes
    variable sources
    set devices [measure::flat_devices $subcircuits core]

    # inner nets
    set lines [list "  * reads written by benches/operating.tcl from the simulated netlist"]
    foreach {name net} {gate gate tail xota_tail fold xota_fold2 top xota_top2} {
        lappend lines "  let $name = v([node $subcircuits $net])"
    }

    # saturation voltages of the output's cascodes, and the pass current
    set sink [lindex [measure::role_devices $devices xota_ncasc xota_fold2] 0]
    set source [lindex [measure::role_devices $devices xota_pcasc xota_top2] 0]
    lappend lines "  let sink_cascode_vdsat = [transistor $sink]\[vdsat\]"
    lappend lines "  let source_cascode_vdsat = [transistor $source]\[vdsat\]"
    set terms {}
    foreach device [measure::role_devices $devices gate xmirror_drain0] {
        lappend terms "abs([transistor $device]\[id\])"
    }
    lappend lines "  let pass_current = [join $terms { + }]"

    # worst margins of the cascodes and of the sources under them
    set found {}
    foreach {gate terminal} $cascodes {
        lappend found {*}[measure::role_devices $devices $gate $terminal]
    }
    lappend lines {*}[margin_lines $found cascode_worst]
    set found {}
    foreach {gate terminal} $sources {
        lappend found {*}[measure::role_devices $devices $gate $terminal]
    }
    lappend lines {*}[margin_lines $found source_worst]
    return $lines
}

# Assemble the deck from the header, the netlist and the bench
proc operating::deck {template_path header netlist subcircuits fclk_given} {
    variable begin_marker
    variable end_marker
    set channel [open $template_path]
    set template [split [read $channel] \n]
    close $channel

    set lines [list "* Hohscal operating bench, assembled by benches/operating.tcl" \
        ".include $header" ".include $netlist"]
    set folder [file dirname $template_path]
    set state before
    foreach line [lrange $template 1 end] {
        if {$state eq "inside"} {
            if {[string trim $line] eq $end_marker} {
                lappend lines {*}[reads $subcircuits]
                set state after
            }
            continue
        }
        if {[string first $begin_marker [string trim $line]] == 0} {
            set state inside
            continue
        }

        # take cells from the netlist, other includes from the bench folder
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            if {[string match ../cells/* $path]} {
                continue
            }
            set line ".include [file join $folder $path]"
        }

        # drop the deck's rate when signoff gives one
        if {$fclk_given && [regexp {^\.param\s+fclk=} $line]} {
            continue
        }
        lappend lines $line
    }
    if {$state ne "after"} {
        error "operating: no marked read section in $template_path"
    }
    return [join $lines \n]
}

# Run the bench for one corner
proc operating::main {} {
    global env project_root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "operating: $name is not set, so signoff did not start this bench"
        }
    }
    set subcircuits [measure::read_subcircuits $env(SIGNOFF_NETLIST)]
    if {![dict exists $subcircuits core]} {
        error "operating: no subcircuit core in $env(SIGNOFF_NETLIST)"
    }

    # write and run the deck
    set deck_path [file join $env(SIGNOFF_DIR) operating.sp]
    set channel [open $deck_path w]
    puts $channel [deck [file join $project_root benches operating.sp] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $subcircuits \
        [info exists env(SIGNOFF_FCLK)]]
    close $channel
    puts stderr "operating: running ngspice on $deck_path"
    set status [catch {exec ngspice -b $deck_path 2>@1} output]
    set channel [open [file join $env(SIGNOFF_DIR) operating.log] w]
    puts $channel $output
    close $channel
    if {$status != 0 || [regexp -line {^\s*Error} $output]} {
        error "operating: ngspice failed, see operating.log"
    }

    # pass the figures on
    set count 0
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && [measure::is_number $value]} {
            puts "$name = $value"
            incr count
        }
    }
    if {$count == 0} {
        error "operating: ngspice printed no figure, see operating.log"
    }

    # count lone nets in the schematic of the core and its blocks
    # The extracted netlist is not used here, because its wiring capacitors
    # touch every net.
    set schematic [file join $env(SIGNOFF_DIR) core_schematic.spice]
    set channel [open $schematic w]
    foreach block {ota mirror_bank sc_resistor core} {
        set source [open [file join $project_root cells $block.spice]]
        puts $channel [read $source]
        close $source
    }
    close $channel
    set lone [measure::lone_nets $schematic core]
    if {[llength $lone] > 0} {
        puts stderr "lone nets in core: $lone"
    }
    puts "lone_nets = [llength $lone]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {operating::main} message]} {
        puts stderr $message
        exit 1
    }
}
