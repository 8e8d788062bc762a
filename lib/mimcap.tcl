# mimcap_array: cap_mim_m3_1 unit capacitors on a grid

namespace eval tarsel::mimcap {
    # Smallest unit side. Extracted, a single unit reads 6.5 % above the kit's value at 1 um,
    # 3.7 % at 2 um, 2.7 % at 3 um and 2.1 % at 4 um (tt; ff_cold reads 8.7, 4.6, 3.2 and
    # 2.5 %), so 4 um is the smallest unit that holds the 3 % value row at every corner.
    variable min_side 4.0
    variable max_side 30.0
    variable max_count 8
    # Painted in this order, so that every contact lands on metal that is already there
    variable paint_order {mimcap metal2 metal3 metal4 via2 via3 mimcc}
}

proc tarsel::mimcap::spec {} {
    variable min_side
    variable max_side
    variable max_count
    return [list \
        [list kit     sky130A  enum $tarsel::params::kits] \
        [list w       $min_side real $min_side $max_side] \
        [list l       $min_side real $min_side $max_side] \
        [list rows    1        int 1 $max_count] \
        [list columns 1        int 1 $max_count] \
        [list groups  {}       map] \
        [list dummies 0        int 0 1] \
        [list origin  {0 0}    point] \
        [list views   {}       folder]]
}

proc tarsel::mimcap_array {{given {}}} {
    set plan [tarsel::mimcap::resolve $given]
    set plan [tarsel::mimcap::arrange $plan]
    set views [dict get $plan views]
    if {$views ne ""} {
        tarsel::views::ready mimcap_array $views
    }
    set plan [tarsel::mimcap::layers_and_rules $plan]
    set plan [tarsel::mimcap::grid $plan]
    set plan [tarsel::mimcap::units $plan]
    set plan [tarsel::mimcap::bottom_lines $plan]
    set plan [tarsel::mimcap::top_lines $plan]
    set plan [tarsel::mimcap::dummy_ties $plan]
    set plan [tarsel::mimcap::connectors $plan]
    tarsel::mimcap::place $plan

    tarsel::mimcap::paint $plan
    set plan [tarsel::mimcap::label_pins $plan]
    set description [tarsel::mimcap::describe $plan]
    if {$views ne ""} {
        tarsel::views::write_current $views $description
    }
    return $description
}

# The group map is checked here against rows and columns, the other values by tarsel::params
proc tarsel::mimcap::resolve {given} {
    if {[catch {dict size $given}]} {
        error "mimcap_array: parameters must be a dict of name value pairs, got '$given'"
    }
    set spec [spec]
    set known [lmap item $spec {lindex $item 0}]
    dict for {key value} $given {
        if {$key ni $known} {
            error "mimcap_array: unknown parameter '$key'; known parameters are [join $known {, }]"
        }
    }
    set map {}
    if {[dict exists $given groups]} {
        set map [dict get $given groups]
        dict unset given groups
    }
    set plain [lsearch -all -inline -not -index 2 $spec map]
    set plan [tarsel::params::resolve mimcap_array $plain $given]
    dict set plan groups [check_map $map [dict get $plan rows] [dict get $plan columns]]
    return $plan
}

# A list of rows, top row first, each a list of single capital letters; empty means all A
proc tarsel::mimcap::check_map {map rows columns} {
    set need "rows = $rows and columns = $columns need $rows rows of $columns capital letters"
    if {$map eq ""} {
        return [lrepeat $rows [lrepeat $columns A]]
    }
    if {[catch {llength $map} count]} {
        error "mimcap_array: groups = '$map' is not a list of rows; $need"
    }
    if {$count != $rows} {
        error "mimcap_array: groups = '$map' has $count rows; $need"
    }
    set checked {}
    foreach row $map {
        if {[catch {llength $row} length] || $length != $columns} {
            error "mimcap_array: groups row '$row' does not hold $columns letters; $need"
        }
        foreach letter $row {
            if {![regexp {^[A-Z]$} $letter]} {
                error "mimcap_array: groups holds '$letter'; every unit is named by one capital letter, A to Z"
            }
        }
        lappend checked [lmap letter $row {set letter}]
    }
    return $checked
}

