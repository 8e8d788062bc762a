# diffpair: a common-centroid differential pair in its own guard ring

namespace eval tarsel::pair {
    variable max_l 20.0
    # Magic draws via1 with its border: the cut and the met1 and met2 that enclose it. Both
    # metals reach further on one pair of sides.
    variable via_size [expr {[tarsel::rules::get via_size] + 2 * [tarsel::rules::get met1_via_enclosure]}]
    variable via_end [expr {[tarsel::rules::get met1_via_end] - [tarsel::rules::get met1_via_enclosure]}]
    # A source column inside the row carries two fingers' current and an end column one, so
    # the end columns get half the contact cuts. The narrowest finger whose columns hold two
    # cuts (licon.1, licon.2, licon.5c) is therefore the narrowest finger of a pair.
    variable min_w 0.63
}

proc tarsel::pair::spec {} {
    variable max_l
    variable min_w
    return [list \
        [list kit       sky130A    enum $tarsel::params::kits] \
        [list device    nfet_01v8  enum [tarsel::fet::devices]] \
        [list w         $min_w     real $min_w $tarsel::fet::max_w] \
        [list l         0.15       real [tarsel::rules::get poly_width] $max_l] \
        [list units     2          int 2 16] \
        [list rows      1          int 1 2] \
        [list dummies   1          int 1 4] \
        [list nets      {}         nets {GA GB DA DB S B}] \
        [list origin    {0 0}      point] \
        [list ring_omit {}         sides] \
        [list views     {}         folder]]
}

proc tarsel::diffpair {{given {}}} {
    set plan [tarsel::params::resolve diffpair [tarsel::pair::spec] $given]
    tarsel::pair::check_length [dict get $plan device] [dict get $plan l]
    dict set plan order [tarsel::order::pair [dict get $plan units] [dict get $plan rows] [dict get $plan dummies]]
    set views [dict get $plan views]
    if {$views ne ""} {
        tarsel::views::ready diffpair $views
    }
    dict set plan shapes {}
    set plan [tarsel::pair::layers_and_rules $plan]
    set plan [tarsel::pair::columns $plan]
    set plan [tarsel::pair::rows $plan]
    set plan [tarsel::pair::fingers $plan]
    set plan [tarsel::pair::unit_bars $plan]
    set plan [tarsel::pair::dummy_bars $plan]
    set plan [tarsel::pair::gate_strips $plan]
    set plan [tarsel::pair::drains $plan]
    set plan [tarsel::pair::tails $plan]
    set plan [tarsel::pair::joins $plan]
    set plan [tarsel::pair::place $plan]

    tarsel::pair::paint $plan
    tarsel::pair::label_pins $plan
    set plan [tarsel::pair::ring $plan]
    set description [tarsel::pair::describe $plan]
    if {$views ne ""} {
        tarsel::views::write_current $views $description
    }
    return $description
}

# The spec checks l against the shortest nfet gate; the lvt pfet needs a longer one
proc tarsel::pair::check_length {device l} {
    variable max_l
    set low [tarsel::fet::min_l $device]
    if {$l < $low - 1e-9} {
        error "diffpair: l = $l is out of range; legal range for $device is $low to $max_l um"
    }
}

proc tarsel::pair::layers_and_rules {plan} {
    variable via_size
    set plan [tarsel::fet::gate_contact_rules [tarsel::fet::layers_and_rules $plan]]
    dict set plan endcap [tarsel::rules::get poly_endcap]
    dict set plan vhalf [expr {$via_size / 2.0}]
    return $plan
}

