# mirror: an interdigitated 1:N current mirror in one row

namespace eval tarsel::mirror {
    variable max_count 16
    variable max_dummies 4
    variable max_row 64
    # Magic draws via1 with its border: the cut and the met1 and met2 that enclose it. Both
    # metals reach further on one pair of sides.
    variable via_size [expr {[tarsel::rules::get via_size] + 2 * [tarsel::rules::get met1_via_enclosure]}]
    variable via_end [expr {[tarsel::rules::get met1_via_end] - [tarsel::rules::get met1_via_enclosure]}]
}

proc tarsel::mirror::spec {} {
    variable max_count
    variable max_dummies
    return [list \
        [list kit       sky130A      enum $tarsel::params::kits] \
        [list device    nfet_01v8    enum [tarsel::fet::devices]] \
        [list w         0.42         real [tarsel::rules::get fet_width] $tarsel::fet::max_w] \
        [list l         0.15         real [tarsel::rules::get poly_width] $tarsel::fet::max_l] \
        [list ratio     1            int 1 $max_count] \
        [list units     2            int 1 $max_count] \
        [list dummies   1            int 1 $max_dummies] \
        [list nets      {}           nets {REF OUT S B}] \
        [list origin    {0 0}        point] \
        [list ring_omit {}           sides] \
        [list views     {}           folder]]
}

proc tarsel::mirror {{given {}}} {
    set plan [tarsel::params::resolve mirror [tarsel::mirror::spec] $given]
    set plan [tarsel::mirror::arrange $plan]
    set views [dict get $plan views]
    if {$views ne ""} {
        tarsel::views::ready mirror $views
    }
    set plan [tarsel::mirror::layers_and_rules $plan]
    set plan [tarsel::mirror::columns $plan]
    set plan [tarsel::mirror::gate_bar $plan]
    set plan [tarsel::mirror::dummy_ties $plan]
    set plan [tarsel::mirror::buses $plan]
    tarsel::mirror::place $plan

    tarsel::mirror::paint_row $plan
    tarsel::mirror::paint_gate_bar $plan
    tarsel::mirror::paint_dummy_ties $plan
    tarsel::mirror::paint_metal $plan
    set plan [tarsel::mirror::label_pins $plan]
    set plan [tarsel::mirror::record_row $plan]
    tarsel::mirror::paint_body_tie $plan
    set plan [tarsel::mirror::paint_ring $plan]
    set description [tarsel::mirror::describe $plan]
    if {$views ne ""} {
        tarsel::views::write_current $views $description
    }
    return $description
}

# Gate length of the flavour, size of the row and the unit order; nothing is drawn yet
proc tarsel::mirror::arrange {plan} {
    variable max_row
    dict with plan {}
    set low [tarsel::fet::min_l $device]
    if {$l < $low - 1e-9} {
        error "mirror: l = $l is out of range; legal range for $device is $low to $tarsel::fet::max_l um"
    }
    set count [expr {$units * (1 + $ratio) + 2 * $dummies}]
    if {$count > $max_row} {
        error "mirror: ratio $ratio with units $units and dummies $dummies puts $count units and dummies in the row; at most $max_row fit"
    }
    set order [tarsel::order::mirror $ratio $units $dummies]
    return [tarsel::fet::keep $plan order]
}

proc tarsel::mirror::layers_and_rules {plan} {
    set plan [tarsel::fet::layers_and_rules $plan]
    return [tarsel::fet::gate_contact_rules $plan]
}

# Contact columns at the contacted gate pitch. A column is S, or the drain of side A or B;
# a finger carries the label of its unit.
proc tarsel::mirror::columns {plan} {
    dict with plan {}
    set cg [tarsel::rules::get licon_gate_space]
    set de [tarsel::rules::get diff_licon_enclosure]
    set pitch [expr {$l + $c + 2 * $cg}]

    set roles {S}
    set fingers {}
    foreach label $order {
        if {$label eq "D"} {
            lappend roles S
            lappend fingers D
        } else {
            lappend roles $label S
            lappend fingers $label $label
        }
    }
    set columns {}
    for {set k 0} {$k < [llength $roles]} {incr k} {
        lappend columns [expr {$k * $pitch}]
    }
    set gates {}
    foreach x [lrange $columns 0 end-1] {
        set gx0 [expr {$x + $half + $cg}]
        lappend gates [list $gx0 [expr {$gx0 + $l}]]
    }
    set xlast [lindex $columns end]
    set diff_x0 [expr {-$half - $de}]
    set diff_x1 [expr {$xlast + $half + $de}]
    return [tarsel::fet::keep $plan pitch roles fingers columns gates xlast diff_x0 diff_x1]
}

