# OTA layout

# The cell is drawn in bands from the bottom up: port pins, then four device
# rows, each with its source and drain channel below it and its gate channel
# above it, and on top Rz and the four MIM units. The rows are the folding
# sinks with their cascodes, the NMOS bias branches, the PMOS bias branches
# with the top mirror in the vdd well, and the input pair in a well of its
# own on tail. Every device terminal drops a metal1 stub into a channel,
# where each net has one horizontal metal2 track. Nets that reach more than
# one channel or a pin climb a metal3 riser in the spine along the left
# side, and the pins sit at the riser feet on the bottom edge.
# The drawing procedures of layout/common.tcl must be loaded first, as
# core.tcl does.
namespace eval ota {
    variable track_pitch 0.8
    variable riser_pitch 1.4
    variable risers {vdd vss ibias vbias sense bias gate ptail pcasc ncasc fold1 fold2 mirror tail}
    variable ports {vdd vss vbias sense bias gate ibias}
    variable left 21.0
    variable resistor_length 58.3
    variable mim_side 30.0

    # Set the rows, lowest first
    # Each device is one finger: name, width, length, left strip, right strip
    # and gate. The matched groups are interdigitated A B B A with the
    # strips mirror-symmetric about the group's centre, so that each side
    # has as many fingers of each orientation, and dummies close each end.
    variable rows {
        sinks nfet_01v8 {vss fold1 fold2 mirror gate} {vss ibias ncasc} {
            xdsink1 4.3 1 vss vss vss
            xmsink1a 4.3 16 fold1 vss ibias
            xmsink2a 4.3 16 vss fold2 ibias
            xmsink2b 4.3 16 fold2 vss ibias
            xmsink1b 4.3 16 vss fold1 ibias
            xdsink2 4.3 1 vss vss vss
            xmnc1 2 0.5 fold1 mirror ncasc
            xmnc2 2 0.5 fold2 gate ncasc
        }
        nbias nfet_01v8 {vss ibias ptail pcasc ncasc} {ibias ncasc} {
            xmnba 8 16 vss ibias ibias
            xmnbb 8 16 ibias vss ibias
            xmnt 8.7 16 vss ptail ibias
            xmnp 3 16 vss pcasc ibias
            xmnn 0.42 8 vss ncasc ncasc
        }
        pbias pfet_01v8 {vdd ptail ncasc tail pstack pcasc top1 top2 mirror gate} {vdd ptail pcasc mirror} {
            xmpt 4 4 vdd ptail ptail
            xmpn 1.33 4 vdd ncasc ptail
            xmtail 4 4 vdd tail ptail
            xmpp2 0.42 8 vdd pstack pcasc
            xmpp1 0.42 8 pstack pcasc pcasc
            xdtop1 2 1 vdd vdd vdd
            xmtop1a 2 8 top1 vdd mirror
            xmtop2a 2 8 vdd top2 mirror
            xmtop2b 2 8 top2 vdd mirror
            xmtop1b 2 8 vdd top1 mirror
            xdtop2 2 1 vdd vdd vdd
            xmpc1 4 1 top1 mirror pcasc
            xmpc2 4 1 gate top2 pcasc
        }
        pair pfet_01v8 {tail fold1 fold2} {vss tail sense vbias} {
            xdin1 12 1 tail tail tail
            xmin1a 12 1 fold1 tail sense
            xmin2a 12 1 tail fold2 vbias
            xmin2b 12 1 fold2 tail vbias
            xmin1b 12 1 tail fold1 sense
            xmin1c 12 1 fold1 tail sense
            xmin2c 12 1 tail fold2 vbias
            xmin2d 12 1 fold2 tail vbias
            xmin1d 12 1 tail fold1 sense
            xmin1e 12 1 fold1 tail sense
            xmin2e 12 1 tail fold2 vbias
            xmin2f 12 1 fold2 tail vbias
            xmin1f 12 1 tail fold1 sense
            xmin1g 12 1 fold1 tail sense
            xmin2g 12 1 tail fold2 vbias
            xmin2h 12 1 fold2 tail vbias
            xmin1h 12 1 tail fold1 sense
            xdin2 12 1 tail tail tail
        }
    }

    # well and ring net of each PMOS row
    variable well_net
    array set well_net {pbias vdd pair tail}

