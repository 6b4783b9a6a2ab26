# Hohscal operating bench tests

package require tcltest 2.5
namespace import ::tcltest::*

# Load the bench's procedures without running it
set test_folder [file dirname [file normalize [info script]]]
set project_root [file dirname $test_folder]
set cases [file join $test_folder cases]
source [file join $project_root benches operating.tcl]

# Read the schematic of the core and its blocks as one netlist
proc schematic_subcircuits {} {
    global project_root
    set text ""
    foreach block {ota mirror_bank sc_resistor core} {
        set channel [open [file join $project_root cells $block.spice]]
        append text [read $channel] \n
        close $channel
    }
    set path [file join [tcltest::temporaryDirectory] operating_schematic_[pid].spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set subcircuits [measure::read_subcircuits $path]
    file delete $path
    return $subcircuits
}

# Count the lines of a list that match a pattern
proc count_matching {lines pattern} {
    set count 0
    foreach line $lines {
        if {[string match $pattern $line]} {
            incr count
        }
    }
    return $count
}

puts "operating.test: node names"

test operating-node-1.1 {names an inner net of the schematic through its instance} -body {
    operating::node [schematic_subcircuits] xota_tail
} -result {xcore.xota.tail}

test operating-node-1.2 {keeps the name of an inner net of the flat core} -body {
    operating::node [measure::read_subcircuits [file join $cases operating_flat.spice]] xota_tail
} -result {xcore.xota_tail}

test operating-node-1.3 {keeps a net of the core itself} -body {
    operating::node [schematic_subcircuits] gate
} -result {xcore.gate}

test operating-node-1.4 {fails for a net that is not there} -body {
    operating::node [measure::read_subcircuits [file join $cases operating_flat.spice]] xota_missing
} -returnCodes error -match glob -result {*no net 'xota_missing' in core*}

puts "operating.test: device reads"

test operating-reads-1.1 {reads every role of the flat core once} -body {
    set lines [operating::reads [measure::read_subcircuits [file join $cases operating_flat.spice]]]
    list [count_matching $lines "*let margin = *"] \
        [count_matching $lines "*@m.xcore.x14.msky130_fd_pr__pfet_01v8\\\[id\\\]*"] \
        [count_matching $lines "*let tail = v(xcore.xota_tail)*"] \
        [count_matching $lines "*x19*"]
} -result {19 1 1 0}

test operating-reads-1.2 {reads the schematic's cascodes and sources by their paths} -body {
    set lines [operating::reads [schematic_subcircuits]]
    list [count_matching $lines "*let margin = abs(@m.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8\\\[vds\\\])*"] \
        [count_matching $lines "*let sink_cascode_vdsat = @m.xcore.xota.xmnc2.*"] \
        [count_matching $lines "*let tail = v(xcore.xota.tail)*"]
} -result {1 1 1}

test operating-reads-1.3 {fails when a role has no device} -body {
    set subcircuits [measure::read_subcircuits [file join $cases devices_flat.spice]]
    operating::reads $subcircuits
} -returnCodes error -match glob -result {*no net*}

puts "operating.test: deck"

test operating-deck-1.1 {drops cell includes and the rate, and fills the read section} -body {
    set subcircuits [measure::read_subcircuits [file join $cases operating_flat.spice]]
    set text [operating::deck [file join $cases operating_template.sp] header.spice netlist.spice $subcircuits 1]
    set lines [split $text \n]
    list [count_matching $lines "*bandgap.spice*"] \
        [count_matching $lines ".include [file join $cases tails.spice]"] \
        [count_matching $lines ".param fclk=*"] \
        [count_matching $lines "*  * replaced*"] \
        [count_matching $lines "*let margin = *"] \
        [lindex $lines 1] [lindex $lines 2]
} -result {0 1 0 0 19 {.include header.spice} {.include netlist.spice}}

test operating-deck-1.2 {keeps the deck's rate when signoff gives none} -body {
    set subcircuits [measure::read_subcircuits [file join $cases operating_flat.spice]]
    set text [operating::deck [file join $cases operating_template.sp] header.spice netlist.spice $subcircuits 0]
    count_matching [split $text \n] ".param fclk=10e6"
} -result 1

test operating-deck-1.3 {fails for a deck without its read section} -body {
    set subcircuits [measure::read_subcircuits [file join $cases operating_flat.spice]]
    operating::deck [file join $cases operating_template_unmarked.sp] header.spice netlist.spice $subcircuits 0
} -returnCodes error -match glob -result {*no marked read section*}

test operating-main-1.1 {fails when signoff did not start it} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set status [catch {operating::main} message]
    array set env $saved
    list $status [string match "*is not set*" $message]
} -result {1 1}

cleanupTests