# Contact columns and gates, the same in every row
proc tarsel::pair::columns {plan} {
    dict with plan {}
    set cg [tarsel::rules::get licon_gate_space]
    set pitch [expr {$l + $c + 2 * $cg}]
    set finger_count [expr {4 * $units / $rows + 2 * $dummies}]
    set columns {}
    for {set k 0} {$k <= $finger_count} {incr k} {
        lappend columns [expr {$k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $finger_count} {incr k} {
        set gx0 [expr {[lindex $columns $k] + $half + $cg}]
        lappend gates [list $gx0 [expr {$gx0 + $l}]]
    }
    return [tarsel::fet::keep $plan pitch finger_count columns gates]
}

# Side of a row that holds the gate bars of a label. The second row is mirrored, so that the
# A bars of both rows face the channel between them.
proc tarsel::pair::side_of {label row} {
    if {($label eq "A") == ($row % 2 == 0)} {
        return top
    }
    return bottom
}

# Channel k runs below row k; the last one runs above the top row
proc tarsel::pair::channel_of {row side} {
    return [expr {$side eq "top" ? $row + 1 : $row}]
}

# Poly contact band beside a row
proc tarsel::pair::band {plan row side} {
    set y0 [lindex [dict get $plan rowy] $row]
    set c [dict get $plan c]
    set pcd [dict get $plan pcd]
    if {$side eq "top"} {
        set low [expr {$y0 + [dict get $plan w] + $pcd}]
    } else {
        set low [expr {$y0 - $pcd - $c}]
    }
    return [list $low [expr {$low + $c}]]
}

# Contact strip of an end source column: half the cuts of a full column, centred on the row.
# Magic cuts a strip into squares of licon.1 at licon.2 spacing.
proc tarsel::pair::end_contact {y0 y1 dend c} {
    set step [expr {$c + [tarsel::rules::get licon_space]}]
    set full [expr {int(($y1 - $y0 - 2 * $dend + [tarsel::rules::get licon_space]) / $step + 1e-6)}]
    set height [expr {($full / 2) * $step - [tarsel::rules::get licon_space]}]
    set middle [expr {($y0 + $y1) / 2.0}]
    return [list [tarsel::rules::snap [expr {$middle - $height / 2.0}]] [tarsel::rules::snap [expr {$middle + $height / 2.0}]]]
}

# Diffusion rows with their contact columns. The A bars of the two rows sit at different
# heights, so the rows stand apart by one contact band plus the endcap and poly.2 space that
# keep either row's bars off the other row's gate ends.
proc tarsel::pair::rows {plan} {
    dict with plan {}
    set de [tarsel::rules::get diff_licon_enclosure]
    set dend [tarsel::rules::get diff_licon_end]
    set gap [expr {$pcd + $c + $pce + $endcap + [tarsel::rules::get poly_space]}]
    set diff_x0 [expr {[lindex $columns 0] - $half - $de}]
    set diff_x1 [expr {[lindex $columns end] + $half + $de}]
    set rowy {}
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$r * ($w + $gap)}]
        set y1 [expr {$y0 + $w}]
        lappend rowy $y0
        lappend shapes [list $diff $diff_x0 $y0 $diff_x1 $y1]
        set k 0
        foreach x $columns {
            set x0 [expr {$x - $half}]
            set x1 [expr {$x + $half}]
            if {$k == $dummies || $k == $finger_count - $dummies} {
                lassign [end_contact $y0 $y1 $dend $c] c0 c1
            } else {
                lassign [list [expr {$y0 + $dend}] [expr {$y1 - $dend}]] c0 c1
            }
            incr k
            lappend shapes [list $diffcont $x0 $c0 $x1 $c1]
            lappend shapes [list li $x0 [expr {$y0 + $dend - $lie}] $x1 [expr {$y1 - $dend + $lie}]]
            lappend shapes [list mcon $x0 [expr {$y0 + $dend}] $x1 [expr {$y1 - $dend}]]
        }
    }
    set li_reach [expr {$dend - $lie}]
    return [tarsel::fet::keep $plan rowy shapes li_reach]
}

# Side of the bar that a finger joins. The left dummies take the B side and the right dummies
# the A side, away from the gate strip that runs past their end to its pad.
proc tarsel::pair::finger_side {label row finger count} {
    if {$label eq "D"} {
        set label [expr {$finger < $count / 2 ? "B" : "A"}]
    }
    return [side_of $label $row]
}

