# fet_array: a tapped array of one 1.8 V MOSFET flavour

namespace eval tarsel::fet {
    # Magic layers of each flavour: channel, diffusion, diffusion contact, tap, tap contact
    variable layers {
        nfet_01v8      {nfet    ndiff ndc psd psc}
        nfet_01v8_lvt  {nfetlvt ndiff ndc psd psc}
        pfet_01v8      {pfet    pdiff pdc nsd nsc}
        pfet_01v8_lvt  {pfetlvt pdiff pdc nsd nsc}
    }
    variable max_w 10.0
    variable max_l 20.0
    variable tie_edges {{S B} {D B} {G D} {G S}}
}

proc tarsel::fet::devices {} {
    variable layers
    return [dict keys $layers]
}

# Smallest gate length of a flavour
proc tarsel::fet::min_l {device} {
    if {$device eq "pfet_01v8_lvt"} {
        return [tarsel::rules::get pfetlvt_length]
    }
    return [tarsel::rules::get poly_width]
}

proc tarsel::fet::spec {} {
    variable max_w
    variable max_l
    return [list \
        [list kit    sky130A      enum $tarsel::params::kits] \
        [list device nfet_01v8    enum [devices]] \
        [list w      0.42         real [tarsel::rules::get fet_width] $max_w] \
        [list l      0.15         real [tarsel::rules::get poly_width] $max_l] \
        [list nf     1            int 1 64] \
        [list rows   1            int 1 16] \
        [list nets   {}           nets {S D G B}] \
        [list origin {0 0}        point] \
        [list views  {}           folder]]
}

proc tarsel::fet_array {{given {}}} {
    set plan [tarsel::params::resolve fet_array [tarsel::fet::spec] $given]
    tarsel::fet::check_length [dict get $plan device] [dict get $plan l]
    tarsel::fet::check_ties [dict get $plan nets]
    set views [dict get $plan views]
    if {$views ne ""} {
        tarsel::views::ready fet_array $views
    }
    set plan [tarsel::fet::layers_and_rules $plan]
    set plan [tarsel::fet::contact_columns $plan]
    set plan [tarsel::fet::rows_bars_taps $plan]
    set plan [tarsel::fet::buses $plan]
    set plan [tarsel::fet::pads $plan]
    tarsel::fet::place $plan

    tarsel::fet::paint_rows $plan
    tarsel::fet::paint_gate_bars $plan
    tarsel::fet::paint_taps $plan
    tarsel::fet::paint_metal $plan
    tarsel::fet::paint_pads $plan
    tarsel::fet::paint_ties $plan
    set plan [tarsel::fet::paint_well $plan]
    tarsel::fet::label_pins $plan
    set description [tarsel::fet::describe $plan]
    if {$views ne ""} {
        tarsel::views::write_current $views $description
    }
    return $description
}

# Copy the caller's variables of these names into a plan
proc tarsel::fet::keep {plan args} {
    foreach name $args {
        dict set plan $name [uplevel 1 [list set $name]]
    }
    return $plan
}

# The spec checks l against the shortest nfet gate; the lvt pfet needs a longer one
proc tarsel::fet::check_length {device l} {
    variable max_l
    set low [min_l $device]
    if {$l < $low - 1e-9} {
        error "fet_array: l = $l is out of range; legal range for $device is $low to $max_l um"
    }
}

# Terminals on one net are joined on met1 along the edge between their pins: S and B at the
# bottom right, D and B up the right side, G and D up the left side, G and S down it. S and D
# alone, or G and B alone, have no such edge, because it would cross another terminal's metal.
proc tarsel::fet::check_ties {nets} {
    variable tie_edges
    set terminals {}
    dict for {terminal net} $nets {
        dict lappend terminals $net $terminal
    }
    dict for {net group} $terminals {
        if {[llength $group] < 2} {
            continue
        }
        set reached [lrange $group 0 0]
        set grown 1
        while {$grown} {
            set grown 0
            foreach edge $tie_edges {
                lassign $edge a b
                if {$a in $group && $b in $group && ($a in $reached) != ($b in $reached)} {
                    lappend reached [expr {$a in $reached ? $b : $a}]
                    set grown 1
                }
            }
        }
        if {[llength $reached] < [llength $group]} {
            error "fet_array: nets put [join [lsort $group] { and }] on $net, which the array cannot join on met1 (it joins S with B, D with B, G with D and G with S); join them outside the array"
        }
    }
}