# Gate bar above the row, over the A and B fingers only. Its poly ends flush with the outer
# fingers and the contact strip stops short of the ends instead, because poly run past those
# fingers would come within poly.2 of the dummy gates beside them.
proc tarsel::mirror::gate_bar {plan} {
    dict with plan {}
    set first [lindex $gates $dummies]
    set last [lindex $gates end-$dummies]
    set pc_y0 [expr {$w + $pcd}]
    set pc_y1 [expr {$pc_y0 + $c}]
    set bar [list [lindex $first 0] [expr {$pc_y0 - $pce}] [lindex $last 1] [expr {$pc_y1 + $pce}]]
    set bar_contact [list [expr {[lindex $first 0] + $pcend}] $pc_y0 [expr {[lindex $last 1] - $pcend}] $pc_y1]
    set bar_li [list [expr {[lindex $bar_contact 0] - $lie}] $pc_y0 [expr {[lindex $bar_contact 2] + $lie}] $pc_y1]
    return [tarsel::fet::keep $plan bar bar_contact bar_li]
}

# Dummy gates of each end join on a poly bar below the row, whose contact joins the li of the
# outer column. A contact of its own on each dummy gate would break poly.2 between neighbours
# at short l, so the dummies of one end share one.
proc tarsel::mirror::dummy_ties {plan} {
    dict with plan {}
    set pc_y1 [expr {-$pcd}]
    set pc_y0 [expr {$pc_y1 - $c}]
    set ends [list \
        [list [lindex $gates 0 0] [lindex $gates [expr {$dummies - 1}] 1] [lindex $columns 0]] \
        [list [lindex $gates end-[expr {$dummies - 1}] 0] [lindex $gates end 1] $xlast]]
    set ties {}
    foreach end $ends {
        lassign $end gx0 gx1 x
        if {$gx1 - $gx0 - 2 * $pce >= $c - 1e-9} {
            set px0 [expr {$gx0 + $pce}]
            set px1 [expr {$gx1 - $pce}]
        } else {
            set px0 [tarsel::rules::snap [expr {($gx0 + $gx1) / 2.0 - $half}]]
            set px1 [expr {$px0 + $c}]
        }
        set poly [list [expr {min($gx0, $px0 - $pce)}] [expr {$pc_y0 - $pcend}] \
            [expr {max($gx1, $px1 + $pce)}] [expr {$pc_y1 + $pcend}]]
        set strip [list [expr {min($x - $half, $px0 - $lie)}] $pc_y0 [expr {max($x + $half, $px1 + $lie)}] $pc_y1]
        set column [list [expr {$x - $half}] $pc_y0 [expr {$x + $half}] 0]
        lappend ties [dict create poly $poly contact [list $px0 $pc_y0 $px1 $pc_y1] strip $strip column $column]
    }
    return [tarsel::fet::keep $plan ties]
}

# S bus below the row, OUT bus above it over the gate bar, REF bus on met2 along the row.
# The reference current reaches the A drains on met2 and never flows along the gate bar, whose
# li drop would otherwise raise the gates of the units nearer the pin.
proc tarsel::mirror::buses {plan} {
    variable via_size
    variable via_end
    dict with plan {}
    set sbus_y1 [expr {-$m1s}]
    set sbus [list [expr {-$m1half}] [expr {$sbus_y1 - 2 * $m1half}] [expr {$xlast + $m1half}] $sbus_y1]

    set drains {}
    foreach role $roles x $columns {
        if {$role eq "B"} {
            lappend drains $x
        }
    }
    set obus_y0 [expr {$w + $m1s}]
    set obus [list [expr {[lindex $drains 0] - $m1half}] $obus_y0 \
        [expr {[lindex $drains end] + $m1half}] [expr {$obus_y0 + 2 * $m1half}]]

    set vhalf [expr {$via_size / 2.0}]
    # On the grid, so that an odd-step w does not round the via and its pads apart
    set middle [tarsel::rules::snap [expr {$w / 2.0}]]
    set vias {}
    foreach role $roles x $columns {
        if {$role eq "A"} {
            lappend vias [list [expr {$x - $vhalf}] [expr {$middle - $vhalf}] [expr {$x + $vhalf}] [expr {$middle + $vhalf}]]
        }
    }
    set refbus [list [expr {[lindex $vias 0 0] - $via_end}] [expr {$middle - $vhalf}] \
        [expr {[lindex $vias end 2] + $via_end}] [expr {$middle + $vhalf}]]
    return [tarsel::fet::keep $plan sbus obus vias refbus]
}