# Gate fingers, and the units with their channel rectangles
proc tarsel::pair::fingers {plan} {
    dict with plan {}
    set drawn {}
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [lindex $rowy $r]
        set y1 [expr {$y0 + $w}]
        set f 0
        foreach label [lindex $order $r] {
            set side [finger_side $label $r $f $finger_count]
            lassign [band $plan $r $side] b0 b1
            set boxes {}
            set count [expr {$label eq "D" ? 1 : 2}]
            for {set k $f} {$k < $f + $count} {incr k} {
                lassign [lindex $gates $k] gx0 gx1
                if {$side eq "top"} {
                    lappend shapes [list poly $gx0 [expr {$y0 - $endcap}] $gx1 [expr {$b1 + $pce}]]
                } else {
                    lappend shapes [list poly $gx0 [expr {$b0 - $pce}] $gx1 [expr {$y1 + $endcap}]]
                }
                lappend shapes [list $channel $gx0 $y0 $gx1 $y1]
                lappend boxes [list $gx0 $y0 $gx1 $y1]
            }
            lappend drawn [list $label $r $f $boxes]
            incr f $count
        }
    }
    return [tarsel::fet::keep $plan shapes drawn]
}

# Unit gate bars, contacted over the drain column
proc tarsel::pair::unit_bars {plan} {
    dict with plan {}
    set contacts {}
    foreach item $drawn {
        lassign $item label r f
        if {$label eq "D"} {
            continue
        }
        set side [side_of $label $r]
        lassign [band $plan $r $side] b0 b1
        set x [lindex $columns [expr {$f + 1}]]
        set bar_x0 [lindex $gates $f 0]
        set bar_x1 [lindex $gates [expr {$f + 1}] 1]
        lappend shapes [list poly $bar_x0 [expr {$b0 - $pce}] $bar_x1 [expr {$b1 + $pce}]]
        lappend shapes [list pc [expr {$x - $half}] $b0 [expr {$x + $half}] $b1]
        dict lappend contacts [channel_of $r $side] [list $label $r $x $b0 $b1]
    }
    return [tarsel::fet::keep $plan shapes contacts]
}

# The dummies at one end of a row share a bar, widened outward to hold a contact whose li runs
# to the outer source column. In two rows both right ends face the middle channel: their bars
# merge there, and the first row's contact serves both, as a second would break licon.2.
proc tarsel::pair::dummy_bars {plan} {
    dict with plan {}
    set bar_w [expr {$c + 2 * $pcend}]
    set served {}
    for {set r 0} {$r < $rows} {incr r} {
        foreach {end first outer label} [list left 0 0 B right [expr {$finger_count - $dummies}] $finger_count A] {
            set x0 [lindex $gates $first 0]
            set x1 [lindex $gates [expr {$first + $dummies - 1}] 1]
            if {$end eq "left"} {
                set x0 [expr {min($x0, $x1 - $bar_w)}]
                set cx0 [expr {$x0 + $pcend}]
            } else {
                set x1 [expr {max($x1, $x0 + $bar_w)}]
                set cx0 [expr {$x1 - $pcend - $c}]
            }
            set side [side_of $label $r]
            lassign [band $plan $r $side] b0 b1
            set key [list $end [channel_of $r $side]]
            if {[dict exists $served $key]} {
                lassign [dict get $served $key] s0 s1
                lappend shapes [list poly $x0 [expr {min($b0, $s0) - $pce}] $x1 [expr {max($b1, $s1) + $pce}]]
                continue
            }
            dict set served $key [list $b0 $b1]
            lappend shapes [list poly $x0 [expr {$b0 - $pce}] $x1 [expr {$b1 + $pce}]]
            lappend shapes [list pc $cx0 $b0 [expr {$cx0 + $c}] $b1]
            set shapes [concat $shapes [dummy_tie $plan $r $side [lindex $columns $outer] $cx0 $b0 $b1]]
        }
    }
    return [tarsel::fet::keep $plan shapes]
}

