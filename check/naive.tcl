# Naive reference area: every device drawn on its own by the kit's Magic generator, in one row

namespace eval geometry {
    # Models the naive layout draws: kind, and the ring class that sets the spacing to a neighbour.
    # The kit's MIM defaults offer no guard ring, so a cap is drawn without one.
    variable naive_models {
        sky130_fd_pr__nfet_01v8         {mos p}
        sky130_fd_pr__nfet_01v8_lvt     {mos p}
        sky130_fd_pr__pfet_01v8         {mos n}
        sky130_fd_pr__pfet_01v8_lvt     {mos n}
        sky130_fd_pr__cap_mim_m3_1      {cap mim}
        sky130_fd_pr__res_high_po_0p35  {res p}
        sky130_fd_pr__res_high_po_0p69  {res p}
        sky130_fd_pr__res_high_po_1p41  {res p}
        sky130_fd_pr__res_high_po_2p85  {res p}
        sky130_fd_pr__res_high_po_5p73  {res p}
    }
    variable naive_keys {mos {w l nf} cap {w l count} res {l count}}

    # Keys handed to the generator; a count becomes that many separate units
    variable naive_sizes {mos {w l nf} cap {w l} res {l}}

    # Least distance in um from a layer of the left device to a layer of the right one, by the
    # ring classes of the two, with the rule behind it. A pair not listed abuts bounding boxes,
    # because the two share no layer.
    # p rings overlap their pwell margins, which merge. Magic refuses pwell of one cell over
    # nwell of another, so a p ring beside an n ring keeps its pwell off the nwell; its tap then
    # lies 0.18 um from the well, clear of difftap.11.
    variable naive_spacing {
        {p p}     {{psubdiff psubdiff 0.27 difftap.3}}
        {n n}     {{nwell nwell 1.27 nwell.2a}}
        {p n}     {{pwell nwell 0 {no pwell over nwell}} {psubdiff nwell 0.13 difftap.11}}
        {n p}     {{nwell pwell 0 {no pwell over nwell}} {nwell psubdiff 0.13 difftap.11}}
        {mim mim} {{mimcap metal3 1.34 capm.11} {metal3 mimcap 1.34 capm.11}
                   {metal3 metal3 0.4 met3.3d} {metal4 metal4 0.4 met4.5b}}
    }

    # Row order of the ring classes
    variable naive_order {p n mim}
    variable naive_prefix naive_scratch
}

# Area in um2 of the naive row of these devices
proc geometry::naive_area {devices {folder ""}} {
    return [box_area [naive_box $devices $folder]]
}

# Bounding box in um of the GDS that Magic writes from the naive row, into folder (by default
# the current one). The caller's cell is current again afterwards, whatever happened.
# gds_write and gds_bbox are the checker's own, from geometry.tcl, which sources this file.
proc geometry::naive_box {devices {folder ""}} {
    if {$folder eq ""} {
        set folder [pwd]
    }
    set saved [naive_save_state]
    set status [catch {
        set row [naive_row $devices]
        set cell [dict get $row cell]
        naive_load $cell
        gds_bbox [naive_quietly [list gds_write $cell [file join $folder $cell.gds]]] $cell
    } box options]
    naive_clear
    naive_restore_state $saved
    if {$status} {
        return -options $options $box
    }
    return $box
}

# Draw the row into the scratch cell and leave it loaded: cell, units, their x positions and
# the row's bounding box in internal units
proc geometry::naive_row {devices} {
    variable naive_prefix
    set units [naive_units $devices]

    set children {}
    set measures {}
    foreach unit $units {
        if {![dict exists $children $unit]} {
            set cell ${naive_prefix}_[expr {[dict size $children] + 1}]
            dict set children $unit $cell
            dict set measures $unit [naive_draw $unit $cell]
        }
    }
    set positions [naive_positions $units $measures]
    set cells [lmap unit $units {dict get $children $unit}]
    set bbox [naive_place $naive_prefix $cells $positions]
    return [dict create cell $naive_prefix units $units cells $cells positions $positions bbox $bbox]
}

# Check every device and expand it into drawn units, in row order
proc geometry::naive_units {devices} {
    variable naive_order
    if {[catch {llength $devices} count]} {
        error "naive_area: the device list is not a Tcl list"
    }
    if {$count == 0} {
        error "naive_area: no devices to draw"
    }
    set keyed {}
    set index 0
    foreach device $devices {
        incr index
        naive_check_device $index $device
        set model [dict get $device model]
        set class [lindex [naive_model $model] 1]
        set rank [lsearch $naive_order $class]
        switch [dict get $device kind] {
            mos {
                set unit [dict create model $model w [dict get $device w] \
                    l [dict get $device l] nf [dict get $device nf]]
                lappend keyed [list $rank $model [dict values $unit] $unit]
            }
            cap - res {
                set unit [dict create model $model l [dict get $device l]]
                if {[dict get $device kind] eq "cap"} {
                    dict set unit w [dict get $device w]
                }
                for {set copy 0} {$copy < [dict get $device count]} {incr copy} {
                    lappend keyed [list $rank $model [dict values $unit] $unit]
                }
            }
        }
    }
    return [lmap entry [lsort -dictionary $keyed] {lindex $entry 3}]
}