# Layers of the flavour and the rule values used by several steps
proc tarsel::fet::layers_and_rules {plan} {
    variable layers
    set device [dict get $plan device]
    lassign [dict get $layers $device] channel diff diffcont tap tapcont
    set pmos [string match pfet* $device]
    set c [tarsel::rules::get licon_size]
    set half [expr {$c / 2.0}]
    set lie [tarsel::rules::get li_licon_end]
    set m1e [tarsel::rules::get met1_mcon_enclosure]
    set m1s [tarsel::rules::get met1_space]
    set m1half [expr {$half + $m1e}]
    return [keep $plan channel diff diffcont tap tapcont pmos c half lie m1e m1s m1half]
}

# Rules of a gate contact beside a row, for the matched primitives
proc tarsel::fet::gate_contact_rules {plan} {
    set pmos [dict get $plan pmos]
    set pce [tarsel::rules::get poly_licon_enclosure]
    set pcend [tarsel::rules::get poly_licon_end]
    set pcd [tarsel::rules::get [expr {$pmos ? "polycont_pdiff_space" : "polycont_diff_space"}]]
    return [keep $plan pce pcend pcd]
}

# Source and drain contact columns at contacted gate pitch, with the gates between them
proc tarsel::fet::contact_columns {plan} {
    dict with plan {}
    set cg [tarsel::rules::get licon_gate_space]
    set de [tarsel::rules::get diff_licon_enclosure]
    set pitch [expr {$l + $c + 2 * $cg}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx0 [expr {[lindex $columns $k] + $half + $cg}]
        lappend gates [list $gx0 [expr {$gx0 + $l}]]
    }
    set xfirst [lindex $columns 0]
    set xlast [lindex $columns end]
    set diff_x0 [expr {$xfirst - $half - $de}]
    set diff_x1 [expr {$xlast + $half + $de}]

    # li straps at the ends: gate on the left, body on the right, each with a met1 pad clear of the columns
    set strap_gap [expr {$m1half + $m1s + $m1e}]
    set gstrap_x1 [expr {$xfirst - $strap_gap}]
    set gstrap_x0 [expr {$gstrap_x1 - $c}]
    set bstrap_x0 [expr {$xlast + $strap_gap}]
    set bstrap_x1 [expr {$bstrap_x0 + $c}]
    return [keep $plan pitch columns gates xfirst xlast diff_x0 diff_x1 \
        gstrap_x0 gstrap_x1 bstrap_x0 bstrap_x1]
}

# Rows alternate so that two rows share one gate bar and two rows share one tap:
# tap, row 0, gate bar, row 1, tap, row 2, gate bar, ...
proc tarsel::fet::rows_bars_taps {plan} {
    dict with plan {}
    set pcd [tarsel::rules::get [expr {$pmos ? "polycont_pdiff_space" : "polycont_diff_space"}]]
    set pce [tarsel::rules::get poly_licon_enclosure]
    set bar_low [expr {$pcd - $pce}]
    set pc_low $pcd
    set pc_high [expr {$pcd + $c}]
    set bar_high [expr {$pc_high + $pce}]
    set tap_gap [tarsel::rules::get diff_space]
    set tap_h $c

    set y [expr {$tap_h + $tap_gap}]
    set rowy {}
    set taps [list [list 0 $tap_h]]
    set bars {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend rowy $y
        set top [expr {$y + $w}]
        if {$r % 2 == 0} {
            lappend bars [list [expr {$top + $bar_low}] [expr {$top + $pc_low}] [expr {$top + $pc_high}] [expr {$top + $bar_high}]]
            set y [expr {$top + $pc_high + $pcd}]
        } else {
            set tap0 [expr {$top + $tap_gap}]
            lappend taps [list $tap0 [expr {$tap0 + $tap_h}]]
            set y [expr {$tap0 + $tap_h + $tap_gap}]
        }
    }
    set ybottom [lindex $rowy 0]
    set ytop [expr {[lindex $rowy end] + $w}]
    return [keep $plan rowy bars taps ybottom ytop]
}

