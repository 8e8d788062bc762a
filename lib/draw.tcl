# Painting helpers shared by the primitives

namespace eval tarsel::draw {
    variable origin {0 0}
    variable extent {}
    variable ports {}
}

# Forget the ports of the previous cell
proc tarsel::draw::new_cell {} {
    variable ports {}
}

proc tarsel::draw::um {value} {
    return [format %.3fum $value]
}

# Start a primitive at an origin, with an empty extent
proc tarsel::draw::begin {origin} {
    variable extent {}
    set tarsel::draw::origin $origin
}

# Stop on an edge between grid points. Magic would round it, and two edges that are meant to
# keep a rule's distance can round apart (licon.8a, via.5a and mcon.1 were seen that way).
proc tarsel::draw::on_grid {layer values} {
    foreach value $values {
        if {![tarsel::rules::on_grid $value]} {
            error "tarsel: $layer edge at $value um is off the 0.005 um grid"
        }
    }
}

# Paint one rectangle, given in the primitive's own coordinates
proc tarsel::draw::rect {layer x0 y0 x1 y1} {
    variable origin
    variable extent
    on_grid $layer [list $x0 $y0 $x1 $y1]
    lassign $origin ox oy
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um [expr {$ox + $x0}]] [um [expr {$oy + $y0}]] [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]]
    paint $layer
    if {$layer ni {nwell}} {
        set extent [grow $extent [list $x0 $y0 $x1 $y1]]
    }
}

# Label a port on metal. A second label with a port name that already exists joins that port.
proc tarsel::draw::pin {name layer x0 y0 x1 y1} {
    variable origin
    on_grid $layer [list $x0 $y0 $x1 $y1]
    lassign $origin ox oy
    box values [um [expr {$ox + $x0}]] [um [expr {$oy + $y0}]] [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]]
    label $name FreeSans 0.1um 0 0 0 c $layer
    variable ports
    if {![dict exists $ports $name]} {
        dict set ports $name [expr {[dict size $ports] + 1}]
    }
    port make [dict get $ports $name]
}

# Union of two boxes; an empty box is the identity
proc tarsel::draw::grow {box other} {
    if {$box eq ""} { return $other }
    lassign $box a0 b0 a1 b1
    lassign $other c0 d0 c1 d1
    return [list [expr {min($a0, $c0)}] [expr {min($b0, $d0)}] [expr {max($a1, $c1)}] [expr {max($b1, $d1)}]]
}

# Shift a box by the current origin, for the description a primitive returns
proc tarsel::draw::placed {box} {
    variable origin
    lassign $origin ox oy
    lassign $box x0 y0 x1 y1
    return [lmap value [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]] {format %.3f $value}]
}