# Groups in letter order, their centroids and the sites of the grid; nothing is drawn yet
proc tarsel::mimcap::arrange {plan} {
    dict with plan {}
    set letters [lsort -unique [concat {*}$groups]]
    if {$dummies && "D" in $letters} {
        error "mimcap_array: groups uses D, the net of the dummies; with dummies 1 give that group another letter"
    }

    set sums {}
    foreach letter $letters {
        dict set sums $letter {0 0 0}
    }
    set r 0
    foreach row $groups {
        set c 0
        foreach letter $row {
            lassign [dict get $sums $letter] count rsum csum
            dict set sums $letter [list [incr count] [expr {$rsum + $r}] [expr {$csum + $c}]]
            incr c
        }
        incr r
    }
    check_centroids $groups $sums

    set ring $dummies
    set site_rows [expr {$rows + 2 * $ring}]
    set site_columns [expr {$columns + 2 * $ring}]
    set sites {}
    for {set i 0} {$i < $site_rows} {incr i} {
        for {set j 0} {$j < $site_columns} {incr j} {
            set r [expr {$i - $ring}]
            set c [expr {$j - $ring}]
            set dummy [expr {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns}]
            set group [expr {$dummy ? "D" : [lindex $groups $r $c]}]
            lappend sites [dict create i $i j $j row $r column $c group $group dummy $dummy]
        }
    }
    return [tarsel::fet::keep $plan letters sums ring site_rows site_columns sites]
}

# Every group's unit positions must have the same mean, compared exactly on the integer sums
proc tarsel::mimcap::check_centroids {groups sums} {
    set letters [dict keys $sums]
    lassign [dict get $sums [lindex $letters 0]] n0 r0 c0
    set shared 1
    foreach letter $letters {
        lassign [dict get $sums $letter] n rsum csum
        if {$rsum * $n0 != $r0 * $n || $csum * $n0 != $c0 * $n} {
            set shared 0
        }
    }
    if {$shared} {
        return
    }
    set where {}
    foreach letter $letters {
        lassign [dict get $sums $letter] n rsum csum
        lappend where "$letter ([tarsel::views::number [expr {double($rsum) / $n}]], [tarsel::views::number [expr {double($csum) / $n}]])"
    }
    error "mimcap_array: groups $groups cannot share a centroid; the centroids (row, column) are [join $where {, }], and every group's must be the same"
}

proc tarsel::mimcap::layers_and_rules {plan} {
    set get tarsel::rules::get
    set enclosure [$get met3_capm_enclosure]
    set via3 [expr {[$get via3_size] + 2 * [$get met3_via3_enclosure]}]
    set via2 [expr {[$get via2_size] + 2 * [$get met2_via2_enclosure]}]
    # Magic's via types carry their own border, so each enclosure below is the part beyond it
    set contact_inset [expr {[$get capm_via3_enclosure] - [$get met3_via3_enclosure]}]
    set via3_m4 [expr {[$get met4_via3_enclosure] - [$get met3_via3_enclosure]}]
    set via3_m3_end [expr {[$get met3_via3_end] - [$get met3_via3_enclosure]}]
    set via3_capm [expr {[$get capm_via3_space] - [$get met3_via3_enclosure]}]
    set via2_m3 [expr {[$get met3_via2_enclosure] - [$get met2_via2_enclosure]}]
    set via2_m2_end [expr {[$get met2_via2_end] - [$get met2_via2_enclosure]}]
    set bar_inset [expr {$contact_inset - $via3_m4}]
    # Magic's deck wants unrelated met3 1.34 um from a capm: capm.2b between bottom plates,
    # measured from the capm.3 edge of the plate.
    set clear [expr {[$get bottom_plate_space] + $enclosure}]
    set wire [expr {max($via3 + 2 * $via3_m4, $via2 + 2 * $via2_m3, [$get met3_width], [$get met4_width])}]
    set space [expr {max([$get met3_space], [$get met4_space])}]
    set pitch [expr {$wire + $space}]
    set shortest [tarsel::rules::snap [expr {max([$get met3_area], [$get met4_area]) / $wire}]]
    return [tarsel::fet::keep $plan enclosure via3 via2 contact_inset via3_m4 via3_m3_end via3_capm \
        via2_m3 via2_m2_end bar_inset clear wire space pitch shortest]
}