# Buses: source below the rows over the first tap, drain above the rows. Each joins every
# other column, so which column ends a bus depends on whether nf is odd.
proc tarsel::fet::buses {plan} {
    dict with plan {}
    set sbus_y1 [expr {$ybottom - $m1s}]
    set sbus_y0 [expr {$sbus_y1 - 2 * $m1half}]
    set dbus_y0 [expr {$ytop + $m1s}]
    set dbus_y1 [expr {$dbus_y0 + 2 * $m1half}]
    set last_s [expr {$nf % 2 == 0 ? $xlast : $xlast - $pitch}]
    set first_d [lindex $columns 1]
    set last_d [expr {$nf % 2 == 1 ? $xlast : $xlast - $pitch}]
    set sbus [list [expr {$xfirst - $m1half}] $sbus_y0 [expr {$last_s + $m1half}] $sbus_y1]
    set dbus [list [expr {$first_d - $m1half}] $dbus_y0 [expr {$last_d + $m1half}] $dbus_y1]
    return [keep $plan sbus_y0 dbus_y1 sbus dbus]
}

# Gate and body pads on their straps, taller than their contact to meet met1.6
proc tarsel::fet::pads {plan} {
    dict with plan {}
    set m1end [tarsel::rules::get met1_mcon_end]
    set pad_h [expr {ceil(max($c + 2 * $m1end, [tarsel::rules::get met1_area] / ($c + 2 * $m1e)) * 100 - 1e-6) / 100.0}]
    set gmid [expr {([lindex $bars 0 1] + [lindex $bars 0 2]) / 2.0}]
    set bmid [expr {([lindex $taps 0 0] + [lindex $taps 0 1]) / 2.0}]
    set gpad [list [expr {$gstrap_x0 - $m1e}] [expr {$gmid - $pad_h / 2.0}] [expr {$gstrap_x1 + $m1e}] [expr {$gmid + $pad_h / 2.0}]]
    set bpad [list [expr {$bstrap_x0 - $m1e}] [expr {$bmid - $pad_h / 2.0}] [expr {$bstrap_x1 + $m1e}] [expr {$bmid + $pad_h / 2.0}]]
    return [keep $plan gmid bmid gpad bpad]
}

# Start drawing with the lower left corner, nwell included, on the origin
proc tarsel::fet::place {plan} {
    dict with plan {}
    set wellmargin [expr {$pmos ? [tarsel::rules::get nwell_pdiff_enclosure] : 0.0}]
    set shift_x [expr {$wellmargin - [lindex $gpad 0]}]
    set shift_y [expr {$wellmargin - min(0.0, $sbus_y0, [lindex $bpad 1], [lindex $gpad 1])}]
    lassign $origin ox oy
    tarsel::draw::begin [list [expr {$ox + $shift_x}] [expr {$oy + $shift_y}]]
}