# li from a dummy contact to the outer source column
proc tarsel::pair::dummy_tie {plan row side x cx0 b0 b1} {
    dict with plan {}
    set y0 [lindex $rowy $row]
    set y1 [expr {$y0 + $w}]
    set tie [list [list li [expr {min($cx0 - $lie, $x - $half)}] $b0 [expr {max($cx0 + $c + $lie, $x + $half)}] $b1]]
    if {$side eq "top"} {
        lappend tie [list li [expr {$x - $half}] [expr {$y1 - $li_reach}] [expr {$x + $half}] $b1]
    } else {
        lappend tie [list li [expr {$x - $half}] $b0 [expr {$x + $half}] [expr {$y0 + $li_reach}]]
    }
    return $tie
}

# Gate strips out to their pads, A on the left and B on the right. The pads keep met1.2 from
# the outer source columns where those widen for via1.
proc tarsel::pair::gate_strips {plan} {
    dict with plan {}
    set pad_w [expr {$c + 2 * $m1e}]
    set pad_h [expr {ceil(max($c + 2 * [tarsel::rules::get met1_mcon_end], [tarsel::rules::get met1_area] / $pad_w) * 100 - 1e-6) / 100.0}]
    set clear [expr {$vhalf + $m1s}]
    set left_pad [list [expr {[lindex $columns 0] - $clear - $pad_w}] [expr {[lindex $columns 0] - $clear}]]
    set right_pad [list [expr {[lindex $columns end] + $clear}] [expr {[lindex $columns end] + $clear + $pad_w}]]
    set strips {}
    set gate_pads {}
    dict for {k entries} $contacts {
        set label [lindex $entries 0 0]
        set xs [lmap entry $entries {lindex $entry 2}]
        set y0 [tcl::mathfunc::min {*}[lmap entry $entries {lindex $entry 3}]]
        set y1 [tcl::mathfunc::max {*}[lmap entry $entries {lindex $entry 4}]]
        set mid [tarsel::rules::snap [expr {($y0 + $y1) / 2.0}]]
        if {$label eq "A"} {
            lassign $left_pad px0 px1
            lappend shapes [list li [expr {$px0 + $m1e}] $y0 [expr {[tcl::mathfunc::max {*}$xs] + $half + $lie}] $y1]
        } else {
            lassign $right_pad px0 px1
            lappend shapes [list li [expr {[tcl::mathfunc::min {*}$xs] - $half - $lie}] $y0 [expr {$px1 - $m1e}] $y1]
        }
        lappend shapes [list mcon [expr {$px0 + $m1e}] [expr {$mid - $half}] [expr {$px1 - $m1e}] [expr {$mid + $half}]]
        set pad [list $px0 [expr {$mid - $pad_h / 2.0}] $px1 [expr {$mid + $pad_h / 2.0}]]
        lappend shapes [list metal1 {*}$pad]
        dict set strips $k [list $y0 $y1]
        dict lappend gate_pads $label $pad
    }
    return [tarsel::fet::keep $plan shapes pad_w left_pad right_pad strips gate_pads]
}

# Drain columns and buses
proc tarsel::pair::drains {plan} {
    dict with plan {}
    set bus_w [expr {2 * $m1half}]
    set buses {}
    dict for {k entries} $contacts {
        set label [lindex $entries 0 0]
        set xs [lmap entry $entries {lindex $entry 2}]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $m1half}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $m1half}]
        lassign [dict get $strips $k] s0 s1
        if {$k == 0} {
            set bus [list $x0 [expr {$s0 - $bus_w}] $x1 $s0]
        } elseif {$k == $rows} {
            set bus [list $x0 $s1 $x1 [expr {$s1 + $bus_w}]]
        } else {
            set bus [list $x0 [expr {[lindex $rowy [expr {$k - 1}]] + $w + $m1s}] $x1 [expr {[lindex $rowy $k] - $m1s}]]
        }
        lappend shapes [list metal1 {*}$bus]
        dict set buses $k $bus
        foreach entry $entries {
            lassign $entry label r x
            set y0 [lindex $rowy $r]
            if {[side_of $label $r] eq "top"} {
                lappend shapes [list metal1 [expr {$x - $m1half}] $y0 [expr {$x + $m1half}] [lindex $bus 3]]
            } else {
                lappend shapes [list metal1 [expr {$x - $m1half}] [lindex $bus 1] [expr {$x + $m1half}] [expr {$y0 + $w}]]
            }
        }
    }
    return [tarsel::fet::keep $plan shapes buses]
}

