# res_ladder: res_high_po strips in series with taps

namespace eval tarsel::ladder {
    # Width class and drawn width in um
    variable classes {
        0p35 0.35
        0p69 0.69
        1p41 1.41
        2p85 2.85
        5p73 5.73
    }
    variable max_length 50.0
    variable max_segments 16
    variable max_dummies 2
}

# A head runs one contact slot (licon.1c) past the body, with li.5 at both ends of the slot.
# Magic extracts L as the drawn xhrpoly plus li.5 at each end, where the POLYRES marker reaches
# the slots, so we draw the body that much shorter than L.
proc tarsel::ladder::head_length {} {
    return [expr {[tarsel::rules::get polyres_licon_length] + 2 * [tarsel::rules::get li_licon_end]}]
}

proc tarsel::ladder::min_length {} {
    set length [expr {[tarsel::rules::get polyres_width] + 2 * [tarsel::rules::get li_licon_end]}]
    return [string trimright [string trimright [format %.3f $length] 0] .]
}

proc tarsel::ladder::spec {} {
    variable classes
    variable max_length
    variable max_segments
    variable max_dummies
    set taps {}
    for {set k 1} {$k < $max_segments} {incr k} {
        lappend taps T$k
    }
    return [list \
        [list kit      sky130A      enum $tarsel::params::kits] \
        [list width    0p35         enum [dict keys $classes]] \
        [list length   [min_length] real [min_length] $max_length] \
        [list segments 2            int 2 $max_segments] \
        [list dummies  1            int 0 $max_dummies] \
        [list nets     {}           nets [list P {*}$taps M B]] \
        [list origin   {0 0}        point] \
        [list views    {}           folder]]
}

proc tarsel::res_ladder {{given {}}} {
    set plan [tarsel::params::resolve res_ladder [tarsel::ladder::spec] $given]
    set plan [tarsel::ladder::terminals $plan]
    set views [dict get $plan views]
    if {$views ne ""} {
        tarsel::views::ready res_ladder $views
    }
    set plan [tarsel::ladder::strips $plan]
    set plan [tarsel::ladder::joins $plan]
    tarsel::ladder::place $plan

    tarsel::ladder::paint_strips $plan
    tarsel::ladder::paint_metal $plan
    set plan [tarsel::ladder::label_pins $plan]
    tarsel::ladder::paint_body_ties $plan
    set plan [tarsel::ladder::paint_ring $plan]
    set description [tarsel::ladder::describe $plan]
    if {$views ne ""} {
        tarsel::views::write_current $views $description
    }
    return $description
}

# Net of every node from P through the taps to M. A tap past the last segment does not exist,
# and renaming one is refused rather than dropped. Two nodes on one net would short the
# segments between them, which no drawn wire does.
proc tarsel::ladder::terminals {plan} {
    dict with plan {}
    set last [expr {$segments - 1}]
    set taps [expr {$last == 1 ? "one tap, T1" : "taps T1 to T$last"}]
    dict for {terminal net} $nets {
        if {[regexp {^T(\d+)$} $terminal -> k] && $k > $last && $net ne $terminal} {
            error "res_ladder: nets renames $terminal, but a ladder of $segments segments has $taps"
        }
    }
    set terminals [list P]
    for {set k 1} {$k <= $last} {incr k} {
        lappend terminals T$k
    }
    lappend terminals M
    set nodes {}
    set owners {}
    foreach terminal $terminals {
        set net [dict get $nets $terminal]
        if {[dict exists $owners $net]} {
            error "res_ladder: nets puts [dict get $owners $net] and $terminal on one net $net, which shorts the segments between them"
        }
        dict set owners $net $terminal
        lappend nodes $net
    }
    return [tarsel::fet::keep $plan nodes]
}