    variable channel_nets
    variable channel_base
    variable stubs {}
    variable riser_ends
}

# Return the x of a net's riser
proc ota::riser_x {net} {
    variable risers
    variable riser_pitch
    set index [lsearch -exact $risers $net]
    if {$index < 0} {
        error "ota::riser_x: no riser for '$net'"
    }
    return [expr {round((0.5 + $index * $riser_pitch) * 200.0) / 200.0}]
}

# Return the y of a net's track in a channel
proc ota::track_y {channel net} {
    variable channel_nets
    variable channel_base
    variable track_pitch
    set index [lsearch -exact $channel_nets($channel) $net]
    if {$index < 0} {
        error "ota::track_y: no track for '$net' in $channel"
    }
    return [expr {$channel_base($channel) + $index * $track_pitch}]
}

# Return the y of a channel's top track
proc ota::channel_top {channel} {
    variable channel_nets
    return [track_y $channel [lindex $channel_nets($channel) end]]
}

# Record a stub for the channel wiring
# A stub is a metal1 strip from a terminal edge at y_from to the net's track,
# x1 and x2 its sides.
proc ota::stub {channel net x1 x2 y_from} {
    variable stubs
    lappend stubs [list $channel $net $x1 $x2 $y_from]
}

# Extend the span a riser must cover
proc ota::riser_reach {net y} {
    variable riser_ends
    if {![info exists riser_ends($net)]} {
        set riser_ends($net) [list $y $y]
    }
    lassign $riser_ends($net) low high
    set riser_ends($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# Place one finger and record its stubs, and return its right edge
# The generator draws one finger with its gate contact on top and no guard
# ring. Both strips reach down to the row's source and drain channel, and
# the gate reaches up to its gate channel. The offsets are those of the
# generator's one-finger device placed by its lower-left corner, and the
# PMOS carries its own nwell, 0.18 um round the diffusion.
proc ota::finger {row kind name x y width length left_net right_net gate} {
    layout::device sky130_fd_pr__$kind $name $x $y [list w $width l $length nf 1 guard 0 topc 1 botc 0]
    switch -- $kind {
        nfet_01v8 {set edge 0.03; set drain 0.32; set centre 0.29; set bottom 0.13; set top 0.52; set body 0.58}
        pfet_01v8 {set edge 0.21; set drain 0.5; set centre 0.47; set bottom 0.31; set top 0.745; set body 0.94}
        default {error "ota::finger: unknown kind '$kind'"}
    }
    set y_bottom [expr {$y + $bottom}]
    stub ${row}_sd $left_net [expr {$x + $edge}] [expr {$x + $edge + 0.23}] $y_bottom
    set right [expr {$x + $length + $drain}]
    stub ${row}_sd $right_net $right [expr {$right + 0.23}] $y_bottom
    set middle [expr {$x + $centre + $length / 2.0}]
    stub ${row}_gate $gate [expr {$middle - 0.13}] [expr {$middle + 0.13}] [expr {$y + $width + $top}]
    return [expr {$x + $length + $body}]
}

# Drop a ring's corner to a channel through an mcon
proc ota::ring_tap {channel net x y} {
    layout::tie $x $y
    stub $channel $net [expr {$x - 0.13}] [expr {$x + 0.13}] $y
}

# Draw one device row in its ring, from its source and drain channel up
# Returns the y of the row's gate channel top track.
proc ota::draw_row {row kind sd_nets gate_nets devices sd_base} {
    variable left
    variable track_pitch
    variable channel_nets
    variable channel_base
    variable well_net

    # place the channels and the row
    set channel_nets(${row}_sd) $sd_nets
    set channel_base(${row}_sd) $sd_base
    set height 0.0
    foreach {name width length left_net right_net gate} $devices {
        set height [expr {max($height, $width)}]
    }
    if {$kind eq "nfet_01v8"} {
        set ring_bottom [expr {[channel_top ${row}_sd] + 0.8}]
        set top_offset 0.57
        set gap 1.0
        set clearance 0.83
    } else {
        set ring_bottom [expr {[channel_top ${row}_sd] + 1.2}]
        set top_offset 0.81
        set gap 0.6
        set clearance 0.99
    }
    set y [expr {$ring_bottom + 1.2}]
    set ring_top [expr {$y + $height + $top_offset + 1.2}]
    set channel_nets(${row}_gate) $gate_nets
    set channel_base(${row}_gate) [expr {$ring_top + $clearance}]

    # draw the fingers
    set x [expr {$left + 1.4}]
    foreach {name width length left_net right_net gate} $devices {
        set x [expr {[finger $row $kind $name $x $y $width $length $left_net $right_net $gate] + $gap}]
    }
    set right [expr {$x + 0.4}]

    # ring the row and tie it to its net
    if {$kind eq "nfet_01v8"} {
        layout::ring psub $left $ring_bottom $right $ring_top
        ring_tap ${row}_sd vss [expr {$left + 0.3}] [expr {$ring_bottom + 0.3}]
    } else {
        layout::ring nsub $left $ring_bottom $right $ring_top
        layout::rect nwell [expr {$left - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$right + 0.2}] [expr {$ring_top + 0.2}]
        ring_tap ${row}_sd $well_net($row) [expr {$left + 0.3}] [expr {$ring_bottom + 0.3}]
    }
    puts [format "ota: row %s, %d fingers, %.2f um wide" $row [expr {[llength $devices] / 6}] [expr {$right - $left}]]
    return [channel_top ${row}_gate]
}

# Draw every stub, track and track end on its riser
proc ota::draw_channels {} {
    variable stubs
    variable risers
    variable channel_nets

    # draw the stubs and their vias
    foreach stub $stubs {
        lassign $stub channel net x1 x2 y_from
        set y [track_y $channel $net]
        set x [expr {($x1 + $x2) / 2.0}]
        layout::rect metal1 $x1 [expr {min($y, $y_from) - 0.19}] $x2 [expr {max($y, $y_from) + 0.05}]
        layout::via via1 $x $y
        lappend reach($channel,$net) $x
    }

    # draw each track from its riser or first stub to its last stub
    foreach channel [array names channel_nets] {
        foreach net $channel_nets($channel) {
            if {![info exists reach($channel,$net)]} {
                error "ota::draw_channels: track $net in $channel has no stub"
            }
            set xs $reach($channel,$net)
            set y [track_y $channel $net]
            if {[lsearch -exact $risers $net] >= 0} {
                set x [riser_x $net]
                lappend xs $x
                layout::via via2 $x $y
                riser_reach $net $y
            }
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            layout::rect metal2 [expr {$low - 0.19}] [expr {$y - 0.19}] [expr {$high + 0.19}] [expr {$y + 0.19}]
        }
    }
}

# Draw the risers of the spine
proc ota::draw_risers {} {
    variable riser_ends
    foreach net [array names riser_ends] {
        lassign $riser_ends($net) low high
        set x [riser_x $net]
        layout::rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
    }
}

# Draw the pins at the riser feet on the bottom edge
proc ota::draw_pins {} {
    variable ports
    foreach net $ports {
        set x [riser_x $net]
        layout::via via2 $x 0.6
        riser_reach $net 0.6
        layout::pin ota $net metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.2
    }
}

# Draw Rz as four series pieces from the kit's generator
# Pieces 1 and 2 join at the top, 2 and 3 at the bottom, 3 and 4 at the top,
# so both ends come out at the bottom, bias on the left and comp on the right.
# Returns the comp terminal.
proc ota::draw_resistor {x y guard_channel} {
    variable resistor_length
    layout::device sky130_fd_pr__res_high_po_0p35 xrz $x $y [list l $resistor_length nx 4 guard 1]

    # join the pieces
    set top [expr {$y + $resistor_length + 3.4}]
    set bottom [expr {$y + 1.0}]
    layout::rect metal1 [expr {$x + 0.615}] $top [expr {$x + 1.695}] [expr {$top + 0.5}]
    layout::rect metal1 [expr {$x + 1.445}] $bottom [expr {$x + 2.525}] [expr {$bottom + 0.5}]
    layout::rect metal1 [expr {$x + 2.275}] $top [expr {$x + 3.355}] [expr {$top + 0.5}]

    # take bias to its riser on metal2
    set end_y [expr {$y + 2.2}]
    set bias_x [expr {$x + 0.74}]
    layout::via via1 $bias_x $end_y
    set riser [riser_x bias]
    layout::rect metal2 [expr {$riser - 0.25}] [expr {$end_y - 0.19}] $bias_x [expr {$end_y + 0.19}]
    layout::via via2 $riser $end_y
    riser_reach bias $end_y

    # tie the guard ring to vss at its lower-left corner
    ring_tap $guard_channel vss $x $y

    # bring comp up to metal3
    set comp_x [expr {$x + 3.23}]
    layout::stack 1 3 $comp_x $end_y
    return [list $comp_x $end_y]
}

# Draw the MIM units, Cc in the lower row and Cg in the upper row
# The generator's unit is a 30.4 um square with the top plate at its centre,
# and its bottom plate runs on to a metal4 strip at the right. All top plates
# are gate, and they join on metal4 in the gap between the rows, where no
# bottom-plate strip runs.
proc ota::draw_capacitors {x y comp} {
    variable mim_side
    set pitch_x [expr {$mim_side + 3.86}]
    set pitch_y [expr {$mim_side + 3.4}]
    set unit_x [expr {$mim_side + 1.86}]
    set unit_y [expr {$mim_side + 0.4}]
    set plate_centre [expr {$unit_y / 2.0}]
    foreach {name column row} {xcc1 0 0 xcc2 1 0 xcg1 0 1 xcg2 1 1} {
        set ux [expr {$x + $column * $pitch_x}]
        set uy [expr {$y + $row * $pitch_y}]
        layout::device sky130_fd_pr__cap_mim_m3_1 $name $ux $uy [list w $mim_side l $mim_side]
    }

    # join the bottom plates of each row on metal3
    set right [expr {$x + $pitch_x + $unit_x}]
    layout::rect metal3 $x $y $right [expr {$y + $unit_y}]
    layout::rect metal3 $x [expr {$y + $pitch_y}] $right [expr {$y + $pitch_y + $unit_y}]

    # join the top plates on metal4 and take gate to its riser
    set gap_y [expr {$y + $unit_y + 1.5}]
    foreach column {0 1} {
        set centre [expr {$x + $column * $pitch_x + $plate_centre}]
        layout::rect metal4 [expr {$centre - 1.0}] [expr {$y + $plate_centre}] [expr {$centre + 1.0}] [expr {$y + $pitch_y + $plate_centre}]
    }
    set riser [riser_x gate]
    layout::rect metal4 [expr {$riser - 0.26}] [expr {$gap_y - 0.5}] [expr {$x + $pitch_x + $plate_centre + 1.0}] [expr {$gap_y + 0.5}]
    layout::via via3 $riser $gap_y
    riser_reach gate $gap_y

    # take comp from Rz into the lower row's bottom plates
    lassign $comp comp_x comp_y
    layout::rect metal3 [expr {$comp_x - 0.25}] [expr {$comp_y - 0.5}] [expr {$x + 1.0}] [expr {$comp_y + 0.5}]

    # take vdd from its riser into the upper row's bottom plates
    set vdd_y [expr {$y + $pitch_y + $plate_centre}]
    set riser [riser_x vdd]
    layout::rect metal3 [expr {$riser - 0.25}] [expr {$vdd_y - 1.0}] [expr {$x + 1.0}] [expr {$vdd_y + 1.0}]
    riser_reach vdd $vdd_y
}

# Draw cell ota
proc ota::draw {} {
    variable stubs
    variable riser_ends
    variable channel_nets
    variable channel_base
    variable left
    variable rows
    variable track_pitch
    set stubs {}
    array unset riser_ends
    array unset channel_nets
    array unset channel_base

    load ota -silent
    puts "ota: drawing rows, Rz and capacitors"

    # draw the rows from the bottom up
    set base 2.0
    foreach {row kind sd_nets gate_nets devices} $rows {
        set top [draw_row $row $kind $sd_nets $gate_nets $devices $base]
        set base [expr {$top + $track_pitch}]
        set last_gate ${row}_gate
    }

    # draw Rz and the capacitors above the last gate channel
    set upper_y [expr {[channel_top $last_gate] + 1.2}]
    set comp [draw_resistor [expr {$left + 0.2}] $upper_y $last_gate]
    draw_capacitors [expr {$left + 6.5}] $upper_y $comp

    # wire the channels, the pins and the spine
    draw_channels
    draw_pins
    draw_risers

    # report the outline
    set scale [expr {1.0 / [layout::units_per_um]}]
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "ota: drew outline %.2f x %.2f um, %d stubs" \
        [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}] [llength $stubs]]
}