# Round down to the manufacturing grid
proc tarsel::mimcap::floor_grid {um} {
    set grid $tarsel::rules::grid
    return [expr {floor($um / $grid + 1e-6) * $grid}]
}

# Unit pitch. Each row channel holds one met3 line for each unit of one half row, kept the capm
# clearance from the rows on both sides. The middle column channel holds the met4 lines of all
# the units of the two columns beside it.
proc tarsel::mimcap::grid {plan} {
    dict with plan {}
    set row_tracks [expr {($columns + 1) / 2}]
    set column_tracks [expr {$rows * ($columns > 1 ? 2 : 1)}]
    set row_gap [expr {2 * $clear + $row_tracks * $wire + ($row_tracks - 1) * $space}]
    set column_lines [expr {2 * ($space - $bar_inset) + $column_tracks * $wire + ($column_tracks - 1) * $space}]
    set column_gap [expr {max($column_lines, $clear + $enclosure, [tarsel::rules::get capm_space])}]
    set px [expr {$w + $column_gap}]
    set py [expr {$l + $row_gap}]
    return [tarsel::fet::keep $plan row_gap column_gap px py]
}

# Capm, bottom plate and top contact bar of every site; the lowest capm sits on y = 0 and the
# leftmost on x = 0. The top plate is contacted along one met4 bar across its middle rather than
# under a full patch, because Magic's extraction counts met4 over met3 through the capm as
# 84 aF/um2 more between the plates, which a full patch would add to every unit's 2 fF/um2.
proc tarsel::mimcap::units {plan} {
    dict with plan {}
    set boxes {}
    set bar_y [floor_grid [expr {($l - $wire) / 2.0}]]
    foreach site $sites {
        set x0 [expr {[dict get $site j] * $px}]
        set y0 [expr {($site_rows - 1 - [dict get $site i]) * $py}]
        set x1 [expr {$x0 + $w}]
        set capm [list $x0 $y0 $x1 [expr {$y0 + $l}]]
        set by0 [expr {$y0 + $bar_y}]
        set by1 [expr {$by0 + $wire}]
        dict set site capm $capm
        dict set site plate [grow $capm $enclosure]
        dict set site bar [list [expr {$x0 + $bar_inset}] $by0 [expr {$x1 - $bar_inset}] $by1]
        dict set site contact [list [expr {$x0 + $contact_inset}] [expr {$by0 + $via3_m4}] \
            [expr {$x1 - $contact_inset}] [expr {$by1 - $via3_m4}]]
        lappend boxes $site
    }
    return [dict replace $plan sites $boxes]
}

proc tarsel::mimcap::grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc tarsel::mimcap::site {plan i j} {
    return [lindex [dict get $plan sites] [expr {$i * [dict get $plan site_columns] + $j}]]
}

# The BOT line of a unit in the upper half runs in the row channel above it, and in the lower
# half below it; in the left half it runs out to the left, and in the right half to the right.
# The middle row or column of an odd count counts as upper or left.
proc tarsel::mimcap::halves {plan site} {
    set up [expr {2 * [dict get $site row] < [dict get $plan rows]}]
    set left [expr {2 * [dict get $site column] < [dict get $plan columns]}]
    return [list $up $left]
}