# Strips side by side: dummies, segments, dummies. Every strip is a body with a contact head at
# each end, and y = 0 is the bottom of the bodies. We keep poly.9 between strips, as the kit's
# generator does, although both DRC decks also passed strips at poly.2 (0.21 um).
proc tarsel::ladder::strips {plan} {
    variable classes
    dict with plan {}
    set w [dict get $classes $width]
    set head [head_length]
    set body [expr {$length - 2 * [tarsel::rules::get li_licon_end]}]
    set pitch [expr {$w + [tarsel::rules::get polyres_space]}]
    set count [expr {$segments + 2 * $dummies}]
    set lefts {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lefts [expr {$i * $pitch}]
    }
    set bottom [expr {-$head}]
    set top [expr {$body + $head}]
    set xlast [expr {[lindex $lefts end] + $w}]
    return [tarsel::fet::keep $plan w head body pitch count lefts bottom top xlast]
}

# Head of strip i at one end, as a box
proc tarsel::ladder::head_box {plan i end} {
    dict with plan {}
    set x0 [lindex $lefts $i]
    if {$end eq "bottom"} {
        return [list $x0 $bottom [expr {$x0 + $w}] 0]
    }
    return [list $x0 $body [expr {$x0 + $w}] $top]
}

# Box over the heads of strips first to last at one end
proc tarsel::ladder::span {plan first last end} {
    return [tarsel::draw::grow [head_box $plan $first $end] [head_box $plan $last $end]]
}

# met1 joins: segment k meets segment k + 1 on a bridge across their heads, at the top after an
# even k and at the bottom after an odd one. Each ladder end has a bar from its free head over
# the heads of its dummies, and a strap over each dummy ties the dummy's two heads together.
proc tarsel::ladder::joins {plan} {
    dict with plan {}
    set first $dummies
    set final [expr {$dummies + $segments - 1}]
    set bridges {}
    for {set k 0} {$k < $segments - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
        lappend bridges [span $plan [expr {$first + $k}] [expr {$first + $k + 1}] $end]
    }
    set final_end [expr {$segments % 2 == 0 ? "bottom" : "top"}]
    set p_bar [span $plan 0 $first bottom]
    set m_bar [span $plan $final [expr {$count - 1}] $final_end]

    set straps {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i < $first || $i > $final} {
            set x0 [lindex $lefts $i]
            lappend straps [list $x0 $bottom [expr {$x0 + $w}] $top]
        }
    }
    return [tarsel::fet::keep $plan bridges p_bar m_bar straps]
}

proc tarsel::ladder::ring_width {} {
    return [tarsel::rules::get licon_size]
}

# Gap from the strips to the box the ring is drawn around. The ring keeps difftap.3 from that
# box, and its tap must keep poly.9 from the resistor poly.
proc tarsel::ladder::ring_gap {} {
    return [expr {[tarsel::rules::get polyres_space] - [tarsel::ring::clearance p 1 [ring_width] none]}]
}

# Start drawing so that the lower left corner of the ring lies on the origin
proc tarsel::ladder::place {plan} {
    dict with plan {}
    set band [ring_width]
    set metal [expr {max($band, [tarsel::ring::contact_offset $band] + [tarsel::rules::get licon_size] + [tarsel::rules::get met1_mcon_enclosure])}]
    set reach [expr {[tarsel::rules::get polyres_space] + $metal}]
    lassign $origin ox oy
    tarsel::draw::begin [list [expr {$ox + $reach}] [expr {$oy + $reach - $bottom}]]
}

