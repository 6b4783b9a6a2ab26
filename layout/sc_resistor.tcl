# Switched-capacitor resistor layout
namespace eval sc_resistor {
    variable width 29.99
    variable length 16.44
    variable ring_depth 8.0
    variable channel 6.0
    variable column_gap 1.61
    variable row_gap 1.57
    variable lift 1.2
}

# Return the half width and half height of a MIM unit's metal3
# The generator's bottom plate reaches 0.93 um past the MIM on the sides and
# 0.2 um past it at the ends.
proc sc_resistor::half_size {width length} {
    return [list [expr {$width / 2.0 + 0.93}] [expr {$length / 2.0 + 0.2}]]
}

# Return the MIM width of each array column and length of each array row
# The two active units fill the middle column, and a ring of narrow dummies
# surrounds them, as deep as the ring is and as long as the edge they face.
proc sc_resistor::sizes {} {
    variable width
    variable length
    variable ring_depth
    return [list [list $ring_depth $width $ring_depth] [list $ring_depth $length $length $ring_depth]]
}

# Return the metal3 edges of every array column and row
proc sc_resistor::edges {} {
    variable column_gap
    variable row_gap
    lassign [sizes] widths lengths
    set columns {}
    set x 0.5
    foreach width $widths {
        lassign [half_size $width 0] half_x
        lappend columns [list $x [expr {$x + 2.0 * $half_x}]]
        set x [expr {$x + 2.0 * $half_x + $column_gap}]
    }
    set rows {}
    set y 0.5
    foreach length $lengths {
        lassign [half_size 0 $length] - half_y
        lappend rows [list $y [expr {$y + 2.0 * $half_y}]]
        set y [expr {$y + 2.0 * $half_y + $row_gap}]
    }
    return [list $columns $rows]
}