# Bottom plates: a met3 stub from each plate into the row channel on its outer side, to the
# unit's own line there, and the line out to the BOT buses on its side. The unit nearest the
# end of the line runs nearest the row, so no stub crosses another unit's line.
proc tarsel::mimcap::bottom_lines {plan} {
    dict with plan {}
    set stub_x [floor_grid [expr {($w - $wire) / 2.0}]]
    set right_edge [lindex [dict get [site $plan 0 [expr {$site_columns - 1}]] capm] 2]
    set bottom {}
    set ends {}
    foreach site $sites {
        if {[dict get $site dummy]} {
            continue
        }
        lassign [halves $plan $site] up left
        lassign [dict get $site capm] x0 y0 x1 y1
        set c [dict get $site column]
        set track [expr {$left ? $c : $columns - 1 - $c}]
        if {$up} {
            set low [expr {$y1 + $clear + $track * $pitch}]
            set high [expr {$low + $wire}]
            set stub [list [expr {$x0 + $stub_x}] $y1 [expr {$x0 + $stub_x + $wire}] $high]
        } else {
            set high [expr {$y0 - $clear - $track * $pitch}]
            set low [expr {$high - $wire}]
            set stub [list [expr {$x0 + $stub_x}] $low [expr {$x0 + $stub_x + $wire}] $y0]
        }
        lappend bottom [list metal3 {*}$stub]
        dict lappend ends [expr {$left ? "left" : "right"}] [list [dict get $site group] $low $high \
            [lindex $stub [expr {$left ? 2 : 0}]]]
    }

    set bot_buses {}
    dict for {side lines} $ends {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set edge [expr {$side eq "left" ? 0.0 : $right_edge}]
        set top [tcl::mathfunc::max {*}[lmap line $lines {lindex $line 2}]]
        set low [tcl::mathfunc::min {*}[lmap line $lines {lindex $line 1}]]
        set low [expr {min($low, $top - $shortest)}]
        foreach letter $letters {
            set near [expr {$clear + [lsearch $letters $letter] * $pitch}]
            set bus [outward $edge $sign metal3 $near [expr {$near + $wire}] $low $top]
            dict set bot_buses $side $letter [lrange $bus 1 4]
        }
        foreach line $lines {
            lassign $line group low high stub_x
            lappend bottom {*}[bottom_end $plan $edge $sign $group $low $high $stub_x]
        }
    }
    return [tarsel::fet::keep $plan bot_buses bottom]
}

# Shape between two distances measured outward from the edge of the grid on one side
proc tarsel::mimcap::outward {edge sign layer near far y0 y1} {
    lassign [lsort -real [list [expr {$edge + $sign * $near}] [expr {$edge + $sign * $far}]]] x0 x1
    return [list $layer $x0 $y0 $x1 $y1]
}

# A line into the nearest bus runs straight into it on met3; a line to a farther bus stops
# short of the nearest and passes under the nearer buses on met2
proc tarsel::mimcap::bottom_end {plan edge sign group low high stub_x} {
    dict with plan {}
    set index [lsearch $letters $group]
    set bus_far [expr {$clear + $index * $pitch + $wire}]
    set stub [expr {$sign * ($stub_x - $edge)}]
    if {$index == 0} {
        return [list [outward $edge $sign metal3 $stub $bus_far $low $high]]
    }
    set entry [expr {$clear - $space}]
    set pad_far [expr {$entry - $via2_m3}]
    set drop_far [expr {$bus_far - $via2_m3}]
    set y0 [expr {$low + $via2_m3}]
    set y1 [expr {$high - $via2_m3}]
    return [list [outward $edge $sign metal3 $stub $entry $low $high] \
        [outward $edge $sign via2 [expr {$pad_far - $via2}] $pad_far $y0 $y1] \
        [outward $edge $sign via2 [expr {$drop_far - $via2}] $drop_far $y0 $y1] \
        [outward $edge $sign metal2 [expr {$pad_far - $via2 - $via2_m2_end}] [expr {$drop_far + $via2_m2_end}] $y0 $y1]]
}

