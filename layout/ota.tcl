# OTA layout

# The cell is drawn in bands from the bottom up: port pins, the NMOS source
# and drain channel, the NMOS row in its substrate ring, the NMOS gate channel,
# the PMOS source and drain channel, the PMOS row in its vdd well with the
# input pair in a well of its own, the PMOS gate channel, and on top Rz and
# the four MIM units. Every device terminal drops a metal1 stub into a
# channel, where each net has one horizontal metal2 track. Nets that reach
# more than one channel or a pin climb a metal3 riser in the spine along the
# left side, and the pins sit at the riser feet on the bottom edge.
# The drawing procedures of layout/common.tcl must be loaded first, as
# core.tcl does.
namespace eval ota {
    variable track_pitch 0.8
    variable riser_pitch 1.4
    variable risers {vdd vss ibias vbias sense bias gate ptail pcasc ncasc fold1 fold2 mirror}
    variable ports {vdd vss vbias sense bias gate ibias}

    # nets of each channel, lowest track first
    # The PMOS gate channel also takes Rz's guard ring to vss from above.
    variable channel_nets
    array set channel_nets {
        nmos_sd {vss ibias ptail pcasc ncasc fold1 fold2 mirror gate}
        nmos_gate {ibias ncasc}
        pmos_sd {vdd ptail pcasc pstack ncasc tail fold1 fold2 top1 top2 mirror gate}
        pmos_gate {vss ptail pcasc mirror sense vbias}
    }

    # lowest track of each channel, and the rows, in um
    variable channel_base
    array set channel_base {nmos_sd 2.0 nmos_gate 17.0 pmos_sd 18.6 pmos_gate 36.8}
    variable left 19.0
    variable nmos_y 10.4
    variable pmos_y 29.8
    variable upper_y 42.0
    variable resistor_length 58.3
    variable mim_side 30.0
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

# Place a kit transistor with its lower-left corner on a point
# The generator draws one finger, gate contact on top only, no guard ring.
proc ota::transistor {kind name x y width length} {
    set values [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} [list w $width l $length nf 1 guard 0 topc 1 botc 0] {
        dict set values $key $value
    }
    layout::box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$values
}

# Place an NMOS and record its stubs
# Source on the left strip, drain on the right, both reach down to the
# source and drain channel, and the gate reaches up to the gate channel.
# The offsets are those of the generator's one-finger device with its gate
# contact on top. Returns the device's right edge.
proc ota::nmos {name x width length source drain gate} {
    variable nmos_y
    transistor nfet_01v8 $name $x $nmos_y $width $length
    set bottom [expr {$nmos_y + 0.13}]
    stub nmos_sd $source [expr {$x + 0.03}] [expr {$x + 0.26}] $bottom
    stub nmos_sd $drain [expr {$x + $length + 0.32}] [expr {$x + $length + 0.55}] $bottom
    set centre [expr {$x + 0.29 + $length / 2.0}]
    stub nmos_gate $gate [expr {$centre - 0.13}] [expr {$centre + 0.13}] [expr {$nmos_y + $width + 0.52}]
    return [expr {$x + $length + 0.58}]
}

# Place a PMOS and record its stubs
# The generator's PMOS carries its own nwell, 0.18 um round the diffusion.
proc ota::pmos {name x width length source drain gate} {
    variable pmos_y
    transistor pfet_01v8 $name $x $pmos_y $width $length
    set bottom [expr {$pmos_y + 0.31}]
    stub pmos_sd $source [expr {$x + 0.21}] [expr {$x + 0.44}] $bottom
    stub pmos_sd $drain [expr {$x + $length + 0.5}] [expr {$x + $length + 0.73}] $bottom
    set centre [expr {$x + 0.47 + $length / 2.0}]
    stub pmos_gate $gate [expr {$centre - 0.13}] [expr {$centre + 0.13}] [expr {$pmos_y + $width + 0.745}]
    return [expr {$x + $length + 0.94}]
}

# Draw a tap ring of 0.6 um strips on locali, with no metal1
# kind is psub or nsub, as in layout::tap.
proc ota::ring {kind x1 y1 x2 y2} {
    switch -- $kind {
        psub {set diffusion psd; set contact psc}
        nsub {set diffusion nsd; set contact nsc}
        default {error "ota::ring: unknown kind '$kind'"}
    }
    set strips [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] \
        [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.6}] $y2] \
        [list [expr {$x2 - 0.6}] $y1 $x2 $y2]]
    foreach strip $strips {
        lassign $strip a b c d
        layout::rect $diffusion $a $b $c $d
    }
    foreach strip $strips {
        lassign $strip a b c d
        layout::rect locali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }

    # contact the strips, leaving the corners free for an mcon
    layout::rect $contact [expr {$x1 + 0.8}] [expr {$y1 + 0.2}] [expr {$x2 - 0.8}] [expr {$y1 + 0.4}]
    layout::rect $contact [expr {$x1 + 0.8}] [expr {$y2 - 0.4}] [expr {$x2 - 0.8}] [expr {$y2 - 0.2}]
    layout::rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.8}] [expr {$x1 + 0.4}] [expr {$y2 - 0.8}]
    layout::rect $contact [expr {$x2 - 0.4}] [expr {$y1 + 0.8}] [expr {$x2 - 0.2}] [expr {$y2 - 0.8}]
}