# Ring type, tap width and gap to the core
proc tarsel::mirror::ring_shape {pmos} {
    set type [expr {$pmos ? "n" : "p"}]
    set width [tarsel::rules::get licon_size]
    return [list $type $width [tarsel::ring::clearance $type 1 $width none]]
}

# Distance from the drawn core to the outside of the ring around it, well included
proc tarsel::mirror::ring_reach {pmos} {
    set c [tarsel::rules::get licon_size]
    lassign [ring_shape $pmos] type width clear
    set metal [expr {[tarsel::ring::contact_offset $width] + $c + [tarsel::rules::get met1_mcon_enclosure]}]
    set outer [expr {max($width, $metal)}]
    if {$pmos} {
        set outer [expr {max($outer, $width + [tarsel::rules::get nwell_ntap_enclosure])}]
    }
    return [expr {$clear + $outer}]
}

# Start drawing so that the lower left corner of the ring, well included, lies on the origin
proc tarsel::mirror::place {plan} {
    dict with plan {}
    set reach [ring_reach $pmos]
    set bottom [expr {min([lindex $sbus 1], [lindex [dict get [lindex $ties 0] poly] 1])}]
    lassign $origin ox oy
    set left [expr {min($diff_x0, [lindex $sbus 0])}]
    tarsel::draw::begin [list [expr {$ox + $reach - $left}] [expr {$oy + $reach - $bottom}]]
}

# Diffusion, fingers and contact columns. A and B gates run up to the gate bar, dummy gates
# down to their tie; A drain columns run up on li into the gate bar for the diode connection.
proc tarsel::mirror::paint_row {plan} {
    dict with plan {}
    set dend [tarsel::rules::get diff_licon_end]
    set endcap [tarsel::rules::get poly_endcap]
    tarsel::draw::rect $diff $diff_x0 0 $diff_x1 $w
    foreach gate $gates label $fingers {
        lassign $gate gx0 gx1
        if {$label eq "D"} {
            tarsel::draw::rect poly $gx0 [lindex [dict get [lindex $ties 0] poly] 3] $gx1 [expr {$w + $endcap}]
        } else {
            tarsel::draw::rect poly $gx0 -$endcap $gx1 [lindex $bar 1]
        }
        tarsel::draw::rect $channel $gx0 0 $gx1 $w
    }
    foreach x $columns role $roles {
        set x0 [expr {$x - $half}]
        set x1 [expr {$x + $half}]
        set li_y1 [expr {$role eq "A" ? [lindex $bar_li 1] : $w - $dend + $lie}]
        tarsel::draw::rect $diffcont $x0 $dend $x1 [expr {$w - $dend}]
        tarsel::draw::rect li $x0 [expr {$dend - $lie}] $x1 $li_y1
        tarsel::draw::rect mcon $x0 $dend $x1 [expr {$w - $dend}]
    }
}

proc tarsel::mirror::paint_gate_bar {plan} {
    dict with plan {}
    tarsel::draw::rect poly {*}$bar
    tarsel::draw::rect pc {*}$bar_contact
    tarsel::draw::rect li {*}$bar_li
}

proc tarsel::mirror::paint_dummy_ties {plan} {
    dict with plan {}
    foreach tie $ties {
        tarsel::draw::rect poly {*}[dict get $tie poly]
        tarsel::draw::rect pc {*}[dict get $tie contact]
        tarsel::draw::rect li {*}[dict get $tie strip]
        tarsel::draw::rect li {*}[dict get $tie column]
    }
}