# Source columns and tail buses. Between two rows the outer source columns run on in met1 and
# join the two tails.
proc tarsel::pair::tails {plan} {
    variable via_end
    dict with plan {}
    set drain_columns {}
    dict for {k entries} $contacts {
        foreach entry $entries {
            dict lappend drain_columns [lindex $entry 1] [lindex $entry 2]
        }
    }
    set tails {}
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [lindex $rowy $r]
        set y1 [expr {$y0 + $w}]
        foreach x $columns {
            if {$x in [dict get $drain_columns $r]} {
                continue
            }
            lappend shapes [list metal1 [expr {$x - $vhalf}] $y0 [expr {$x + $vhalf}] $y1]
            lappend shapes [list via1 [expr {$x - $vhalf}] [expr {$y0 + $via_end}] [expr {$x + $vhalf}] [expr {$y1 - $via_end}]]
        }
        set tail [list [expr {[lindex $columns 0] - $vhalf}] $y0 [expr {[lindex $columns end] + $vhalf}] $y1]
        lappend shapes [list metal2 {*}$tail]
        lappend tails $tail
    }
    if {$rows > 1} {
        set y0 [expr {[lindex $rowy 0] + $w}]
        set y1 [lindex $rowy 1]
        foreach x [list [lindex $columns 0] [lindex $columns end]] {
            lappend shapes [list metal1 [expr {$x - $vhalf}] $y0 [expr {$x + $vhalf}] $y1]
        }
    }
    return [tarsel::fet::keep $plan shapes tails]
}

# Two rows put B bars in both outer channels. Their pads join along the right pad column, and
# their buses run out to a met1 column left of the A pad.
proc tarsel::pair::joins {plan} {
    dict with plan {}
    if {$rows == 1} {
        return $plan
    }
    set pads [dict get $gate_pads B]
    set join [tarsel::draw::grow [lindex $pads 0] [lindex $pads end]]
    lappend shapes [list metal1 {*}$join]
    dict set gate_pads B [list $join]

    set x1 [expr {[lindex $left_pad 0] - $m1s}]
    set x0 [expr {$x1 - $pad_w}]
    lappend shapes [list metal1 $x0 [lindex [dict get $buses 0] 1] $x1 [lindex [dict get $buses $rows] 3]]
    foreach k [list 0 $rows] {
        set bus [lreplace [dict get $buses $k] 0 0 $x0]
        lappend shapes [list metal1 {*}$bus]
        dict set buses $k $bus
    }
    return [tarsel::fet::keep $plan shapes gate_pads buses]
}

proc tarsel::pair::ring_type {pmos} {
    return [expr {$pmos ? "n" : "p"}]
}

# How far the ring reaches past the core on the left and at the bottom. A filled n ring's well
# covers every side; a p ring reaches out wherever a side, or a side running through its
# corner, is drawn.
proc tarsel::pair::ring_reach {type omit width} {
    set clear [tarsel::ring::clearance $type 1 $width none]
    set metal [expr {max($width, [tarsel::ring::contact_offset $width] + [tarsel::rules::get licon_size] + [tarsel::rules::get met1_mcon_enclosure])}]
    if {$type eq "n"} {
        set reach [expr {$clear + max($metal, $width + [tarsel::rules::get nwell_ntap_enclosure])}]
        return [list $reach $reach]
    }
    set reach {}
    foreach sides {{left bottom top} {bottom left right}} {
        set drawn [lmap side $sides {expr {$side ni $omit}}]
        lappend reach [expr {[tcl::mathfunc::max {*}$drawn] ? $clear + $metal : 0.0}]
    }
    return $reach
}

# Ring included, the drawing starts at the origin
proc tarsel::pair::place {plan} {
    dict with plan {}
    set box {}
    foreach shape $shapes {
        set box [tarsel::draw::grow $box [lrange $shape 1 4]]
    }
    set ring_width [tarsel::rules::get licon_size]
    lassign [ring_reach [ring_type $pmos] $ring_omit $ring_width] left bottom
    lassign $origin ox oy
    set shift [list [expr {$ox + $left - [lindex $box 0]}] [expr {$oy + $bottom - [lindex $box 1]}]]
    tarsel::draw::begin $shift
    return [tarsel::fet::keep $plan shift ring_width]
}