proc geometry::naive_model {model} {
    variable naive_models
    return [dict get $naive_models $model]
}

# One device of the list: a dict of a known kind and model with every size key, and no other
proc geometry::naive_check_device {index device} {
    variable naive_models
    variable naive_keys
    if {[catch {dict size $device}]} {
        error "naive_area: device $index is not a dict: '$device'"
    }
    if {![dict exists $device kind]} {
        error "naive_area: device $index has no kind; known kinds are [join [dict keys $naive_keys] {, }]"
    }
    set kind [dict get $device kind]
    if {![dict exists $naive_keys $kind]} {
        error "naive_area: device $index has unknown kind '$kind'; known kinds are [join [dict keys $naive_keys] {, }]"
    }
    set needed [concat kind model [dict get $naive_keys $kind]]
    foreach key $needed {
        if {![dict exists $device $key]} {
            error "naive_area: device $index ($kind) has no $key; a $kind device gives [join [lrange $needed 1 end] {, }]"
        }
    }
    foreach key [dict keys $device] {
        if {$key ni $needed} {
            error "naive_area: device $index ($kind) has unknown key '$key'; a $kind device gives [join [lrange $needed 1 end] {, }]"
        }
    }
    set model [dict get $device model]
    set known {}
    dict for {name entry} $naive_models {
        if {[lindex $entry 0] eq $kind} {
            lappend known $name
        }
    }
    if {$model ni $known} {
        error "naive_area: device $index has model '$model', which the naive layout cannot draw as a $kind; known $kind models are [join $known {, }]"
    }
    foreach key [lrange $needed 2 end] {
        set value [dict get $device $key]
        if {$key in {nf count}} {
            if {![string is integer -strict $value] || $value < 1} {
                error "naive_area: device $index ($model) has $key = '$value'; it must be a whole number, 1 or more"
            }
        } elseif {![string is double -strict $value] || $value <= 0} {
            error "naive_area: device $index ($model) has $key = '$value'; it must be a length in um above 0"
        }
    }
}

# Generator parameters of one unit: the kit's defaults, changed for the sizes, guard ring on.
# A size that the kit's own check changes is outside what its generator draws.
proc geometry::naive_parameters {unit} {
    variable naive_sizes
    set model [dict get $unit model]
    set kind [lindex [naive_model $model] 0]
    foreach step {defaults check draw} {
        if {[info commands ::sky130::${model}_$step] eq ""} {
            error "naive_area: the kit's generator sky130::${model}_$step is not loaded; run Magic with the sky130A magicrc"
        }
    }
    set parameters [sky130::${model}_defaults]
    foreach key [dict get $naive_sizes $kind] {
        dict set parameters $key [dict get $unit $key]
    }
    if {$kind ne "cap"} {
        dict set parameters guard 1
    }

    set checked [naive_quietly [list sky130::${model}_check $parameters]]
    foreach key [dict get $naive_sizes $kind] {
        set given [dict get $unit $key]
        set kept [dict get $checked $key]
        if {abs($kept - $given) > 1e-9} {
            error "naive_area: $model $key = $given is outside the kit generator's range (its check makes it $kept)"
        }
    }
    return $parameters
}

# Draw one unit into its own scratch cell; its bounding box and the x extent of every layer
proc geometry::naive_draw {unit cell} {
    set parameters [naive_parameters $unit]
    naive_empty $cell
    box values 0 0 0 0
    naive_quietly [list sky130::[dict get $unit model]_draw $parameters]

    # The ring leaves a FIXED_BBOX at its contact centres, inside the painted box; it would
    # set the instance box and so the placement, so it is removed.
    property FIXED_BBOX {}

    set huge {-1000000000i -1000000000i 1000000000i 1000000000i}
    box values {*}$huge
    select area
    set painted [lindex [what -list] 0]
    set layers {}
    foreach layer $painted {
        select clear
        box values {*}$huge
        select area $layer
        lassign [select bbox] x0 y0 x1 y1
        dict set layers $layer [list $x0 $x1]
    }
    select clear
    select top cell
    set bbox [box values]
    select clear
    if {$painted eq "" || [lindex $bbox 0] >= [lindex $bbox 2]} {
        error "naive_area: the kit's generator drew nothing for [dict get $unit model]"
    }
    return [dict create bbox $bbox layers $layers]
}