# Draw one MIM unit into its metal3 box
# The generator centres the unit's metal3 on the point, and its MIM sits
# 0.73 um left of that centre.
proc sc_resistor::unit {name x1 y1 x2 y2 coverage} {
    set width [expr {$x2 - $x1 - 1.86}]
    set length [expr {$y2 - $y1 - 0.4}]
    layout::device_at_centre sky130_fd_pr__cap_mim_m3_1 $name \
        [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
        [list w $width l $length ccov $coverage]
}

# Draw one dummy unit into its metal3 box, its top plate shorted to vss
# The short joins the full top plate to the bottom plate strip at the right.
proc sc_resistor::dummy {name x1 y1 x2 y2} {
    unit $name $x1 $y1 $x2 $y2 100
    layout::rect metal4 [expr {$x2 - 2.045}] [expr {$y1 + 0.395}] \
        [expr {$x2 - 0.345}] [expr {$y2 - 0.395}]
}

# Draw cell sc_resistor
proc sc_resistor::draw {} {
    variable channel
    variable lift

    load sc_resistor -silent
    lassign [edges] columns rows
    lassign [lindex $columns 1] active_left active_right
    set strip_x [expr {($active_left + $active_right) / 2.0 - 0.73}]
    lassign [lindex $rows 1] row1_bottom row1_top
    lassign [lindex $rows 2] row2_bottom row2_top
    set left [lindex $columns 0 0]
    set right [lindex $columns end 1]
    set bottom [lindex $rows 0 0]
    set base [lindex $rows end 1]

    # draw the two C_B units in the middle column
    # Draw the top plate's metal4 as the narrowest strip the generator allows,
    # because the extraction counts metal4 over metal3 through the MIM as
    # wiring capacitance on the top plate. The strip runs along the unit's
    # length, so the units lie wide and short.
    unit cb1 $active_left $row1_bottom $active_right $row1_top 1
    unit cb2 $active_left $row2_bottom $active_right $row2_top 1

    # draw the ring of dummies
    # The dummy above the active column is split in two, so that the top
    # node leaves the array through a channel straight above its strips.
    for {set row 0} {$row < [llength $rows]} {incr row} {
        for {set column 0} {$column < [llength $columns]} {incr column} {
            lassign [lindex $columns $column] x1 x2
            lassign [lindex $rows $row] y1 y2
            if {$column == 1 && ($row == 1 || $row == 2)} {
                continue
            }
            if {$column == 1 && $row == [llength $rows] - 1} {
                set half_channel [expr {$channel / 2.0}]
                set split [expr {$strip_x - $half_channel - $x1}]
                dummy dummy_${column}_${row}_left [expr {$strip_x - $half_channel - $split}] $y1 \
                    [expr {$strip_x - $half_channel}] $y2
                dummy dummy_${column}_${row}_right [expr {$strip_x + $half_channel}] $y1 \
                    [expr {$strip_x + $half_channel + $split}] $y2
                continue
            }
            dummy dummy_${column}_$row $x1 $y1 $x2 $y2
        }
    }

    # join every bottom plate in one metal3 sheet on vss
    layout::rect metal3 $left $bottom $right $base

    # clear the sheet under the top node's bridge and channel
    # The extraction counts the top node's coupling to the sheet as part of
    # the switched capacitance, so the sheet stays only where it joins plates.
    layout::box [expr {$strip_x - 2.0}] $row1_top [expr {$strip_x + 2.0}] $row2_bottom
    erase metal3
    layout::box [expr {$strip_x - $channel / 2.0}] $row2_top [expr {$strip_x + $channel / 2.0}] $base
    erase metal3

    # join the two top plates and run the top node up the channel
    set stack_y [expr {$base + $lift}]
    layout::rect metal4 [expr {$strip_x - 0.165}] [expr {$row1_top - 1.0}] \
        [expr {$strip_x + 0.165}] [expr {$row2_bottom + 1.0}]
    layout::rect metal4 [expr {$strip_x - 0.165}] [expr {$row2_top - 1.0}] \
        [expr {$strip_x + 0.165}] $stack_y

    # bring the top node down to metal1 between the switches
    layout::stack 1 4 $strip_x $stack_y

    # charge switch left of the stack, bias on its left
    # The two switches stand with their top-node strips 1.13 um apart and
    # their diffusions level at the bottom, where one metal1 bar joins them.
    set charge_x [expr {$strip_x - 0.9}]
    set charge_y [expr {$stack_y + 2.4}]
    layout::device_at_centre sky130_fd_pr__nfet_01v8 charge_switch $charge_x $charge_y {w 5 l 0.15 guard 0 botc 0}

    # discharge switch right of the stack, vss on its right
    set discharge_x [expr {$strip_x + 0.9}]
    set discharge_y [expr {$charge_y - 1.5}]
    layout::device_at_centre sky130_fd_pr__nfet_01v8 discharge_switch $discharge_x $discharge_y {w 2 l 0.15 guard 0 botc 0}

    # join the top node
    layout::rect metal1 [expr {$charge_x + 0.105}] [expr {$stack_y - 0.15}] \
        [expr {$discharge_x - 0.105}] [expr {$stack_y + 0.15}]

    # route bias to its pin
    set height [expr {$charge_y + 6.5}]
    set bias_x [expr {$strip_x - 4.0}]
    layout::rect metal1 [expr {$bias_x - 0.19}] [expr {$charge_y - 0.15}] [expr {$charge_x - 0.105}] [expr {$charge_y + 0.15}]
    layout::via via1 $bias_x $charge_y
    layout::rect metal2 [expr {$bias_x - 0.5}] [expr {$charge_y - 0.19}] [expr {$bias_x + 0.5}] $height
    layout::pin sc_resistor bias metal2 [expr {$bias_x - 0.5}] [expr {$height - 1.0}] [expr {$bias_x + 0.5}] $height

    # route phi1 from the charge switch's upper gate contact
    layout::rect metal1 [expr {$charge_x - 0.145}] [expr {$charge_y + 2.66}] [expr {$charge_x + 0.145}] [expr {$charge_y + 4.4}]
    layout::via via1 $charge_x [expr {$charge_y + 4.2}]
    layout::rect metal2 [expr {$charge_x - 0.5}] [expr {$charge_y + 4.0}] [expr {$charge_x + 0.5}] $height
    layout::pin sc_resistor phi1 metal2 [expr {$charge_x - 0.5}] [expr {$height - 1.0}] [expr {$charge_x + 0.5}] $height

    # route phi2 from the discharge switch's upper gate contact
    layout::rect metal1 [expr {$discharge_x - 0.145}] [expr {$discharge_y + 1.16}] [expr {$discharge_x + 0.145}] [expr {$charge_y + 3.7}]
    layout::via via1 $discharge_x [expr {$charge_y + 3.5}]
    layout::rect metal2 [expr {$discharge_x - 0.5}] [expr {$charge_y + 3.3}] [expr {$discharge_x + 0.5}] $height
    layout::pin sc_resistor phi2 metal2 [expr {$discharge_x - 0.5}] [expr {$height - 1.0}] [expr {$discharge_x + 0.5}] $height

    # substrate tap beside the discharge switch
    set vss_x [expr {$strip_x + 4.0}]
    layout::tap psub [expr {$vss_x - 0.5}] [expr {$discharge_y - 0.5}] [expr {$vss_x + 0.5}] [expr {$discharge_y + 0.5}]

    # join vss, the tap and the metal3 sheet
    layout::rect metal1 [expr {$discharge_x + 0.105}] [expr {$discharge_y - 0.15}] [expr {$vss_x + 0.19}] [expr {$discharge_y + 0.15}]
    layout::rect metal1 [expr {$vss_x - 0.19}] [expr {$discharge_y - 0.3}] [expr {$vss_x + 0.19}] [expr {$discharge_y + 1.39}]
    layout::via via1 $vss_x [expr {$discharge_y + 1.2}]
    layout::rect metal2 [expr {$vss_x - 0.5}] [expr {$discharge_y + 1.0}] [expr {$vss_x + 0.5}] $height
    layout::via via2 $vss_x [expr {$discharge_y + 1.6}]
    layout::rect metal3 [expr {$vss_x - 0.5}] [expr {$base - 0.5}] [expr {$vss_x + 0.5}] [expr {$discharge_y + 1.85}]
    layout::pin sc_resistor vss metal2 [expr {$vss_x - 0.5}] [expr {$height - 1.0}] [expr {$vss_x + 0.5}] $height
}
