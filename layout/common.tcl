# Core layout procedures
namespace eval layout {}

# Set the box in um
proc layout::box {x1 y1 x2 y2} {
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
}

# Paint one rectangle
proc layout::rect {layer x1 y1 x2 y2} {
    layout::box $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a port label over a rectangle of metal
proc layout::pin {cell name layer x1 y1 x2 y2} {
    layout::rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
    set ::pin($cell,$name) [list $layer $x1 $y1 $x2 $y2]
}

# Draw one via centred on a point, with its metal pads
# The pads are square and large enough for every enclosure rule of the cut.
proc layout::via {cut x y} {
    switch -- $cut {
        via1 {set size 0.26; set pad 0.38; set below metal1; set above metal2}
        via2 {set size 0.28; set pad 0.50; set below metal2; set above metal3}
        via3 {set size 0.32; set pad 0.52; set below metal3; set above metal4}
        via4 {set size 1.18; set pad 2.00; set below metal4; set above metal5}
        default {error "layout::via: unknown cut '$cut'"}
    }
    set half [expr {$pad / 2.0}]
    layout::rect $below [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    layout::rect $above [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$size / 2.0}]
    layout::rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias between two metals, for example 1 to 5
proc layout::stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        layout::via via$level $x $y
    }
}

# Place a kit device and return its bounding box in um
# The generator draws the device centred on its own origin, and the instance
# lands with its lower-left corner on the box.
proc layout::device {kind name x y parameters} {
    set values [sky130::${kind}_defaults]
    foreach {key value} $parameters {
        dict set values $key $value
    }
    layout::box $x $y $x $y
    magic::gencell sky130::$kind $name {*}$values
    return [layout::instance_outline $name]
}

# Return an instance's bounding box in um
proc layout::instance_outline {name} {
    select clear
    select cell $name
    set corners [select bbox]
    select clear
    return [layout::to_um $corners]
}

# Convert Magic's internal units to um
proc layout::to_um {values} {
    set scale [expr {1.0 / [layout::units_per_um]}]
    set result {}
    foreach value $values {
        lappend result [expr {$value * $scale}]
    }
    return $result
}

# Return Magic's internal units per um
proc layout::units_per_um {} {
    layout::box 0 0 1 1
    set values [magic::box values]
    return [expr {double([lindex $values 2] - [lindex $values 0])}]
}

# Return the centre of a bounding box
proc layout::centre {corners} {
    lassign $corners x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Place a kit device centred on a point and return its bounding box in um
# The generator's cells are symmetric about their own origin, so the centre of
# the bounding box is the device's centre. Moves snap to the 5 nm grid.
proc layout::device_at_centre {kind name x y parameters} {
    set corners [layout::device $kind $name 0 0 $parameters]
    lassign [layout::centre $corners] centre_x centre_y
    layout::move_instance $name [expr {$x - $centre_x}] [expr {$y - $centre_y}]
    return [layout::instance_outline $name]
}

# Move an instance by a distance in um, snapped to the 5 nm grid
proc layout::move_instance {name dx dy} {
    set dx [expr {round($dx * 200.0) / 200.0}]
    set dy [expr {round($dy * 200.0) / 200.0}]
    select clear
    select cell $name
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# Draw a kit MIM unit centred on a point
# The generator's unit is symmetric about its centre. Its top plate is the
# metal4 pad left of the centre, and the bottom plate comes out on metal3 and
# on a metal4 strip at the right edge. A coverage below 100 % narrows the top
# plate's metal4 to a strip 1.07 um wide centred 0.73 um left of the centre.
proc layout::mim_unit {name x y side {coverage 100}} {
    return [layout::device_at_centre sky130_fd_pr__cap_mim_m3_1 $name $x $y [list w $side l $side ccov $coverage]]
}

# Draw a tap strip with its contacts up to metal1
# kind is psub for a substrate tap or nsub for a well tap, which also needs
# its nwell drawn by the caller. The strip is at least 0.6 um in both sides.
proc layout::tap {kind x1 y1 x2 y2} {
    switch -- $kind {
        psub {set diffusion psd; set contact psc}
        nsub {set diffusion nsd; set contact nsc}
        default {error "layout::tap: unknown kind '$kind'"}
    }
    layout::rect $diffusion $x1 $y1 $x2 $y2
    layout::rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    layout::rect locali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    layout::rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    layout::rect metal1 [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
}

# Draw a tap ring of strips on locali, with no metal1
# kind is psub or nsub, as in layout::tap. Each strip's contact runs along
# its middle, 0.17 um wide, and stops short of the corners, which stay free
# for layout::tie. Metal1 may cross the ring anywhere.
proc layout::ring {kind x1 y1 x2 y2 {width 0.6}} {
    switch -- $kind {
        psub {set diffusion psd; set contact psc}
        nsub {set diffusion nsd; set contact nsc}
        default {error "layout::ring: unknown kind '$kind'"}
    }
    if {$width < 0.41} {
        error "layout::ring: strip width $width um below 0.41 um"
    }
    set strips [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach strip $strips {
        lassign $strip a b c d
        layout::rect $diffusion $a $b $c $d
        layout::rect locali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }

    # contact each strip along its middle, clear of the corners
    set inner [expr {$width / 2.0 - 0.085}]
    set outer [expr {$width / 2.0 + 0.085}]
    set end [expr {$width + 0.21}]
    layout::rect $contact [expr {$x1 + $end}] [expr {$y1 + $inner}] [expr {$x2 - $end}] [expr {$y1 + $outer}]
    layout::rect $contact [expr {$x1 + $end}] [expr {$y2 - $outer}] [expr {$x2 - $end}] [expr {$y2 - $inner}]
    layout::rect $contact [expr {$x1 + $inner}] [expr {$y1 + $end}] [expr {$x1 + $outer}] [expr {$y2 - $end}]
    layout::rect $contact [expr {$x2 - $outer}] [expr {$y1 + $end}] [expr {$x2 - $inner}] [expr {$y2 - $end}]
}

# Tie locali to metal1 through one mcon centred on a point
# The pads are square, size um a side, and the metal1 pad is at least
# 0.29 um tall for the mcon's enclosure rules. Take a size of 0.4 where the
# pad stands alone, for metal1's least area.
proc layout::tie {x y {size 0.26}} {
    set half [expr {$size / 2.0}]
    set tall [expr {max($half, 0.145)}]
    layout::rect locali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    layout::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    layout::rect metal1 [expr {$x - $half}] [expr {$y - $tall}] [expr {$x + $half}] [expr {$y + $tall}]
}

# Place a kit device with its own origin on a point and return its bounding box in um
# The generator draws each device about its own origin, which is not the
# centre of the bounding box where gate contacts stand on one side only.
# Wires can then be drawn from the generator's own device coordinates.
proc layout::device_at_origin {kind name x y parameters} {
    set parent [cellname list window]
    lassign [layout::device $kind $name 0 0 $parameters] placed_left placed_bottom

    # find the origin's place inside the device's own cell
    # Compare bounding boxes of paint on both sides, because the generator
    # may place the instance by a fixed outline that the paint overhangs.
    select clear
    select cell $name
    set definition [instance list celldef]
    select clear
    load $definition
    select top cell
    lassign [layout::to_um [select bbox]] left bottom
    select clear
    load $parent

    layout::move_instance $name [expr {$x + $left - $placed_left}] [expr {$y + $bottom - $placed_bottom}]
    return [layout::instance_outline $name]
}