# Top plates: each bar runs on into the column channel on the side toward the middle of the
# array, to the unit's own line there, and every line runs up to the TOP buses above the grid.
# Routed this way, the top plates of a map that left and right mirror into each other see
# mirrored wiring. The top unit runs nearest the column, so no bar crosses another unit's line.
# A line to a farther bus drops to met3 under the nearer buses, past the capm clearance and the
# BOT lines above the grid.
proc tarsel::mimcap::top_lines {plan} {
    dict with plan {}
    set top {}
    set lines {}
    foreach site $sites {
        if {[dict get $site dummy]} {
            continue
        }
        set left [lindex [halves $plan $site] 1]
        lassign [dict get $site capm] x0 y0 x1 y1
        lassign [dict get $site bar] bx0 by0 bx1 by1
        set track [dict get $site row]
        if {$left} {
            set lx0 [expr {$x1 - $bar_inset + $space + $track * $pitch}]
            set lx1 [expr {$lx0 + $wire}]
            lappend top [list metal4 $bx1 $by0 $lx1 $by1]
        } else {
            set lx1 [expr {$x0 + $bar_inset - $space - $track * $pitch}]
            set lx0 [expr {$lx1 - $wire}]
            lappend top [list metal4 $lx0 $by0 $bx0 $by1]
        }
        lappend lines [list [dict get $site group] $lx0 $lx1 $by0]
    }

    set highest [tcl::mathfunc::max {*}[lmap shape $bottom {lindex $shape 4}]]
    set array_top [lindex [dict get [site $plan 0 0] capm] 3]
    set level [expr {max($array_top + $clear, $highest + $space)}]
    set via_y0 [expr {$level + $via3_m3_end}]
    set via_y1 [expr {$via_y0 + $via3}]
    set line_end [expr {$via_y1 + $via3_m4}]
    set left [tcl::mathfunc::min {*}[lmap line $lines {lindex $line 1}]]
    set right [tcl::mathfunc::max {*}[lmap line $lines {lindex $line 2}]]
    set right [expr {max($right, $left + $shortest)}]
    set top_buses {}
    foreach letter $letters {
        set by0 [expr {$line_end + $space + [lsearch $letters $letter] * $pitch}]
        dict set top_buses $letter [list $left $by0 $right [expr {$by0 + $wire}]]
    }

    foreach line $lines {
        lassign $line group lx0 lx1 start
        lassign [dict get $top_buses $group] ux0 uy0 ux1 uy1
        if {[lsearch $letters $group] == 0} {
            lappend top [list metal4 $lx0 $start $lx1 $uy1]
            continue
        }
        set vx0 [expr {$lx0 + $via3_m4}]
        set vx1 [expr {$lx1 - $via3_m4}]
        set drop [list $vx0 [expr {$uy0 + $via3_m4}] $vx1 [expr {$uy1 - $via3_m4}]]
        lappend top [list metal4 $lx0 $start $lx1 $line_end] \
            [list via3 $vx0 $via_y0 $vx1 $via_y1] \
            [list via3 {*}$drop] \
            [list metal3 $vx0 $level $vx1 [expr {[lindex $drop 3] + $via3_m3_end}]]
    }
    return [tarsel::fet::keep $plan top_buses top]
}

# The BOT buses on the two sides join on met3 connectors below everything else. Each group's
# connector runs outside those of the groups before it, so none crosses another.
proc tarsel::mimcap::connectors {plan} {
    dict with plan {}
    set joins {}
    if {[dict size $bot_buses] < 2} {
        return [tarsel::fet::keep $plan joins]
    }
    set extent {}
    foreach shape [shapes $plan] {
        set extent [tarsel::draw::grow $extent [lrange $shape 1 4]]
    }
    set start [expr {min([lindex $extent 1] - $space, -$clear)}]
    foreach letter $letters {
        set cy1 [expr {$start - [lsearch $letters $letter] * $pitch}]
        set cy0 [expr {$cy1 - $wire}]
        foreach side {left right} {
            dict set bot_buses $side $letter [lreplace [dict get $bot_buses $side $letter] 1 1 $cy0]
        }
        lappend joins [list metal3 [lindex [dict get $bot_buses left $letter] 0] $cy0 \
            [lindex [dict get $bot_buses right $letter] 2] $cy1]
    }
    return [tarsel::fet::keep $plan bot_buses joins]
}

