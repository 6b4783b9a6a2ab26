# Hohscal core layout
set layout_folder [file dirname [file normalize [info script]]]
source [file join $layout_folder common.tcl]
source [file join $layout_folder ota.tcl]
source [file join $layout_folder mirror_bank.tcl]
source [file join $layout_folder sc_resistor.tcl]

namespace eval core {
    variable hold_side 28.75
    variable hold_columns 4
    variable hold_rows 3
    variable track_pitch 2.5
}

# Draw cell hold_capacitor, C_H as twelve MIM units on BIAS
# Each column's top plates join on metal4, and the columns join on metal5
# through via4 cuts in the gaps between rows, clear of the MIM contacts.
proc core::draw_hold_capacitor {} {
    variable hold_side
    variable hold_columns
    variable hold_rows

    load hold_capacitor -silent
    set pitch_x [expr {$hold_side + 4.0}]
    set pitch_y [expr {$hold_side + 3.0}]
    set half_x [expr {($hold_side + 1.86) / 2.0}]
    set half_y [expr {($hold_side + 0.40) / 2.0}]

    # draw the units
    set index 0
    for {set row 0} {$row < $hold_rows} {incr row} {
        for {set column 0} {$column < $hold_columns} {incr column} {
            incr index
            set x [expr {$half_x + 0.5 + $column * $pitch_x}]
            set y [expr {$half_y + 0.5 + $row * $pitch_y}]
            layout::mim_unit ch$index $x $y $hold_side
            set centre($column,$row) [list $x $y]
        }
    }

    # join every bottom plate in one metal3 sheet on vss
    lassign $centre(0,0) left bottom
    lassign $centre([expr {$hold_columns - 1}],[expr {$hold_rows - 1}]) right top
    set sheet_top [expr {$top + $half_y}]
    layout::rect metal3 [expr {$left - $half_x}] [expr {$bottom - $half_y}] [expr {$right + $half_x}] $sheet_top

    # join the top plates
    set plate_offset -0.73
    set last_row [expr {$hold_rows - 1}]
    for {set column 0} {$column < $hold_columns} {incr column} {
        set x [expr {[lindex $centre($column,0) 0] + $plate_offset}]
        layout::rect metal4 [expr {$x - 1.0}] [lindex $centre($column,0) 1] [expr {$x + 1.0}] [lindex $centre($column,$last_row) 1]
        for {set row 0} {$row < $last_row} {incr row} {
            set gap_y [expr {([lindex $centre($column,$row) 1] + [lindex $centre($column,[expr {$row + 1}]) 1]) / 2.0}]
            layout::via via4 $x $gap_y
            set gaps($row) $gap_y
        }
    }
    set first_x [expr {[lindex $centre(0,0) 0] + $plate_offset}]
    set last_x [expr {[lindex $centre([expr {$hold_columns - 1}],0) 0] + $plate_offset}]
    for {set row 0} {$row < $last_row} {incr row} {
        layout::rect metal5 [expr {$first_x - 1.0}] [expr {$gaps($row) - 1.0}] [expr {$last_x + 1.0}] [expr {$gaps($row) + 1.0}]
    }

    # bring BIAS up past the top row to a metal2 pin
    set height [expr {$sheet_top + 4.0}]
    set bias_x [expr {($first_x + $last_x) / 2.0}]
    layout::rect metal5 [expr {$bias_x - 1.0}] [expr {$gaps(0) - 1.0}] [expr {$bias_x + 1.0}] [expr {$sheet_top + 2.0}]
    layout::stack 2 5 $bias_x [expr {$sheet_top + 2.0}]
    layout::rect metal2 [expr {$bias_x - 0.5}] [expr {$sheet_top + 1.75}] [expr {$bias_x + 0.5}] $height
    layout::pin hold_capacitor bias metal2 [expr {$bias_x - 0.5}] [expr {$height - 1.0}] [expr {$bias_x + 0.5}] $height

    # bring vss from the sheet to a metal2 pin
    set vss_x [expr {$left - $half_x + 2.0}]
    layout::rect metal3 [expr {$vss_x - 0.5}] [expr {$sheet_top - 0.5}] [expr {$vss_x + 0.5}] [expr {$sheet_top + 2.25}]
    layout::via via2 $vss_x [expr {$sheet_top + 2.0}]
    layout::rect metal2 [expr {$vss_x - 0.5}] [expr {$sheet_top + 1.75}] [expr {$vss_x + 0.5}] $height
    layout::pin hold_capacitor vss metal2 [expr {$vss_x - 0.5}] [expr {$height - 1.0}] [expr {$vss_x + 0.5}] $height
}

# Return the outline of a drawn cell in um
proc core::outline {cell} {
    load $cell -silent
    select top cell
    set corners [select bbox]
    select clear
    return [layout::to_um $corners]
}