# Diffusion rows with their gates and contacts
proc tarsel::fet::paint_rows {plan} {
    dict with plan {}
    set dend [tarsel::rules::get diff_licon_end]
    set endcap [tarsel::rules::get poly_endcap]
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [lindex $rowy $r]
        set y1 [expr {$y0 + $w}]
        tarsel::draw::rect $diff $diff_x0 $y0 $diff_x1 $y1
        set bar [lindex $bars [expr {$r / 2}]]
        if {$r % 2 == 0} {
            set poly_y0 [expr {$y0 - $endcap}]
            set poly_y1 [lindex $bar 0]
        } else {
            set poly_y0 [lindex $bar 3]
            set poly_y1 [expr {$y1 + $endcap}]
        }
        foreach gate $gates {
            lassign $gate gx0 gx1
            tarsel::draw::rect poly $gx0 $poly_y0 $gx1 $poly_y1
            tarsel::draw::rect $channel $gx0 $y0 $gx1 $y1
        }
        foreach x $columns {
            tarsel::draw::rect $diffcont [expr {$x - $half}] [expr {$y0 + $dend}] [expr {$x + $half}] [expr {$y1 - $dend}]
            tarsel::draw::rect li [expr {$x - $half}] [expr {$y0 + $dend - $lie}] [expr {$x + $half}] [expr {$y1 - $dend + $lie}]
            tarsel::draw::rect mcon [expr {$x - $half}] [expr {$y0 + $dend}] [expr {$x + $half}] [expr {$y1 - $dend}]
        }
    }
}

# Gate bars: poly with a contact strip, li out to the gate strap
proc tarsel::fet::paint_gate_bars {plan} {
    dict with plan {}
    set pcend [tarsel::rules::get poly_licon_end]
    set pc_x0 [lindex $gates 0 0]
    set pc_x1 [lindex $gates end 1]
    # A single gate shorter than a contact still gets a whole contact over it. Centred on a
    # gate of an odd number of grid steps, its edges would fall between grid points, and Magic
    # would round the contact and its poly apart (licon.8a at l 0.165), so it is snapped onto
    # the grid half a step off centre.
    if {$pc_x1 - $pc_x0 < $c} {
        set middle [expr {($pc_x0 + $pc_x1) / 2.0}]
        set pc_x0 [tarsel::rules::snap [expr {$middle - $half}]]
        set pc_x1 [expr {$pc_x0 + $c}]
    }
    foreach bar $bars {
        lassign $bar b0 p0 p1 b1
        tarsel::draw::rect poly [expr {$pc_x0 - $pcend}] $b0 [expr {$pc_x1 + $pcend}] $b1
        tarsel::draw::rect pc $pc_x0 $p0 $pc_x1 $p1
        tarsel::draw::rect li $gstrap_x0 $p0 [expr {$pc_x1 + $lie}] $p1
    }
    set g_y0 [lindex $bars 0 1]
    set g_y1 [lindex $bars end 2]
    tarsel::draw::rect li $gstrap_x0 $g_y0 $gstrap_x1 $g_y1
}

# Taps: contacted strips, joined on li by the body strap and stopping short of it to keep
# their implant inside the pad
proc tarsel::fet::paint_taps {plan} {
    dict with plan {}
    set tend [tarsel::rules::get tap_licon_end]
    set tap_x0 $diff_x0
    set tap_x1 $bstrap_x0
    foreach span $taps {
        lassign $span t0 t1
        tarsel::draw::rect $tap $tap_x0 $t0 $tap_x1 $t1
        tarsel::draw::rect $tapcont [expr {$tap_x0 + $tend}] $t0 [expr {$tap_x1 - $tend}] $t1
        tarsel::draw::rect li [expr {$tap_x0 + $tend - $lie}] $t0 $tap_x1 $t1
    }
    set b_y0 [lindex $taps 0 0]
    set b_y1 [lindex $taps end 1]
    tarsel::draw::rect li $bstrap_x0 $b_y0 $bstrap_x1 $b_y1
}

# met1 columns: sources run down to the source bus, drains up to the drain bus
proc tarsel::fet::paint_metal {plan} {
    dict with plan {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [lindex $columns $k]
        if {$k % 2 == 0} {
            tarsel::draw::rect metal1 [expr {$x - $m1half}] $sbus_y0 [expr {$x + $m1half}] $ytop
        } else {
            tarsel::draw::rect metal1 [expr {$x - $m1half}] $ybottom [expr {$x + $m1half}] $dbus_y1
        }
    }
    tarsel::draw::rect metal1 {*}$sbus
    tarsel::draw::rect metal1 {*}$dbus
}