# Drop a ring's corner to a channel through an mcon
proc ota::ring_tap {channel net x y} {
    layout::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    layout::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    stub $channel $net [expr {$x - 0.13}] [expr {$x + 0.13}] $y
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

# Draw the NMOS row in its substrate ring
# The folding sinks are interdigitated A B B A in fingers of 1.2 um, in a
# pattern that is mirror-symmetric about its centre.
proc ota::draw_nmos_row {} {
    variable left
    variable nmos_y
    set gap 1.0
    set x [expr {$left + 1.4}]
    set x [expr {[nmos xmnb $x 4 4 vss ibias ibias] + $gap}]
    set x [expr {[nmos xmnt $x 2.4 4 vss ptail ibias] + $gap}]
    set x [expr {[nmos xmnp $x 0.8 4 vss pcasc ibias] + $gap}]
    set x [expr {[nmos xmnn $x 0.42 8 vss ncasc ncasc] + $gap}]
    set x [expr {[nmos xmsink1a $x 1.2 4 vss fold1 ibias] + $gap}]
    set x [expr {[nmos xmsink2a $x 1.2 4 fold2 vss ibias] + $gap}]
    set x [expr {[nmos xmsink2b $x 1.2 4 vss fold2 ibias] + $gap}]
    set x [expr {[nmos xmsink1b $x 1.2 4 fold1 vss ibias] + $gap}]
    set x [expr {[nmos xmnc1 $x 2 0.5 fold1 mirror ncasc] + $gap}]
    set x [expr {[nmos xmnc2 $x 2 0.5 fold2 gate ncasc] + $gap}]

    # ring the row and tie it to vss
    set ring_bottom [expr {$nmos_y - 1.2}]
    set ring_top [expr {$nmos_y + 4.57 + 0.6 + 0.6}]
    ring psub $left $ring_bottom [expr {$x + 0.4}] $ring_top
    ring_tap nmos_sd vss [expr {$left + 0.3}] [expr {$ring_bottom + 0.3}]
    return [expr {$x + 0.4}]
}

# Draw the PMOS row in its vdd well, and the input pair in a well on tail
# The cascoded top mirror is mirror-symmetric, and the pair is interdigitated
# A B B A in fingers of 2 um.
proc ota::draw_pmos_row {} {
    variable left
    variable pmos_y
    set gap 0.6
    set x [expr {$left + 1.4}]
    set x [expr {[pmos xmpt $x 4 4 vdd ptail ptail] + $gap}]
    set x [expr {[pmos xmpn $x 1.33 4 vdd ncasc ptail] + $gap}]
    set x [expr {[pmos xmtail $x 4 4 vdd tail ptail] + $gap}]
    set x [expr {[pmos xmpp2 $x 0.42 8 vdd pstack pcasc] + $gap}]
    set x [expr {[pmos xmpp1 $x 0.42 8 pstack pcasc pcasc] + $gap}]
    set x [expr {[pmos xmtop1 $x 2 4 vdd top1 mirror] + $gap}]
    set x [expr {[pmos xmpc1 $x 4 1 top1 mirror pcasc] + $gap}]
    set x [expr {[pmos xmpc2 $x 4 1 gate top2 pcasc] + $gap}]
    set x [expr {[pmos xmtop2 $x 2 4 top2 vdd mirror] + $gap}]

    # ring the vdd well and tie it to vdd
    set ring_bottom [expr {$pmos_y - 1.2}]
    set ring_top [expr {$pmos_y + 4.81 + 0.6 + 0.6}]
    set well_right [expr {$x + 0.4}]
    ring nsub $left $ring_bottom $well_right $ring_top
    layout::rect nwell [expr {$left - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$well_right + 0.2}] [expr {$ring_top + 0.2}]
    ring_tap pmos_sd vdd [expr {$left + 0.3}] [expr {$ring_bottom + 0.3}]

    # draw the pair in its own well, 1.4 um clear of the vdd well
    set pair_left [expr {$well_right + 0.2 + 1.4 + 0.2}]
    set x [expr {$pair_left + 1.4}]
    set x [expr {[pmos xmin1a $x 2 0.5 fold1 tail sense] + $gap}]
    set x [expr {[pmos xmin2a $x 2 0.5 tail fold2 vbias] + $gap}]
    set x [expr {[pmos xmin2b $x 2 0.5 fold2 tail vbias] + $gap}]
    set x [expr {[pmos xmin1b $x 2 0.5 tail fold1 sense] + $gap}]
    set pair_right [expr {$x + 0.4}]
    ring nsub $pair_left $ring_bottom $pair_right $ring_top
    layout::rect nwell [expr {$pair_left - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$pair_right + 0.2}] [expr {$ring_top + 0.2}]
    ring_tap pmos_sd tail [expr {$pair_left + 0.3}] [expr {$ring_bottom + 0.3}]
    return [expr {$pair_right + 0.2}]
}

# Draw Rz as four series pieces from the kit's generator
# Pieces 1 and 2 join at the top, 2 and 3 at the bottom, 3 and 4 at the top,
# so both ends come out at the bottom, bias on the left and comp on the right.
# Returns the comp terminal.
proc ota::draw_resistor {x y} {
    variable resistor_length
    set values [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    foreach {key value} [list l $resistor_length nx 4 guard 1] {
        dict set values $key $value
    }
    layout::box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrz {*}$values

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
    ring_tap pmos_gate vss $x $y

    # bring comp up to metal3
    set comp_x [expr {$x + 3.23}]
    layout::stack 1 3 $comp_x $end_y
    return [list $comp_x $end_y]
}

# Draw the four MIM units, Cc in the lower row and Cg in the upper row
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
        set values [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set values w $mim_side
        dict set values l $mim_side
        set ux [expr {$x + $column * $pitch_x}]
        set uy [expr {$y + $row * $pitch_y}]
        layout::box $ux $uy $ux $uy
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$values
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
    variable left
    variable upper_y
    set stubs {}
    array unset riser_ends

    load ota -silent
    puts "ota: drawing rows, Rz and capacitors"

    # draw the rows
    draw_nmos_row
    draw_pmos_row

    # draw Rz and the capacitors above the PMOS gate channel
    set comp [draw_resistor [expr {$left + 0.2}] $upper_y]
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