# Place a cell in core with its outline's lower-left corner on a point
proc core::place {cell x y} {
    variable origin
    variable offset
    lassign $origin($cell) left bottom
    layout::box 0 0 0 0
    getcell $cell
    identify $cell
    lassign [layout::instance_outline $cell] corner_x corner_y
    layout::move_instance $cell [expr {$x - $corner_x}] [expr {$y - $corner_y}]
    set offset($cell) [list [expr {$x - $left}] [expr {$y - $bottom}]]
}

# Return a cell's pin in core coordinates as {x1 y1 x2 y2 side}
# The side is the edge of the cell's outline that the pin touches.
proc core::pin_in_core {cell port} {
    variable offset
    variable origin
    if {![info exists ::pin($cell,$port)]} {
        error "core: cell $cell has no pin '$port'"
    }
    lassign $::pin($cell,$port) layer x1 y1 x2 y2
    lassign $origin($cell) left bottom right top
    if {abs($y1 - $bottom) < 0.01} {
        set side bottom
    } elseif {abs($y2 - $top) < 0.01} {
        set side top
    } elseif {abs($x2 - $right) < 0.01} {
        set side right
    } elseif {abs($x1 - $left) < 0.01} {
        set side left
    } else {
        error "core: pin $port of $cell does not touch the outline"
    }
    lassign $offset($cell) dx dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] $side]
}

# Record a vertical metal2 run and refuse one that touches another net's run
proc core::claim {net x1 y1 x2 y2} {
    variable runs
    foreach run $runs {
        lassign $run other a1 b1 a2 b2
        if {$other eq $net} {
            continue
        }
        if {$x1 < $a2 + 0.3 && $a1 < $x2 + 0.3 && $y1 < $b2 + 0.3 && $b1 < $y2 + 0.3} {
            error "core: metal2 of $net at x $x1..$x2 y $y1..$y2 meets $other"
        }
    }
    lappend runs [list $net $x1 $y1 $x2 $y2]
}