# Dummies sit on a net of their own, D, rather than on one group's bottom plate, so that their
# coupling to the units beside them loads no group more than another. The top and bottom rows
# are joined on met3 from plate to plate, and each of their bars has a via3 riser to its plate
# beyond the outer edge. Down each side a met4 line runs over a via3 strip beside every dummy
# there and takes in the dummies' bars; it passes over the BOT lines leaving on that side.
proc tarsel::mimcap::dummy_ties {plan} {
    dict with plan {}
    set ties {}
    set sides {}
    if {!$ring} {
        return [tarsel::fet::keep $plan ties sides]
    }
    set last_i [expr {$site_rows - 1}]
    set last_j [expr {$site_columns - 1}]
    for {set j 0} {$j < $last_j} {incr j} {
        foreach i [list 0 $last_i] {
            lassign [dict get [site $plan $i $j] plate] x0 y0 x1 y1
            set next [lindex [dict get [site $plan $i [expr {$j + 1}]] plate] 0]
            lappend ties [list metal3 $x1 $y0 $next $y1]
        }
    }
    for {set j 1} {$j < $last_j} {incr j} {
        lappend ties {*}[riser $plan [site $plan 0 $j] top] {*}[riser $plan [site $plan $last_i $j] bottom]
    }
    foreach {j side} [list 0 left $last_j right] {
        set line {}
        for {set i 0} {$i <= $last_i} {incr i} {
            lassign [side_strip $plan [site $plan $i $j] $side] shapes box
            lappend ties {*}$shapes
            set line [tarsel::draw::grow $line $box]
        }
        lappend ties [list metal4 {*}$line]
        dict set sides $side $line
    }
    return [tarsel::fet::keep $plan ties sides]
}

# via3 beside the outer edge of a top or bottom dummy, met4 from its bar out to it and the plate
# run out under it
proc tarsel::mimcap::riser {plan site side} {
    dict with plan {}
    lassign [dict get $site capm] x0 y0 x1 y1
    lassign [dict get $site plate] px0 py0 px1 py1
    lassign [dict get $site bar] bx0 by0 bx1 by1
    set rx0 [expr {$x0 + [floor_grid [expr {($w - $wire) / 2.0}]]}]
    set rx1 [expr {$rx0 + $wire}]
    set vx0 [expr {$rx0 + $via3_m4}]
    set vx1 [expr {$rx1 - $via3_m4}]
    if {$side eq "top"} {
        set via [list $vx0 [expr {$y1 + $via3_capm}] $vx1 [expr {$y1 + $via3_capm + $via3}]]
        set metal [list $rx0 $by0 $rx1 [expr {[lindex $via 3] + $via3_m4}]]
        set plate [list $px0 $py1 $px1 [expr {[lindex $via 3] + $via3_m3_end}]]
    } else {
        set via [list $vx0 [expr {$y0 - $via3_capm - $via3}] $vx1 [expr {$y0 - $via3_capm}]]
        set metal [list $rx0 [expr {[lindex $via 1] - $via3_m4}] $rx1 $by1]
        set plate [list $px0 [expr {[lindex $via 1] - $via3_m3_end}] $px1 $py0]
    }
    return [list [list metal3 {*}$plate] [list metal4 {*}$metal] [list via3 {*}$via]]
}

# via3 strip along the outer edge of a dummy in the left or right column, with the plate run
# out under it and the bar run out to it; also gives the box that the side's met4 line covers
proc tarsel::mimcap::side_strip {plan site side} {
    dict with plan {}
    lassign [dict get $site capm] x0 y0 x1 y1
    lassign [dict get $site plate] px0 py0 px1 py1
    lassign [dict get $site bar] bx0 by0 bx1 by1
    if {$side eq "left"} {
        set via [list [expr {$x0 - $via3_capm - $via3}] $y0 [expr {$x0 - $via3_capm}] $y1]
        set plate [list [expr {[lindex $via 0] - $via3_m3_end}] $py0 $px0 $py1]
        set bar [list [lindex $via 0] $by0 $bx0 $by1]
    } else {
        set via [list [expr {$x1 + $via3_capm}] $y0 [expr {$x1 + $via3_capm + $via3}] $y1]
        set plate [list $px1 $py0 [expr {[lindex $via 2] + $via3_m3_end}] $py1]
        set bar [list $bx1 $by0 [lindex $via 2] $by1]
    }
    set cover [grow $via $via3_m4]
    return [list [list [list metal3 {*}$plate] [list metal4 {*}$bar] [list via3 {*}$via]] $cover]
}

