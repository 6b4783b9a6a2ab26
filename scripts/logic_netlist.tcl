# Controller transistor netlist
#
# Usage: tclsh scripts/logic_netlist.tcl RTL OUTPUT
# Synthesises the controller to sky130_fd_sc_hd cells with yosys and writes
# a SPICE subcircuit of cell instances, whose cells ngspice takes from the
# kit's transistor netlists.

package require Tcl 8.6
package require json

namespace eval logic_netlist {
    variable top bias_ctrl
    variable ports {vdd vss clk rst_n en bandgap_ok run ready}
    variable power {VGND vss VNB vss VPB vdd VPWR vdd}
    variable avoided {*lpflow* *probe*}
}

# Stop with a message
proc logic_netlist::fail {message} {
    puts stderr "logic_netlist: $message"
    exit 1
}

# Read the port order of every kit cell
proc logic_netlist::cell_ports {path} {
    set ports [dict create]
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        if {[regexp {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> name pins]} {
            dict set ports $name [regexp -all -inline {\S+} $pins]
        }
    }
    close $handle
    if {[dict size $ports] == 0} {
        error "no sky130_fd_sc_hd subcircuits in $path"
    }
    return $ports
}

# Name one net bit from the design's own names
proc logic_netlist::bit_names {module} {
    set names [dict create]

    # Give port bits their port names first
    dict for {name entry} [dict get $module ports] {
        foreach bit [dict get $entry bits] {
            dict set names $bit $name
        }
    }

    dict for {name entry} [dict get $module netnames] {
        if {[string index $name 0] eq "\$"} {
            continue
        }
        set bits [dict get $entry bits]
        set width [llength $bits]
        set index 0
        foreach bit $bits {
            set net [string map {. _} $name]
            if {$width > 1} {
                append net _$index
            }
            if {![dict exists $names $bit]} {
                dict set names $bit $net
            }
            incr index
        }
    }
    return $names
}

# Write one instance line for each cell
proc logic_netlist::instances {module names cell_ports} {
    variable power
    set lines {}
    set spare 0
    set count 0
    set pin_counts [dict create]
    dict for {name cell} [dict get $module cells] {
        set type [dict get $cell type]
        if {![dict exists $cell_ports $type]} {
            error "cell $type of $name has no transistor netlist in the kit"
        }
        set connections [dict get $cell connections]
        set pins {}
        foreach pin [dict get $cell_ports $type] {
            if {[dict exists $power $pin]} {
                lappend pins [dict get $power $pin]
                continue
            }
            if {![dict exists $connections $pin]} {
                error "pin $pin of $type ($name) is not connected"
            }
            set bit [lindex [dict get $connections $pin] 0]
            if {$bit in {0 1}} {
                lappend pins [expr {$bit ? "vdd" : "vss"}]
                continue
            }
            if {![dict exists $names $bit]} {
                dict set names $bit net_[incr spare]
            }
            lappend pins [dict get $names $bit]
        }
        lappend lines "x[incr count] [join $pins] $type"
        foreach net $pins {
            dict incr pin_counts $net
        }
    }

    # Load each signal net with its estimated wire
    lappend lines "* estimated wire loads, 0.5 fF for each pin (about 5 um of met1)"
    foreach net [lsort -dictionary [dict keys $pin_counts]] {
        if {$net in {vdd vss}} {
            continue
        }
        set farad [expr {0.5 * [dict get $pin_counts $net]}]
        lappend lines "cwire_$net $net vss ${farad}f"
    }
    return $lines
}

# Run yosys into the output's folder
proc logic_netlist::synthesise {rtl folder} {
    variable top
    variable avoided
    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__tt_025C_1v80.lib]
    if {![file isfile $liberty]} {
        error "Liberty file $liberty not found"
    }
    set avoid {}
    foreach pattern $avoided {
        append avoid " -dont_use $pattern"
    }
    set json [file join $folder $top.json]
    set script [file join $folder $top.ys]
    set handle [open $script w]
    puts $handle "read_liberty -lib $liberty"
    puts $handle "read_slang [file normalize $rtl]"
    puts $handle "synth -top $top -flatten"
    puts $handle "dfflibmap -liberty $liberty$avoid"
    puts $handle "abc -liberty $liberty$avoid"
    puts $handle "opt_clean"
    puts $handle "check -assert"
    puts $handle "write_json $json"
    close $handle
    exec yosys -q -l [file join $folder yosys.log] -s $script >@ stdout 2>@ stderr
    return $json
}

proc logic_netlist::main {arguments} {
    variable top
    variable ports
    if {[llength $arguments] != 2} {
        fail "usage: tclsh scripts/logic_netlist.tcl RTL OUTPUT"
    }
    lassign $arguments rtl output
    if {![file isfile $rtl]} {
        fail "$rtl not found"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set folder [file dirname [file normalize $output]]
    file mkdir $folder

    puts "logic_netlist: synthesising $rtl"
    flush stdout
    if {[catch {synthesise $rtl $folder} json]} {
        fail "synthesis failed: $json"
    }
    set handle [open $json r]
    set design [json::json2dict [read $handle]]
    close $handle
    if {![dict exists $design modules $top]} {
        fail "$json has no module $top"
    }
    set module [dict get $design modules $top]

    # Check the ports against the subcircuit's
    set names [bit_names $module]
    foreach port [lrange $ports 2 end] {
        if {![dict exists $module ports $port]} {
            fail "$top has no port $port"
        }
    }
    if {[dict size [dict get $module ports]] != [llength $ports] - 2} {
        fail "$top has ports [dict keys [dict get $module ports]], [lrange $ports 2 end] expected"
    }

    if {[catch {instances $module $names [cell_ports $kit]} lines]} {
        fail $lines
    }
    set handle [open $output w]
    puts $handle "* Hohscal controller, sky130_fd_sc_hd cells"
    puts $handle "* Generated by scripts/logic_netlist.tcl from $rtl. Do not edit."
    puts $handle ".subckt $top [join $ports]"
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".ends $top"
    close $handle
    puts "logic_netlist: [llength $lines] lines written to $output"
}

logic_netlist::main $argv
