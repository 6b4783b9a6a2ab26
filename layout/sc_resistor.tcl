# Switched-capacitor resistor layout
namespace eval sc_resistor {
    variable side 15.66
    variable columns 4
    variable rows 4
}

# Return the half width and half height of a MIM unit's metal3
# The generator's bottom plate reaches 0.93 um past the MIM on the sides and
# 0.2 um past it at the ends.
proc sc_resistor::half_size {} {
    variable side
    return [list [expr {$side / 2.0 + 0.93}] [expr {$side / 2.0 + 0.2}]]
}

# Return the centre of one C_B array position
proc sc_resistor::unit_centre {column row} {
    lassign [half_size] half_x half_y
    set pitch_x [expr {2.0 * $half_x + 1.61}]
    set pitch_y [expr {2.0 * $half_y + 1.57}]
    return [list [expr {$half_x + 0.555 + $column * $pitch_x}] \
        [expr {$half_y + 0.785 + $row * $pitch_y}]]
}

# Tell whether an array position holds an active C_B unit
# The active units fill the middle of the array, ringed by dummies.
proc sc_resistor::is_active {column row} {
    variable columns
    variable rows
    return [expr {$row >= 1 && $row <= $rows - 2 && $column >= 1 && $column <= $columns - 2}]
}

# Draw cell sc_resistor
proc sc_resistor::draw {} {
    variable side
    variable columns
    variable rows

    load sc_resistor -silent
    lassign [half_size] half_x half_y
    set plate_half [expr {$side / 2.0 - 0.195}]

    # draw C_B units and dummies
    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lassign [unit_centre $column $row] x y
            if {[is_active $column $row]} {
                incr index
                # Draw the top plate's metal4 as a narrow strip, because the
                # extraction counts metal4 over metal3 through the MIM as wiring
                # capacitance, which a full plate would add to C_B.
                layout::mim_unit cb$index $x $y $side 5
            } else {
                layout::mim_unit dummy_${column}_$row $x $y $side
                # short the dummy's top plate to its bottom plate strip
                layout::rect metal4 [expr {$x + $side / 2.0 - 1.115}] [expr {$y - $plate_half}] \
                    [expr {$x + $side / 2.0 + 0.585}] [expr {$y + $plate_half}]
            }
        }
    }

    # join every bottom plate in one metal3 sheet on vss
    set last_column [expr {$columns - 1}]
    set last_row [expr {$rows - 1}]
    lassign [unit_centre 0 0] left bottom
    lassign [unit_centre $last_column $last_row] right top
    set base [expr {$top + $half_y}]
    layout::rect metal3 [expr {$left - $half_x}] [expr {$bottom - $half_y}] [expr {$right + $half_x}] $base

    # join the top plates of each column on metal4, and the columns on metal5
    # The via4 sits in the gap between the two active rows, because a via4 may
    # not stand on the MIM contacts that cover the top plate. The metal5 riser
    # runs up the gap between the first two columns.
    lassign [unit_centre 0 1] column0_x
    lassign [unit_centre 1 1] first_x row1_y
    lassign [unit_centre [expr {$columns - 2}] 2] last_x row2_y
    set bus_y [expr {($row1_y + $row2_y) / 2.0}]
    set riser_x [expr {($column0_x + $first_x) / 2.0}]
    for {set column 1} {$column <= $columns - 2} {incr column} {
        set x [expr {[lindex [unit_centre $column 1] 0] - 0.73}]
        layout::rect metal4 [expr {$x - 0.165}] $row1_y [expr {$x + 0.165}] $row2_y
        layout::via via4 $x $bus_y
        layout::rect metal4 [expr {$x - 1.0}] [expr {$row1_y + $plate_half}] [expr {$x + 1.0}] [expr {$row2_y - $plate_half}]
    }
    set top_x $riser_x
    set top_y [expr {$base + 4.3}]
    layout::rect metal5 [expr {$riser_x - 0.8}] [expr {$bus_y - 0.8}] [expr {$last_x - 0.73 + 0.8}] [expr {$bus_y + 0.8}]
    layout::rect metal5 [expr {$riser_x - 0.8}] [expr {$bus_y - 0.8}] [expr {$riser_x + 0.8}] [expr {$top_y + 1.0}]

    # clear the metal3 sheet under the top node's bus and riser
    # The extraction counts the top node's coupling to the sheet as part of
    # the switched capacitance, so the sheet stays only where it joins plates.
    layout::box [expr {$riser_x - 0.8}] [expr {$row1_y + $half_y}] [expr {$last_x + $half_x}] [expr {$row2_y - $half_y}]
    erase metal3
    layout::box [expr {$column0_x + $half_x}] [expr {$row1_y + $half_y}] [expr {$first_x - $half_x}] $base
    erase metal3

    # bring the top node down to metal1 above the array
    layout::stack 1 5 $top_x $top_y

    # charge switch, bias on its left, top node on its right
    set switch_y [expr {$base + 8.8}]
    set height [expr {$base + 15.3}]
    set charge_x [expr {$top_x - 2.77}]
    layout::device_at_centre sky130_fd_pr__nfet_01v8 charge_switch $charge_x $switch_y {w 5 l 0.15 guard 0 botc 0}

    # discharge switch, top node on its left, vss on its right
    set discharge_x [expr {$top_x + 2.73}]
    layout::device_at_centre sky130_fd_pr__nfet_01v8 discharge_switch $discharge_x $switch_y {w 2 l 0.15 guard 0 botc 0}

    # join the top node
    layout::rect metal1 [expr {$top_x - 0.19}] [expr {$top_y - 0.19}] [expr {$top_x + 0.19}] [expr {$switch_y + 0.15}]
    layout::rect metal1 [expr {$charge_x + 0.105}] [expr {$switch_y - 0.15}] [expr {$discharge_x - 0.105}] [expr {$switch_y + 0.15}]

    # route bias to its pin
    set bias_x [expr {$charge_x - 3.0}]
    layout::rect metal1 [expr {$bias_x - 0.19}] [expr {$switch_y - 0.15}] [expr {$charge_x - 0.105}] [expr {$switch_y + 0.15}]
    layout::via via1 $bias_x $switch_y
    layout::rect metal2 [expr {$bias_x - 0.5}] [expr {$switch_y - 0.19}] [expr {$bias_x + 0.5}] $height
    layout::pin sc_resistor bias metal2 [expr {$bias_x - 0.5}] [expr {$height - 1.0}] [expr {$bias_x + 0.5}] $height

    # route phi1 from the charge switch's upper gate contact
    layout::rect metal1 [expr {$charge_x - 0.145}] [expr {$switch_y + 2.66}] [expr {$charge_x + 0.145}] [expr {$switch_y + 4.4}]
    layout::via via1 $charge_x [expr {$switch_y + 4.2}]
    layout::rect metal2 [expr {$charge_x - 0.5}] [expr {$switch_y + 4.0}] [expr {$charge_x + 0.5}] $height
    layout::pin sc_resistor phi1 metal2 [expr {$charge_x - 0.5}] [expr {$height - 1.0}] [expr {$charge_x + 0.5}] $height

    # route phi2 from the discharge switch's upper gate contact
    layout::rect metal1 [expr {$discharge_x - 0.145}] [expr {$switch_y + 1.16}] [expr {$discharge_x + 0.145}] [expr {$switch_y + 3.7}]
    layout::via via1 $discharge_x [expr {$switch_y + 3.5}]
    layout::rect metal2 [expr {$discharge_x - 0.5}] [expr {$switch_y + 3.3}] [expr {$discharge_x + 0.5}] $height
    layout::pin sc_resistor phi2 metal2 [expr {$discharge_x - 0.5}] [expr {$height - 1.0}] [expr {$discharge_x + 0.5}] $height

    # substrate tap beside the switches
    set vss_x [expr {$discharge_x + 2.5}]
    layout::tap psub [expr {$vss_x - 1.0}] [expr {$switch_y - 3.4}] [expr {$vss_x + 1.0}] [expr {$switch_y - 2.6}]

    # join vss, the tap and the metal3 sheet
    layout::rect metal1 [expr {$discharge_x + 0.105}] [expr {$switch_y - 0.15}] [expr {$vss_x + 0.19}] [expr {$switch_y + 0.15}]
    layout::rect metal1 [expr {$vss_x - 0.19}] [expr {$switch_y - 3.2}] [expr {$vss_x + 0.19}] [expr {$switch_y + 1.2}]
    layout::via via1 $vss_x [expr {$switch_y + 1.0}]
    layout::rect metal2 [expr {$vss_x - 0.5}] [expr {$base + 1.585}] [expr {$vss_x + 0.5}] $height
    layout::via via2 $vss_x [expr {$base + 1.985}]
    layout::rect metal3 [expr {$vss_x - 0.5}] [expr {$base - 0.5}] [expr {$vss_x + 0.5}] [expr {$base + 2.235}]
    layout::pin sc_resistor vss metal2 [expr {$vss_x - 0.5}] [expr {$height - 1.0}] [expr {$vss_x + 0.5}] $height
}