# Left edge of every unit's bounding box in internal units, each at the least spacing from
# the unit before it
proc geometry::naive_positions {units measures} {
    set positions {0}
    set x 0
    foreach left [lrange $units 0 end-1] right [lrange $units 1 end] {
        set x [expr {$x + [naive_offset $left [dict get $measures $left] $right [dict get $measures $right]]}]
        lappend positions $x
    }
    return $positions
}

# Distance in internal units from the left edge of one unit's box to that of the unit on its right
proc geometry::naive_offset {left left_measure right right_measure} {
    variable naive_spacing
    set pair [list [lindex [naive_model [dict get $left model]] 1] \
        [lindex [naive_model [dict get $right model]] 1]]
    set left_x0 [lindex [dict get $left_measure bbox] 0]
    set right_x0 [lindex [dict get $right_measure bbox] 0]
    if {![dict exists $naive_spacing $pair]} {
        return [expr {[lindex [dict get $left_measure bbox] 2] - $left_x0}]
    }

    set nm [naive_nm]
    set offset {}
    foreach rule [dict get $naive_spacing $pair] {
        lassign $rule left_layer right_layer um
        foreach {measure layer model} [list $left_measure $left_layer [dict get $left model] \
                $right_measure $right_layer [dict get $right model]] {
            if {![dict exists $measure layers $layer]} {
                error "naive_area: the kit's generator drew no $layer for $model, which the spacing to its neighbour needs"
            }
        }
        set edge [expr {[lindex [dict get $left_measure layers $left_layer] 1] - $left_x0}]
        set inset [expr {[lindex [dict get $right_measure layers $right_layer] 0] - $right_x0}]
        set need [expr {$edge - $inset + round($um * 1000.0 / $nm)}]
        if {$offset eq "" || $need > $offset} {
            set offset $need
        }
    }
    return $offset
}

# Instances of the unit cells in one row, bottoms aligned; the row's bounding box
proc geometry::naive_place {row cells positions} {
    naive_empty $row
    foreach cell $cells x $positions {
        box values ${x}i 0i ${x}i 0i
        getcell $cell
    }
    select clear
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# Magic ignores load while the top cell is selected, and would leave the old cell current
proc geometry::naive_load {cell} {
    select clear
    load $cell
    if {[cellname list self] ne $cell} {
        error "naive_area: Magic did not load $cell"
    }
}

# Nanometres per Magic internal unit
proc geometry::naive_nm {} {
    return [expr {round([cif scale out] * 1000.0)}]
}

# The kit's generators and Magic's GDS writer print on stdout, and the kit's checks print
# warnings. They would break the checker's one line per finding, so puts is silenced while one
# runs; a size the check changes is reported by naive_parameters instead.
proc geometry::naive_quietly {command} {
    rename ::puts ::geometry::naive_puts
    proc ::puts {args} {}
    try {
        return [uplevel 1 $command]
    } finally {
        rename ::puts {}
        rename ::geometry::naive_puts ::puts
    }
}

# Empty every scratch cell. They are emptied, not deleted: Magic 8.3 can list a
# cell twice for background DRC and takes only one entry off when the cell is deleted, so the
# next DRC check of any cell would read the freed cell and crash.
proc geometry::naive_clear {} {
    foreach name [lsort -dictionary [cellname list allcells]] {
        if {[naive_is_scratch $name]} {
            naive_empty $name
        }
    }
}

proc geometry::naive_is_scratch {name} {
    variable naive_prefix
    return [regexp "^${naive_prefix}(_\\d+)?\$" $name]
}

# Load a scratch cell, made new or with everything in it deleted
proc geometry::naive_empty {cell} {
    if {[cellname list exists $cell] eq "0"} {
        cellname create $cell
    }
    naive_load $cell
    box values -1000000000i -1000000000i 1000000000i 1000000000i
    select area
    delete
    select clear
}

# The caller's cell, box and DRC state, kept while the row is drawn
proc geometry::naive_save_state {} {
    set caller [cellname list self]
    if {[naive_is_scratch $caller]} {
        error "naive_area: the current cell $caller has the naive layout's scratch name"
    }
    if {[catch {naive_quietly {box values}} box] || [llength $box] != 4} {
        set box {}
    }
    set state [dict create cell $caller box $box drc [drc status]]
    drc off
    return $state
}

proc geometry::naive_restore_state {state} {
    naive_load [dict get $state cell]
    if {[dict get $state box] ne ""} {
        box values {*}[lmap value [dict get $state box] {string cat $value i}]
    }
    if {[dict get $state drc]} {
        drc on
    }
}