# met1: sources down to the S bus, B drains up to the OUT bus, A drains over the row with
# via1 to the REF bus
proc tarsel::mirror::paint_metal {plan} {
    variable via_end
    dict with plan {}
    foreach x $columns role $roles {
        set x0 [expr {$x - $m1half}]
        set x1 [expr {$x + $m1half}]
        switch -- $role {
            S { tarsel::draw::rect metal1 $x0 [lindex $sbus 1] $x1 $w }
            A { tarsel::draw::rect metal1 $x0 0 $x1 $w }
            B { tarsel::draw::rect metal1 $x0 0 $x1 [lindex $obus 3] }
        }
    }
    tarsel::draw::rect metal1 {*}$sbus
    tarsel::draw::rect metal1 {*}$obus
    foreach via $vias {
        lassign $via x0 y0 x1 y1
        tarsel::draw::rect metal1 $x0 [expr {$y0 - $via_end}] $x1 [expr {$y1 + $via_end}]
        tarsel::draw::rect via1 {*}$via
    }
    tarsel::draw::rect metal2 {*}$refbus
}

proc tarsel::mirror::label_pins {plan} {
    dict with plan {}
    dict with nets {}
    set pins {}
    foreach {net layer shape} [list $REF metal2 $refbus $OUT metal1 $obus $S metal1 $sbus] {
        tarsel::draw::pin $net $layer {*}$shape
        dict lappend pins $net [list $layer {*}[tarsel::draw::placed $shape]]
    }
    return [tarsel::fet::keep $plan pins]
}

# Units and core of the row in placed coordinates, taken before the ring starts its own drawing
proc tarsel::mirror::record_row {plan} {
    dict with plan {}
    set drawn {}
    set finger 0
    foreach label $order {
        set count [expr {$label eq "D" ? 1 : 2}]
        set channels {}
        foreach gate [lrange $gates $finger [expr {$finger + $count - 1}]] {
            lassign $gate gx0 gx1
            lappend channels [tarsel::draw::placed [list $gx0 0 $gx1 $w]]
        }
        incr finger $count
        lappend drawn [dict create label $label row 0 gates $channels]
    }
    set row_core [tarsel::draw::placed $tarsel::draw::extent]
    return [tarsel::fet::keep $plan drawn row_core]
}

# A source renamed onto the body net runs down on met1 into the bottom of the ring, so that the
# one port is one net in the layout too. With the bottom side left out, the strap lands on the
# neighbour's ring in the same place.
proc tarsel::mirror::paint_body_tie {plan} {
    dict with plan {}
    if {[dict get $nets S] ne [dict get $nets B]} {
        return
    }
    lassign [ring_shape $pmos] type width clear
    set tap_middle [expr {[lindex $tarsel::draw::extent 1] - $clear - $width / 2.0}]
    lassign $sbus x0 y0 x1
    tarsel::draw::rect metal1 $x0 $tap_middle $x1 $y0
}

# Guard ring on the body net: a p ring in the substrate, or an n ring whose filled well
# holds the pfet row
proc tarsel::mirror::paint_ring {plan} {
    dict with plan {}
    lassign [ring_shape $pmos] type width
    set ring [tarsel::guard_ring [list type $type around $row_core width $width \
        omit $ring_omit net [dict get $nets B] fill_well 1]]
    return [tarsel::fet::keep $plan ring]
}

proc tarsel::mirror::describe {plan} {
    dict with plan {}
    dict with nets {}
    set ports {}
    foreach net [list $REF $OUT $S $B] {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    dict for {net shapes} [dict get $ring pins] {
        foreach shape $shapes {
            dict lappend pins $net $shape
        }
    }
    set length [format %.3f $l]
    set a [expr {2 * $units}]
    set b [expr {2 * $ratio * $units}]
    set devices [list \
        [dict create name M1 device $device W [format %.3f [expr {$w * $a}]] L $length nf $a \
            pins [list D $REF G $REF S $S B $B]] \
        [dict create name M2 device $device W [format %.3f [expr {$w * $b}]] L $length nf $b \
            pins [list D $OUT G $REF S $S B $B]]]
    for {set k 0} {$k < 2 * $dummies} {incr k} {
        lappend devices [dict create name M[expr {$k + 3}] device $device W [format %.3f $w] L $length nf 1 \
            pins [list D $S G $S S $S B $B]]
    }
    set bbox [lmap value [tarsel::draw::grow $row_core [dict get $ring bbox]] {format %.3f $value}]
    set core [lmap value [tarsel::draw::grow $row_core [dict get $ring core]] {format %.3f $value}]
    return [dict create \
        kind mirror \
        bbox $bbox \
        core $core \
        well [expr {$pmos ? "n" : "p"}] \
        ports $ports \
        pins $pins \
        devices $devices \
        order [list $order] \
        units $drawn \
        ring $ring]
}