# Bodies and heads. A head is one xpc contact, whose slot Magic cuts 0.08 um in from its edges,
# and mcon over it stops met1.5 short of its edges.
proc tarsel::ladder::paint_strips {plan} {
    dict with plan {}
    set inset [tarsel::rules::get met1_mcon_end]
    foreach x0 $lefts {
        set x1 [expr {$x0 + $w}]
        tarsel::draw::rect xhrpoly $x0 0 $x1 $body
        foreach {y0 y1} [list $bottom 0 $body $top] {
            tarsel::draw::rect xpc $x0 $y0 $x1 $y1
            tarsel::draw::rect mcon [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
            tarsel::draw::rect metal1 $x0 $y0 $x1 $y1
        }
    }
}

proc tarsel::ladder::paint_metal {plan} {
    dict with plan {}
    foreach box [list {*}$bridges $p_bar $m_bar {*}$straps] {
        tarsel::draw::rect metal1 {*}$box
    }
}

# P and M on their end bars, each tap on its bridge
proc tarsel::ladder::label_pins {plan} {
    dict with plan {}
    set shapes [list [lindex $nodes 0] $p_bar]
    foreach net [lrange $nodes 1 end-1] bridge $bridges {
        lappend shapes $net $bridge
    }
    lappend shapes [lindex $nodes end] $m_bar
    set pins {}
    foreach {net shape} $shapes {
        tarsel::draw::pin $net metal1 {*}$shape
        dict lappend pins $net [list metal1 {*}[tarsel::draw::placed $shape]]
    }
    set row_core [tarsel::draw::placed $tarsel::draw::extent]
    return [tarsel::fet::keep $plan shapes pins row_core]
}

# A node renamed onto the body net runs on met1 into the ring beyond its end, so that the one
# port is one net in the layout too
proc tarsel::ladder::paint_body_ties {plan} {
    dict with plan {}
    set reach [expr {[tarsel::rules::get polyres_space] + [ring_width] / 2.0}]
    foreach {net shape} $shapes {
        if {$net ne [dict get $nets B]} {
            continue
        }
        lassign $shape x0 y0 x1 y1
        if {$y0 <= $bottom + 1e-9} {
            tarsel::draw::rect metal1 $x0 [expr {$bottom - $reach}] $x1 $y0
        } else {
            tarsel::draw::rect metal1 $x0 $y1 $x1 [expr {$top + $reach}]
        }
    }
}

# p ring on B over the substrate that every body sits on
proc tarsel::ladder::paint_ring {plan} {
    dict with plan {}
    set gap [ring_gap]
    lassign $row_core x0 y0 x1 y1
    set around [lmap value [list [expr {$x0 - $gap}] [expr {$y0 - $gap}] [expr {$x1 + $gap}] [expr {$y1 + $gap}]] {format %.3f $value}]
    set ring [tarsel::guard_ring [list type p around $around width [ring_width] net [dict get $nets B]]]
    return [tarsel::fet::keep $plan ring]
}

# One device a segment, then one shorted device a dummy on the net of its ladder end
proc tarsel::ladder::describe {plan} {
    dict with plan {}
    set body_net [dict get $nets B]
    set ports {}
    foreach net [list {*}$nodes $body_net] {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    dict for {net boxes} [dict get $ring pins] {
        foreach box $boxes {
            dict lappend pins $net $box
        }
    }

    set device res_high_po_$width
    set l [format %.3f $length]
    set devices {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend devices [dict create name R[expr {$k + 1}] device $device L $l mult 1 \
            pins [list P [lindex $nodes $k] M [lindex $nodes $k+1] B $body_net]]
    }
    foreach net [list [lindex $nodes 0] [lindex $nodes end]] {
        for {set d 0} {$d < $dummies} {incr d} {
            lappend devices [dict create name R[expr {[llength $devices] + 1}] device $device L $l mult 1 \
                pins [list P $net M $net B $body_net]]
        }
    }

    set bbox [lmap value [tarsel::draw::grow $row_core [dict get $ring bbox]] {format %.3f $value}]
    set core [lmap value [tarsel::draw::grow $row_core [dict get $ring core]] {format %.3f $value}]
    return [dict create \
        kind res_ladder \
        bbox $bbox \
        core $core \
        ports $ports \
        pins $pins \
        devices $devices \
        segments $segments \
        class $width \
        ring $ring]
}