# Paint layer by layer, so that every channel is painted over its poly and diffusion
proc tarsel::pair::paint {plan} {
    dict with plan {}
    foreach layer [list $diff poly $channel $diffcont pc li mcon metal1 via1 metal2] {
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {
                tarsel::draw::rect {*}$shape
            }
        }
    }
}

# Box as painted
proc tarsel::pair::placed {plan box} {
    lassign [dict get $plan shift] ox oy
    lassign $box x0 y0 x1 y1
    return [lmap value [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]] {format %.3f $value}]
}

# Core pins in port order
proc tarsel::pair::core_pins {plan} {
    dict with plan {}
    set drain_buses {}
    dict for {k entries} $contacts {
        dict lappend drain_buses [lindex $entries 0 0] [dict get $buses $k]
    }
    return [list \
        GA metal1 [dict get $gate_pads A] \
        GB metal1 [dict get $gate_pads B] \
        DA metal1 [dict get $drain_buses A] \
        DB metal1 [dict get $drain_buses B] \
        S  metal2 $tails]
}

proc tarsel::pair::label_pins {plan} {
    set nets [dict get $plan nets]
    foreach {terminal layer boxes} [core_pins $plan] {
        foreach box $boxes {
            tarsel::draw::pin [dict get $nets $terminal] $layer {*}$box
        }
    }
}

# Guard ring; pfets sit in the n ring's filled well
proc tarsel::pair::ring {plan} {
    dict with plan {}
    set core [placed $plan $tarsel::draw::extent]
    set ring [tarsel::guard_ring [list type [ring_type $pmos] around $core width $ring_width \
        omit $ring_omit net [dict get $nets B] fill_well 1]]
    return [tarsel::fet::keep $plan core ring]
}

# Description for the cell
proc tarsel::pair::describe {plan} {
    dict with plan {}
    set ports {}
    set pins {}
    foreach {terminal layer boxes} [core_pins $plan] {
        set net [dict get $nets $terminal]
        if {$net ni $ports} {
            lappend ports $net
        }
        foreach box $boxes {
            dict lappend pins $net [list $layer {*}[placed $plan $box]]
        }
    }
    dict for {net shapes} [dict get $ring pins] {
        if {$net ni $ports} {
            lappend ports $net
        }
        foreach shape $shapes {
            dict lappend pins $net $shape
        }
    }
    set units_drawn {}
    foreach item $drawn {
        lassign $item label r f boxes
        lappend units_drawn [dict create label $label row $r gates [lmap box $boxes {placed $plan $box}]]
    }
    return [dict create \
        kind diffpair \
        bbox [lmap value [tarsel::draw::grow $core [dict get $ring bbox]] {format %.3f $value}] \
        core [lmap value [tarsel::draw::grow $core [dict get $ring core]] {format %.3f $value}] \
        well [ring_type $pmos] \
        ports $ports \
        pins $pins \
        devices [device_list $plan] \
        order $order \
        units $units_drawn \
        ring $ring]
}

# A side, B side, then one device per dummy
proc tarsel::pair::device_list {plan} {
    dict with plan {}
    dict with nets {}
    set size [list L [format %.3f $l]]
    set side_w [format %.3f [expr {2 * $w * $units}]]
    set devices [list \
        [dict create name M1 device $device W $side_w {*}$size nf [expr {2 * $units}] pins [list D $DA G $GA S $S B $B]] \
        [dict create name M2 device $device W $side_w {*}$size nf [expr {2 * $units}] pins [list D $DB G $GB S $S B $B]]]
    foreach item $drawn {
        if {[lindex $item 0] eq "D"} {
            lappend devices [dict create name M[expr {[llength $devices] + 1}] device $device \
                W [format %.3f $w] {*}$size nf 1 pins [list D $S G $S S $S B $B]]
        }
    }
    return $devices
}