# Gate and body pads
proc tarsel::fet::paint_pads {plan} {
    dict with plan {}
    tarsel::draw::rect mcon $gstrap_x0 [expr {$gmid - $half}] $gstrap_x1 [expr {$gmid + $half}]
    tarsel::draw::rect mcon $bstrap_x0 [expr {$bmid - $half}] $bstrap_x1 [expr {$bmid + $half}]
    tarsel::draw::rect metal1 {*}$gpad
    tarsel::draw::rect metal1 {*}$bpad
}

# met1 ties between pins that share a net
proc tarsel::fet::paint_ties {plan} {
    variable tie_edges
    dict with plan {}
    foreach edge $tie_edges {
        lassign $edge a b
        if {[dict get $nets $a] ne [dict get $nets $b]} {
            continue
        }
        switch -- $a$b {
            SB {
                set low [expr {max([lindex $sbus 1], [lindex $bpad 1])}]
                set high [expr {min([lindex $sbus 3], [lindex $bpad 3])}]
                tarsel::draw::rect metal1 [lindex $sbus 2] $low [lindex $bpad 0] $high
            }
            DB {
                tarsel::draw::rect metal1 [lindex $bpad 0] [lindex $bpad 1] [lindex $bpad 2] [lindex $dbus 3]
                tarsel::draw::rect metal1 [lindex $dbus 0] [lindex $dbus 1] [lindex $bpad 2] [lindex $dbus 3]
            }
            GD {
                tarsel::draw::rect metal1 [lindex $gpad 0] [lindex $gpad 1] [lindex $gpad 2] [lindex $dbus 3]
                tarsel::draw::rect metal1 [lindex $gpad 0] [lindex $dbus 1] [lindex $dbus 2] [lindex $dbus 3]
            }
            GS {
                tarsel::draw::rect metal1 [lindex $gpad 0] [lindex $sbus 1] [lindex $gpad 2] [lindex $gpad 3]
                tarsel::draw::rect metal1 [lindex $gpad 0] [lindex $sbus 1] [lindex $sbus 2] [lindex $sbus 3]
            }
        }
    }
}

# Nwell around a pfet array, and the core and bounding boxes
proc tarsel::fet::paint_well {plan} {
    dict with plan {}
    set core $tarsel::draw::extent
    if {$pmos} {
        set wellenc [tarsel::rules::get nwell_pdiff_enclosure]
        lassign $core x0 y0 x1 y1
        set bbox [list [expr {$x0 - $wellenc}] [expr {$y0 - $wellenc}] [expr {$x1 + $wellenc}] [expr {$y1 + $wellenc}]]
        tarsel::draw::rect nwell {*}$bbox
    } else {
        set bbox $core
    }
    return [keep $plan core bbox]
}

proc tarsel::fet::label_pins {plan} {
    dict with plan {}
    dict with nets {}
    tarsel::draw::pin $S metal1 {*}$sbus
    tarsel::draw::pin $D metal1 {*}$dbus
    tarsel::draw::pin $G metal1 {*}$gpad
    tarsel::draw::pin $B metal1 {*}$bpad
}

# Description of the array for the cell: boxes and pins where they were placed, and the device
proc tarsel::fet::describe {plan} {
    dict with plan {}
    dict with nets {}
    set total_w [format %.3f [expr {$w * $nf * $rows}]]
    set ports {}
    set pins {}
    foreach {net shape} [list $S $sbus $D $dbus $G $gpad $B $bpad] {
        if {$net ni $ports} {
            lappend ports $net
        }
        dict lappend pins $net [list metal1 {*}[tarsel::draw::placed $shape]]
    }
    return [dict create \
        kind fet_array \
        bbox [tarsel::draw::placed $bbox] \
        core [tarsel::draw::placed $core] \
        well [expr {$pmos ? "n" : "p"}] \
        ports $ports \
        pins $pins \
        devices [list [dict create \
            name M1 device $device W $total_w L [format %.3f $l] nf [expr {$nf * $rows}] \
            pins [list D $D G $G S $S B $B]]]]
}