# Every shape of the array as {layer x0 y0 x1 y1}, as far as the plan holds them
proc tarsel::mimcap::shapes {plan} {
    set shapes {}
    foreach site [dict get $plan sites] {
        lappend shapes [list mimcap {*}[dict get $site capm]] [list metal3 {*}[dict get $site plate]] \
            [list metal4 {*}[dict get $site bar]] [list mimcc {*}[dict get $site contact]]
    }
    dict for {side buses} [dict get $plan bot_buses] {
        dict for {letter box} $buses {
            lappend shapes [list metal3 {*}$box]
        }
    }
    dict for {letter box} [dict get $plan top_buses] {
        lappend shapes [list metal4 {*}$box]
    }
    foreach key {bottom top ties joins} {
        if {[dict exists $plan $key]} {
            lappend shapes {*}[dict get $plan $key]
        }
    }
    return $shapes
}

# Start drawing so that the lower left corner of the array lies on the origin
proc tarsel::mimcap::place {plan} {
    set extent {}
    foreach shape [shapes $plan] {
        set extent [tarsel::draw::grow $extent [lrange $shape 1 4]]
    }
    lassign [dict get $plan origin] ox oy
    tarsel::draw::begin [list [expr {$ox - [lindex $extent 0]}] [expr {$oy - [lindex $extent 1]}]]
}

proc tarsel::mimcap::paint {plan} {
    variable paint_order
    set shapes [shapes $plan]
    foreach layer $paint_order {
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {
                tarsel::draw::rect {*}$shape
            }
        }
    }
}

# TOP pins on the buses above the grid and BOT pins on those to its left, a group at a time in
# letter order, then the dummies' net on the left met4 line
proc tarsel::mimcap::label_pins {plan} {
    dict with plan {}
    set ports {}
    set pins {}
    foreach letter $letters {
        foreach {net layer box} [list TOP_$letter metal4 [dict get $top_buses $letter] \
                BOT_$letter metal3 [dict get $bot_buses left $letter]] {
            tarsel::draw::pin $net $layer {*}$box
            lappend ports $net
            dict lappend pins $net [list $layer {*}[tarsel::draw::placed $box]]
        }
    }
    if {$ring} {
        set box [dict get $sides left]
        tarsel::draw::pin D metal4 {*}$box
        lappend ports D
        dict lappend pins D [list metal4 {*}[tarsel::draw::placed $box]]
    }
    return [tarsel::fet::keep $plan ports pins]
}

proc tarsel::mimcap::describe {plan} {
    dict with plan {}
    set width [format %.3f $w]
    set length [format %.3f $l]
    set devices {}
    set count 0
    foreach letter $letters {
        lappend devices [dict create name C[incr count] device cap_mim_m3_1 W $width L $length \
            mult [lindex [dict get $sums $letter] 0] pins [list c0 TOP_$letter c1 BOT_$letter]]
    }
    if {$ring} {
        set dummy_count [expr {$site_rows * $site_columns - $rows * $columns}]
        lappend devices [dict create name C[incr count] device cap_mim_m3_1 W $width L $length \
            mult $dummy_count pins {c0 D c1 D}]
    }
    set drawn {}
    foreach site $sites {
        lappend drawn [dict create group [dict get $site group] row [dict get $site row] \
            column [dict get $site column] box [tarsel::draw::placed [dict get $site capm]]]
    }
    set box [tarsel::draw::placed $tarsel::draw::extent]
    return [dict create \
        kind mimcap_array \
        bbox $box \
        core $box \
        ports $ports \
        pins $pins \
        devices $devices \
        groups $groups \
        units $drawn]
}