# Join a pin to its net's track
# Pins on a bottom or top edge run straight to the track. Pins on the right
# edge of the mirror bank run out into the gap beside it to a riser of their
# own, which climbs to a track above the bank or drops to one in the channel.
proc core::join_pin {cell port net} {
    variable track
    variable riser
    lassign [pin_in_core $cell $port] x1 y1 x2 y2 side
    set track_y $track($net)
    switch -- $side {
        bottom - top {
            set x [expr {($x1 + $x2) / 2.0}]
            set low [expr {min($y1, $track_y - 0.25)}]
            set high [expr {max($y2, $track_y + 0.25)}]
            claim $net $x1 $low $x2 $high
            layout::rect metal2 $x1 $low $x2 $high
            layout::via via2 $x $track_y
            return $x
        }
        right {
            set x $riser($net)
            set low [expr {min($y1, $track_y - 0.25)}]
            set high [expr {max($y2, $track_y + 0.25)}]
            claim $net $x2 $y1 [expr {$x + 0.5}] $y2
            layout::rect metal2 $x2 $y1 [expr {$x + 0.5}] $y2
            claim $net [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
            layout::rect metal2 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
            layout::via via2 $x $track_y
            return $x
        }
        default {
            error "core: no route from the $side edge of $cell"
        }
    }
}

# Draw cell core
proc core::draw {} {
    variable origin
    variable offset
    variable track
    variable riser
    variable runs
    variable track_pitch
    set runs {}

    # draw the blocks
    puts "core: drawing the blocks"
    ota::draw
    mirror_bank::draw
    sc_resistor::draw
    draw_hold_capacitor
    foreach cell {ota mirror_bank sc_resistor hold_capacitor} {
        set origin($cell) [outline $cell]
        lassign $origin($cell) x1 y1 x2 y2
        puts [format "core: %s is %.2f x %.2f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }

    # order the channel's tracks, top first
    # The outputs stay out of the channel, where BIAS would cross them on its
    # way down, and run on tracks above the mirror bank instead.
    set nets {vdd ibias_casc ibias_ota vbias gate sense bias vss phi1 phi2}
    set outputs {iout_unit iout_two_thirds iout_one_third}
    set wide {vdd vss}

    # order the mirror bank's right-edge pins
    # Pins that drop to the channel go lowest nearest the bank, and the
    # outputs that climb follow, highest nearest, so that no stub meets a riser.
    set down_pins {}
    set up_pins {}
    foreach {port net} {bias bias gate gate iout_unit iout_unit iout_two_thirds iout_two_thirds iout_one_third iout_one_third} {
        lassign $::pin(mirror_bank,$port) layer x1 y1 x2 y2
        if {$net in $outputs} {
            lappend up_pins [list $y1 $port $net]
        } else {
            lappend down_pins [list $y1 $port $net]
        }
    }
    set right_pins [concat [lsort -real -index 0 $down_pins] [lsort -real -decreasing -index 0 $up_pins]]

    # size the rows, the channel and the gap beside the mirror bank
    set margin 3.0
    set riser_pitch 2.0
    set left_channel 4.0
    set channel_height [expr {[llength $nets] * $track_pitch + 2.0 * $margin}]
    lassign [lrange $origin(hold_capacitor) 2 3] hold_width hold_height
    lassign [lrange $origin(sc_resistor) 2 3] sc_width sc_height
    lassign [lrange $origin(mirror_bank) 2 3] mirror_width mirror_height
    set bottom_height [expr {max($hold_height, $sc_height)}]
    set channel_bottom [expr {$bottom_height + 1.0}]
    set channel_top [expr {$channel_bottom + $channel_height}]
    set gap_width [expr {[llength $right_pins] * $riser_pitch + 2.0 * $margin}]

    # place the blocks
    load core -silent
    set mirror_x $left_channel
    set ota_x [expr {$mirror_x + $mirror_width + $gap_width}]
    place mirror_bank $mirror_x $channel_top
    place ota $ota_x $channel_top
    place hold_capacitor $left_channel 0
    place sc_resistor [expr {$left_channel + $hold_width + 6.0}] 0

    # place the tracks, the outputs above the mirror bank, nearest riser lowest
    set index 0
    foreach net $nets {
        set track($net) [expr {$channel_top - $margin - $index * $track_pitch}]
        incr index
    }
    set index 0
    foreach entry [lsort -real -decreasing -index 0 $up_pins] {
        lassign $entry y port net
        set track($net) [expr {$channel_top + $mirror_height + $margin + $index * $track_pitch}]
        incr index
    }

    # place the risers beside the mirror bank
    set index 0
    foreach entry $right_pins {
        lassign $entry y port net
        set riser($net) [expr {$mirror_x + $mirror_width + $margin + $index * $riser_pitch}]
        incr index
    }

    # join every pin to its track
    set reach {}
    foreach {cell port net} {
        mirror_bank vss vss  mirror_bank ibias_casc ibias_casc
        mirror_bank bias bias  mirror_bank gate gate
        mirror_bank iout_unit iout_unit  mirror_bank iout_two_thirds iout_two_thirds
        mirror_bank iout_one_third iout_one_third
        ota vdd vdd  ota vss vss  ota vbias vbias  ota sense sense
        ota bias bias  ota gate gate  ota ibias ibias_ota
        sc_resistor bias bias  sc_resistor phi1 phi1  sc_resistor phi2 phi2
        sc_resistor vss vss
        hold_capacitor bias bias  hold_capacitor vss vss
    } {
        puts "core: joining $cell $port to $net"
        dict lappend reach $net [join_pin $cell $port $net]
    }

    # join the mirror bank's vdd rail to its track down the left side
    lassign [pin_in_core mirror_bank vdd] x1 y1 x2 y2
    set x [expr {$left_channel / 2.0}]
    layout::rect metal2 [expr {$x - 0.75}] $y1 [expr {$x1 + 0.5}] $y2
    claim vdd [expr {$x - 0.75}] [expr {$track(vdd) - 0.75}] [expr {$x + 0.75}] $y2
    layout::rect metal2 [expr {$x - 0.75}] [expr {$track(vdd) - 0.75}] [expr {$x + 0.75}] $y2
    layout::via via2 $x $track(vdd)
    dict lappend reach vdd $x

    # draw the tracks, each from the core's left edge to its last pin
    foreach net [concat $nets $outputs] {
        set half [expr {$net in $wide ? 0.75 : 0.4}]
        set xs [dict get $reach $net]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.5, 1.0)}]
        layout::rect metal3 0 [expr {$track($net) - $half}] $right [expr {$track($net) + $half}]
    }

    # label the core's ports at the left ends of the tracks
    foreach net {vdd vss vbias ibias_ota ibias_casc phi1 phi2 sense bias iout_unit iout_two_thirds iout_one_third} {
        set half [expr {$net in $wide ? 0.75 : 0.4}]
        layout::pin core $net metal3 0 [expr {$track($net) - $half}] 1.0 [expr {$track($net) + $half}]
    }
    puts "core: routed [llength $runs] metal2 runs"
}

# Draw the core and write its GDS beside the working folder
if {[catch {
    core::draw
    lassign [core::outline core] x1 y1 x2 y2
    puts [format "core: outline %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    gds write core.gds
    puts "core: wrote core.gds"
} message]} {
    puts stderr "core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
