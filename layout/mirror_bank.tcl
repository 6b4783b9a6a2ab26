# Mirror bank layout

namespace eval mirror_bank {
    # Set the array columns, 0 and 10 are dummies
    # The lower rows take the first pattern and the upper rows its reverse, so
    # that each group (M0, unit, two-thirds, one-third) has its centroid at the
    # array's centre.
    variable lower {D M U T M O U T M U D}
    variable upper {D U M T U O M T U M D}
    variable pitch 10.0

    # Map each group to its gate net, drain track and output
    # M's cascodes stand apart at the right, so only the outputs have tracks.
    variable gate_net  {M gate U filtered T filtered O filtered}
    variable drain_net {M 0 U 1 T 2 O 3}
    variable names     {M bias U iout_unit T iout_two_thirds O iout_one_third}
    variable outputs   {U T O}
}

# Draw the whole cell
proc mirror_bank::draw {} {
    variable lower
    variable upper
    variable pitch
    variable gate_net
    variable drain_net
    variable names
    variable outputs

    # Draw into a draft cell, flattened into mirror_bank at the end
    # Magic drops the poly resistor's RPM implant from a generator cell that
    # the parent's paint overlaps, so the finished cell must be flat.
    foreach cell {mirror_bank mirror_bank_draft} {
        if {[lsearch [cellname list allcells] $cell] >= 0} {
            cellname delete $cell
        }
    }
    cellname create mirror_bank_draft
    load mirror_bank_draft
    layout::box 0 0 0 0

    # Plan the floor in um
    # The four array rows are cascodes, cells, cells and cascodes, given by
    # their device origins.
    set o_a 11.82
    set o_b 24.79
    set o_c 38.02
    set o_d 50.99
    set x_array 37.0
    set columns [llength $lower]
    set x_end [expr {$x_array + $columns * $pitch}]
    set x_ring_left 24.0
    set x_ring_right [expr {$x_end + 0.6}]
    set y_ring_bottom 3.4
    set y_ring_top 59.61
    set x_connect [expr {$x_ring_right + 2.0}]

    # Set M's cascode group right of the output joins, in a well of its own
    # Three devices of 10 um fingers sit at a pitch of 2.8 um, with their gates
    # joined below, their sources above and their drains (BIAS) across the middle.
    set x_group [expr {$x_connect + 17.4}]
    set group_pitch 2.8
    set o_g 16.5
    set group_ring [list [expr {$x_group - 1.915}] 9.0 \
        [expr {$x_group + 2 * $group_pitch + 1.915}] 23.91]
    set width [expr {[lindex $group_ring 2] + 1.3}]
    set height 61.8
    puts "mirror_bank: drawing $columns columns, outline $width x $height um"

    # Place the PMOS array
    # M's columns get no cascode here, since BIAS must stay away from the outputs.
    for {set column 0} {$column < $columns} {incr column} {
        set centre [expr {$x_array + ($column + 0.5) * $pitch}]
        if {[lindex $lower $column] ne "M"} {
            layout::device_at_origin sky130_fd_pr__pfet_01v8 cascode_a_$column $centre $o_a \
                {w 5 l 0.5 nf 2 guard 0 topc 0 botc 1}
        }
        layout::device_at_origin sky130_fd_pr__pfet_01v8 cell_b_$column $centre $o_b \
            {w 10 l 4 nf 2 guard 0 topc 1 botc 0}
        layout::device_at_origin sky130_fd_pr__pfet_01v8 cell_c_$column $centre $o_c \
            {w 10 l 4 nf 2 guard 0 topc 0 botc 1}
        if {[lindex $upper $column] ne "M"} {
            layout::device_at_origin sky130_fd_pr__pfet_01v8 cascode_d_$column $centre $o_d \
                {w 5 l 0.5 nf 2 guard 0 topc 1 botc 0}
        }
    }

    # Draw the well, its ring and a tap row between the cell rows
    layout::rect nwell [expr {$x_ring_left - 0.3}] [expr {$y_ring_bottom - 0.3}] \
        [expr {$x_ring_right + 0.3}] [expr {$y_ring_top + 0.3}]
    layout::ring nsub $x_ring_left $y_ring_bottom $x_ring_right $y_ring_top 0.41
    layout::rect nsd $x_ring_left 31.2 $x_ring_right 31.61
    layout::rect nsc [expr {$x_ring_left + 0.5}] 31.32 [expr {$x_ring_right - 0.5}] 31.49
    layout::rect li $x_ring_left 31.32 $x_ring_right 31.49

    # Set the join points at the right side
    set drain_connect {}
    set output_connect {}
    for {set k 0} {$k < 4} {incr k} {
        lappend drain_connect [expr {$x_connect + $k * 1.5}]
        lappend output_connect [expr {$x_connect + 7.5 + $k * 1.5}]
    }
    set cascode_connect [expr {$x_connect + 6.0}]
    set vdd_connect [expr {$x_connect + 13.5}]
    set track_left [expr {$x_array + 0.2}]

    # Draw the drain tracks on metal2 and join both channels on metal3
    set y_drain_lower {}
    set y_drain_upper {}
    for {set k 0} {$k < 4} {incr k} {
        set y1 [expr {$o_a + 3.4 + $k}]
        set y2 [expr {$o_c + 5.9 + $k}]
        lappend y_drain_lower $y1
        lappend y_drain_upper $y2
        set xr [expr {[lindex $drain_connect $k] + 0.4}]
        layout::rect metal2 $track_left $y1 $xr [expr {$y1 + 0.5}]
        layout::rect metal2 $track_left $y2 $xr [expr {$y2 + 0.5}]
        layout::rect metal3 [expr {$xr - 0.7}] [expr {$y1 - 0.1}] $xr [expr {$y2 + 0.6}]
        layout::via via2 [expr {$xr - 0.35}] [expr {$y1 + 0.25}]
        layout::via via2 [expr {$xr - 0.35}] [expr {$y2 + 0.25}]
    }

    # Draw the output tracks and cascode bars on metal1, below and above
    # A vss track shields the outputs from the cascode bar, whose ripple
    # follows BIAS through the pass cascodes, and its riser takes the free
    # join position between them. vss is the quiet rail here: a vdd shield
    # passed the supply's bounce on to the outputs instead.
    set y_out_lower {U 6.3 T 5.3 O 4.3}
    set y_out_upper {U 56.2 T 57.2 O 58.2}
    set y_bar_lower 8.3
    set y_bar_upper 54.2
    set y_shield_lower 7.3
    set y_shield_upper 55.2
    set shield_connect [lindex $output_connect 0]
    set joins [list $cascode_connect $y_bar_lower $y_bar_upper $shield_connect $y_shield_lower $y_shield_upper]
    foreach group $outputs {
        set k [dict get $drain_net $group]
        lappend joins [lindex $output_connect $k] [dict get $y_out_lower $group] [dict get $y_out_upper $group]
    }
    foreach {xc y1 y2} $joins {
        set xr [expr {$xc + 0.4}]
        layout::rect metal1 $track_left $y1 $xr [expr {$y1 + 0.5}]
        layout::rect metal1 $track_left $y2 $xr [expr {$y2 + 0.5}]
        layout::rect metal3 [expr {$xr - 0.7}] [expr {$y1 - 0.1}] $xr [expr {$y2 + 0.6}]
        foreach y [list $y1 $y2] {
            layout::rect metal2 [expr {$xr - 0.7}] [expr {$y - 0.05}] $xr [expr {$y + 0.55}]
            layout::via via1 [expr {$xr - 0.35}] [expr {$y + 0.25}]
            layout::via via2 [expr {$xr - 0.35}] [expr {$y + 0.25}]
        }
    }

    # Draw the gate and filtered tracks in the middle channel
    set y_gate 30.5
    set y_filtered 31.9
    layout::rect metal2 12.55 $y_gate $width [expr {$y_gate + 0.5}]
    layout::rect metal2 13.75 $y_filtered [expr {$x_end - 0.2}] [expr {$y_filtered + 0.5}]

    # Strap the supply over the cell rows and tie it to the ring
    set straps [list [expr {$o_b - 1.5}] [expr {$o_b + 2.0}] [expr {$o_c - 2.0}] [expr {$o_c + 1.5}]]
    foreach {y1 y2} $straps {
        layout::rect metal2 [expr {$x_ring_left - 0.2}] $y1 [expr {$vdd_connect + 0.4}] $y2
        foreach x [list [expr {$x_ring_left + 0.205}] [expr {$x_ring_right - 0.205}]] {
            foreach y [list [expr {$y1 + 0.7}] [expr {$y2 - 0.7}]] {
                layout::tie $x $y 0.4
                layout::via via1 $x $y
            }
        }
        layout::via via2 $vdd_connect [expr {$y1 + 0.5}]
        layout::via via2 $vdd_connect [expr {$y2 - 0.5}]
    }

    # Wire each column
    for {set column 0} {$column < $columns} {incr column} {
        set centre [expr {$x_array + ($column + 0.5) * $pitch}]
        foreach pair {lower upper} {
            set group [lindex [set $pair] $column]
            if {$pair eq "lower"} {
                set strip_bottom [expr {$o_b - 5.18}]
                set strip_top [expr {$o_b + 4.82}]
                set gate_bottom [expr {$o_b + 5.025}]
                set gate_top [expr {$o_b + 5.255}]
                set cascode_bottom [expr {$o_a - 2.32}]
                set cascode_top [expr {$o_a + 2.68}]
                set cascode_gate_bottom [expr {$o_a - 2.755}]
                set cascode_gate_top [expr {$o_a - 2.525}]
                set y_vias [list [expr {$o_b - 1.0}] $o_b [expr {$o_b + 1.0}]]
                set y_bar $y_bar_lower
                set y_outs $y_out_lower
                set y_drains $y_drain_lower
                set stub_x [expr {$centre - 2.0}]
            } else {
                set strip_bottom [expr {$o_c - 4.82}]
                set strip_top [expr {$o_c + 5.18}]
                set gate_bottom [expr {$o_c - 5.255}]
                set gate_top [expr {$o_c - 5.025}]
                set cascode_bottom [expr {$o_d - 2.68}]
                set cascode_top [expr {$o_d + 2.32}]
                set cascode_gate_bottom [expr {$o_d + 2.525}]
                set cascode_gate_top [expr {$o_d + 2.755}]
                set y_vias [list [expr {$o_c - 1.0}] $o_c [expr {$o_c + 1.0}]]
                set y_bar $y_bar_upper
                set y_outs $y_out_upper
                set y_drains $y_drain_upper
                set stub_x [expr {$centre + 2.0}]
            }

            # Join the two gate straps of the cell
            layout::rect metal1 [expr {$centre - 4.125}] $gate_bottom [expr {$centre + 4.125}] $gate_top

            # Tie the sources to the supply strap
            foreach x [list [expr {$centre - 4.29}] [expr {$centre + 4.29}]] {
                foreach y $y_vias {
                    layout::via via1 $x $y
                }
            }

            # Join the cascode's gate straps
            if {$group ne "M"} {
                layout::rect metal1 [expr {$centre - 0.625}] $cascode_gate_bottom [expr {$centre + 0.625}] $cascode_gate_top
            }

            # Join drain and cascode source along the column
            # An M cell has no cascode here, so its drain reaches only its track.
            if {$group eq "M" && $pair eq "lower"} {
                layout::rect metal1 [expr {$centre - 0.15}] [lindex $y_drains 0] [expr {$centre + 0.15}] [expr {$strip_bottom + 0.2}]
            } elseif {$group eq "M"} {
                layout::rect metal1 [expr {$centre - 0.15}] [expr {$strip_top - 0.2}] [expr {$centre + 0.15}] [expr {[lindex $y_drains 0] + 0.5}]
            } elseif {$pair eq "lower"} {
                layout::rect metal1 [expr {$centre - 0.15}] [expr {$cascode_top - 0.2}] [expr {$centre + 0.15}] [expr {$strip_bottom + 0.2}]
            } else {
                layout::rect metal1 [expr {$centre - 0.15}] [expr {$strip_top - 0.2}] [expr {$centre + 0.15}] [expr {$cascode_bottom + 0.2}]
            }

            if {$group eq "D"} {
                # Tie the dummy cell's drain and gate to the supply
                foreach y $y_vias {
                    layout::via via1 $centre $y
                }
                if {$pair eq "lower"} {
                    layout::rect metal1 [expr {$centre - 4.405}] $strip_top [expr {$centre - 4.175}] $gate_top
                } else {
                    layout::rect metal1 [expr {$centre - 4.405}] $gate_bottom [expr {$centre - 4.175}] $strip_bottom
                }
                layout::rect metal1 [expr {$centre - 4.405}] $gate_bottom [expr {$centre - 4.125}] $gate_top

                # Short the dummy cascode to the supply through the column
                set y_mid [expr {($cascode_bottom + $cascode_top) / 2.0}]
                layout::rect metal1 [expr {$centre - 0.905}] [expr {$y_mid - 0.2}] [expr {$centre + 0.905}] [expr {$y_mid + 0.2}]
                if {$pair eq "lower"} {
                    layout::rect metal1 [expr {$centre - 0.905}] $cascode_gate_bottom [expr {$centre - 0.675}] $cascode_bottom
                } else {
                    layout::rect metal1 [expr {$centre - 0.905}] $cascode_top [expr {$centre - 0.675}] $cascode_gate_top
                }
                layout::rect metal1 [expr {$centre - 0.905}] $cascode_gate_bottom [expr {$centre - 0.625}] $cascode_gate_top
                continue
            }

            # Take the gate to its track
            set net [dict get $gate_net $group]
            set y_track [expr {$net eq "gate" ? $y_gate : $y_filtered}]
            if {$pair eq "lower"} {
                layout::rect metal1 [expr {$stub_x - 0.15}] $gate_bottom [expr {$stub_x + 0.15}] [expr {$y_track + 0.4}]
            } else {
                layout::rect metal1 [expr {$stub_x - 0.15}] [expr {$y_track + 0.1}] [expr {$stub_x + 0.15}] $gate_top
            }
            layout::via via1 $stub_x [expr {$y_track + 0.25}]

            # Take the drain to its track
            set k [dict get $drain_net $group]
            layout::via via1 $centre [expr {[lindex $y_drains $k] + 0.25}]
            if {$group eq "M"} {
                continue
            }

            # Take the cascode gate to its bar
            if {$pair eq "lower"} {
                layout::rect metal1 [expr {$centre + 0.3}] [expr {$y_bar + 0.1}] [expr {$centre + 0.6}] $cascode_gate_top
            } else {
                layout::rect metal1 [expr {$centre + 0.3}] $cascode_gate_bottom [expr {$centre + 0.6}] [expr {$y_bar + 0.4}]
            }

            # Join the cascode drains on metal2 and drop to the output track
            set y_join [expr {($cascode_bottom + $cascode_top) / 2.0}]
            layout::rect metal2 [expr {$centre - 1.0}] [expr {$y_join - 0.4}] [expr {$centre + 1.0}] [expr {$y_join + 0.4}]
            foreach x [list [expr {$centre - 0.79}] [expr {$centre + 0.79}]] {
                layout::via via1 $x $y_join
            }
            set y_out [dict get $y_outs $group]
            set x_drop [expr {$centre - 0.79}]
            if {$pair eq "lower"} {
                layout::rect metal2 [expr {$x_drop - 0.2}] $y_out [expr {$x_drop + 0.2}] $y_join
            } else {
                layout::rect metal2 [expr {$x_drop - 0.2}] $y_join [expr {$x_drop + 0.2}] [expr {$y_out + 0.5}]
            }
            layout::via via1 $x_drop [expr {$y_out + 0.25}]
        }
    }

    # Place xpc in the array's well and tie it to the upper bar
    layout::device_at_origin sky130_fd_pr__pfet_01v8 bias_pc 29.97 50.49 {w 1 l 8 nf 1 guard 0 topc 1 botc 0}
    layout::rect metal1 33.7 51.015 34.23 51.245
    layout::rect metal1 34.0 50.81 34.23 51.245
    layout::rect metal1 34.0 51.0 34.3 [expr {$y_bar_upper + 0.5}]
    layout::rect metal1 34.0 $y_bar_upper $track_left [expr {$y_bar_upper + 0.5}]
    layout::tie [expr {$x_ring_left + 0.205}] 50.3 0.4
    layout::rect metal1 $x_ring_left 50.1 25.94 50.5

    # Place the NMOS pair outside the well, in a substrate ring
    layout::device_at_origin sky130_fd_pr__nfet_01v8 bias_nb 17.29 5.785 {w 4 l 4 nf 1 guard 0 topc 1 botc 0}
    layout::device_at_origin sky130_fd_pr__nfet_01v8 bias_nc 17.29 12.285 {w 4 l 4 nf 1 guard 0 topc 1 botc 0}
    layout::ring psub 14.0 2.6 20.6 15.4 0.41

    # Join xnb's drain to its gate
    layout::rect metal1 19.32 7.63 19.55 8.02
    layout::rect metal1 19.2 7.79 19.55 8.02

    # Join the gates of xnb and xnc
    layout::rect metal1 17.15 7.79 17.45 14.52

    # Take xnc's drain to the lower bar
    layout::rect metal1 19.32 $y_bar_lower 19.55 10.2
    layout::rect metal1 19.32 $y_bar_lower $track_left [expr {$y_bar_lower + 0.5}]

    # Tie the sources to the ring
    foreach y {5.5 12.0} {
        layout::tie 14.205 [expr {$y + 0.2}] 0.4
        layout::rect metal1 14.0 $y 15.26 [expr {$y + 0.4}]
    }

    # Bring ibias_casc from the bottom edge to the diode
    layout::rect metal2 15.3 0 16.5 1.2
    layout::rect metal2 15.3 0.2 19.74 1.0
    layout::rect metal2 19.34 0.2 19.74 5.85
    layout::via via1 19.435 5.6

    # Take both substrate rings to vss at the bottom edge
    layout::rect metal2 0 0 14.7 1.2
    layout::tie 14.205 2.805 0.4
    layout::via via1 14.205 2.805
    layout::rect metal2 14.0 0 14.4 3.0

    # Bring vss along the bottom edge on metal3 to the shield's riser
    set x_shield [expr {$shield_connect + 0.4}]
    layout::rect metal3 13.8 0.2 $x_shield 1.0
    layout::via via2 14.2 0.6
    layout::rect metal3 [expr {$x_shield - 0.7}] 0.2 $x_shield [expr {$y_shield_lower - 0.1}]

    # Place R_F as twelve pieces in series
    # The pieces join alternately at the bottom and the top.
    layout::device_at_origin sky130_fd_pr__res_high_po_0p35 filter_resistor 6.07 30.955 {l 44.09 nx 12 guard 1}
    for {set i 0} {$i < 11} {incr i} {
        set x1 [expr {1.505 + 0.83 * $i - 0.125}]
        set x2 [expr {1.505 + 0.83 * ($i + 1) + 0.125}]
        if {$i % 2 == 0} {
            layout::rect metal1 $x1 6.9 $x2 7.3
        } else {
            layout::rect metal1 $x1 54.6 $x2 55.0
        }
    }
    layout::tie 6.0 6.265 0.4
    layout::via via1 6.0 6.265
    layout::rect metal2 5.8 0 6.2 6.5

    # Take the first piece to gate and the last to filtered
    layout::rect metal1 1.38 54.6 1.63 56.9
    layout::via via1 1.505 56.65
    layout::rect metal2 1.3 56.4 13.05 56.9
    layout::rect metal2 12.55 $y_gate 13.05 56.9
    layout::rect metal1 10.51 54.6 10.76 57.9
    layout::via via1 10.635 57.65
    layout::rect metal2 10.4 57.4 14.25 57.9
    layout::rect metal2 13.75 $y_filtered 14.25 57.9

    # Place C_F and the cascode capacitor over the array
    # Their bottom plates drop to the supply straps beside the MIM, where
    # via2 may lie.
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {47.77 + $k * 19.0}]
        layout::device_at_origin sky130_fd_pr__cap_mim_m3_1 filter_cap_$k $x 29.34 {w 15.68 l 15.68}
        foreach dy {-1.0 0 1.0} {
            layout::via via2 [expr {$x + 7.75}] [expr {$o_b + $dy}]
        }
        layout::rect metal4 [expr {$x - 8.0}] 36.9 [expr {$x - 6.0}] 38.7
    }
    layout::rect metal4 36.6 37.9 [expr {47.77 + 3 * 19.0 - 6.0}] 38.7
    layout::rect metal3 36.6 [expr {$y_filtered - 0.1}] 37.4 38.8
    layout::via via3 37.0 38.3
    layout::via via2 37.0 [expr {$y_filtered + 0.25}]

    layout::device_at_origin sky130_fd_pr__cap_mim_m3_1 cascode_cap 128.93 32.5 {w 22 l 22}
    foreach dy {-1.0 0 1.0} {
        layout::via via2 [expr {128.93 + 11.0}] [expr {$o_b + $dy}]
        layout::via via2 [expr {128.93 + 11.0}] [expr {$o_c - 0.5 + $dy}]
    }
    layout::rect metal4 124.5 43.0 126.0 46.0
    layout::rect metal3 124.85 45.0 125.65 54.85
    layout::via via3 125.25 45.5
    layout::rect metal2 124.95 54.1 125.55 54.8
    layout::via via2 125.25 54.45
    layout::via via1 125.25 54.45

    # Place M's cascodes xc0a-c in their own well right of the output joins
    # BIAS then lies only here, 4 um or more from every output wire, and runs
    # straight to its pin on the right edge.
    lassign $group_ring gx1 gy1 gx2 gy2
    layout::rect nwell [expr {$gx1 - 0.3}] [expr {$gy1 - 0.3}] [expr {$gx2 + 0.3}] [expr {$gy2 + 0.3}]
    layout::ring nsub $gx1 $gy1 $gx2 $gy2 0.41
    set group_centres {}
    for {set k 0} {$k < 3} {incr k} {
        set centre [expr {$x_group + $k * $group_pitch}]
        lappend group_centres $centre
        layout::device_at_origin sky130_fd_pr__pfet_01v8 pass_cascode_$k $centre $o_g \
            {w 10 l 0.5 nf 2 guard 0 topc 0 botc 1}
    }
    set x_last [lindex $group_centres end]

    # Join the group's gates below it and bring the cascode bias across on metal2
    layout::rect metal1 [expr {$x_group - 0.625}] [expr {$o_g - 5.255}] [expr {$x_last + 0.625}] [expr {$o_g - 5.025}]
    layout::rect metal1 [expr {$x_group - 0.25}] [expr {$o_g - 6.2}] [expr {$x_group + 0.25}] [expr {$o_g - 5.025}]
    layout::via via1 $x_group [expr {$o_g - 5.9}]
    layout::rect metal2 [expr {$cascode_connect - 0.3}] [expr {$o_g - 6.15}] [expr {$x_group + 0.2}] [expr {$o_g - 5.65}]
    layout::via via2 [expr {$cascode_connect + 0.05}] [expr {$o_g - 5.9}]

    # Join the group's sources above it and bring drain0 across on metal2
    set y_source [expr {$o_g + 5.73}]
    layout::rect metal1 [expr {$x_group - 0.15}] [expr {$y_source - 0.25}] [expr {$x_last + 0.15}] [expr {$y_source + 0.25}]
    foreach centre $group_centres {
        layout::rect metal1 [expr {$centre - 0.15}] [expr {$o_g + 4.98}] [expr {$centre + 0.15}] $y_source
    }
    layout::via via1 $x_group $y_source
    set x_drain0 [expr {[lindex $drain_connect 0] + 0.05}]
    layout::rect metal2 [expr {$x_drain0 - 0.35}] [expr {$y_source - 0.25}] [expr {$x_group + 0.2}] [expr {$y_source + 0.25}]
    layout::via via2 $x_drain0 $y_source

    # Join the group's drains across the middle into the bias pin
    set y_bias [expr {$o_g + 0.18}]
    layout::rect metal2 [expr {$x_group - 1.0}] [expr {$y_bias - 0.5}] $width [expr {$y_bias + 0.5}]
    foreach centre $group_centres {
        foreach x [list [expr {$centre - 0.79}] [expr {$centre + 0.79}]] {
            layout::via via1 $x $y_bias
        }
    }

    # Tie the group's ring to the first supply strap
    foreach x [list [expr {$gx1 + 1.0}] [expr {($gx1 + $gx2) / 2.0}] [expr {$gx2 - 1.0}]] {
        layout::tie $x [expr {$gy2 - 0.205}] 0.4
        layout::via via1 $x [expr {$gy2 - 0.205}]
    }
    layout::rect metal2 [expr {$vdd_connect + 0.4}] [lindex $straps 0] [expr {$gx2 + 0.2}] [lindex $straps 1]

    # Draw the supply rail and the output pin stubs
    # The outputs leave above the gate pin, the highest nearest the bank, so
    # that core.tcl takes them up and BIAS and the gate down without a crossing.
    layout::rect metal2 0 [expr {$height - 1.2}] $width $height
    layout::rect metal3 [expr {$vdd_connect - 0.4}] [expr {$o_b - 1.5}] [expr {$vdd_connect + 0.4}] $height
    layout::via via2 $vdd_connect [expr {$height - 0.6}]
    set pin_y [dict create M [expr {$y_bias - 0.5}] U 40.2 T 43.4 O 46.6]
    foreach group $outputs {
        set xc [expr {[lindex $output_connect [dict get $drain_net $group]] + 0.05}]
        set y [dict get $pin_y $group]
        layout::rect metal2 [expr {$xc - 0.4}] $y $width [expr {$y + 1.0}]
        layout::via via2 $xc [expr {$y + 0.5}]
    }
    layout::rect metal2 [expr {$width - 1.2}] [expr {$y_gate - 0.25}] $width [expr {$y_gate + 0.75}]

    # Flatten the draft into mirror_bank
    select top cell
    flatten mirror_bank
    load mirror_bank

    # Label the ports
    # vdd is a metal2 rail along the whole top side, and the others are
    # metal2 pins on the bottom and right sides.
    layout::pin mirror_bank vdd metal2 0 [expr {$height - 1.2}] $width $height
    layout::pin mirror_bank vss metal2 0 0 14.7 1.2
    layout::pin mirror_bank gate metal2 [expr {$width - 1.2}] [expr {$y_gate - 0.25}] $width [expr {$y_gate + 0.75}]
    layout::pin mirror_bank ibias_casc metal2 15.3 0 16.5 1.2

    foreach group {M U T O} {
        set y [dict get $pin_y $group]
        layout::pin mirror_bank [dict get $names $group] metal2 [expr {$width - 1.2}] $y $width [expr {$y + 1.0}]
    }

    # Fix the outline, in Magic's lambda of 0.01 um
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($height * 100)}]]
    select clear
}
