# Naive reference area on the GDS that Magic writes: rows worked out by hand, row order,
# refusals, the caller's cell, and Magic DRC of the rows at and one grid step inside their spacing

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root check geometry.tcl]

namespace eval naive_test {
    variable squeeze_count 0
}

proc mos {model w l nf} {
    return [dict create kind mos model sky130_fd_pr__$model w $w l $l nf $nf]
}

proc cap {w l count} {
    return [dict create kind cap model sky130_fd_pr__cap_mim_m3_1 w $w l $l count $count]
}

proc res {class l count} {
    return [dict create kind res model sky130_fd_pr__res_high_po_$class l $l count $count]
}

# ok when two areas agree to 0.001 um2, else both values
proc near {value expected} {
    if {abs($value - $expected) < 0.001} {
        return ok
    }
    return "$value, not $expected"
}

# Row of these devices drawn by naive_row, its scratch cells emptied again
proc drawn_row {devices} {
    fresh_cell
    set row [geometry::naive_row $devices]
    geometry::naive_clear
    fresh_cell
    return $row
}

# Width and height in um of a drawn row
proc row_size {row} {
    lassign [dict get $row bbox] x0 y0 x1 y1
    return [list [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
}

# Width and height in um of the GDS box of a row of these devices
proc gds_size {devices} {
    lassign [geometry::naive_box $devices] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Everything the caller could see of its cell
proc snapshot {} {
    set box [box values]
    set name [cellname list self]
    set layers {}
    box values -1000000i -1000000i 1000000i 1000000i
    select area
    foreach layer [lindex [what -list] 0] {
        select clear
        box values -1000000i -1000000i 1000000i 1000000i
        select area $layer
        lappend layers $layer [select bbox]
    }
    select clear
    box values {*}[lmap value $box {string cat $value i}]
    return [list $name [cellname flags $name] $layers [box values]]
}

proc caller_cell {} {
    set name [fresh_cell]
    box values 0i 0i 300i 100i
    paint m1
    box values 20i 20i 80i 200i
    paint ndiff
    box values 10i 10i 50i 40i
    return $name
}

# Scratch cells that still hold paint, labels or instances; the current cell stays current
proc scratch_cells {} {
    set current [cellname list self]
    set full {}
    foreach cell [cellname list allcells] {
        if {![geometry::naive_is_scratch $cell]} {
            continue
        }
        select clear
        load $cell
        box values -1000000i -1000000i 1000000i 1000000i
        select area
        if {[llength [join [what -list]]] > 0} {
            lappend full $cell
        }
    }
    select clear
    load $current
    return $full
}

# DRC errors of the current cell, why and count, as a dict. drc_errors leaves the top cell
# selected, and Magic ignores load while it is, so the selection is cleared.
proc error_counts {} {
    set counts {}
    foreach {why count} [lindex [drc_errors] 1] {
        dict incr counts $why $count
    }
    select clear
    return $counts
}

# DRC errors of a placed row beyond those its unit cells have alone; the kit's fet generator
# leaves met1.6 (met1 area) errors in every fet it draws
proc extra_errors {cell row} {
    set expected {}
    foreach unit [dict get $row cells] {
        load $unit
        dict for {why count} [error_counts] {
            dict incr expected $why $count
        }
    }
    load $cell
    set extra {}
    dict for {why count} [error_counts] {
        set before [expr {[dict exists $expected $why] ? [dict get $expected $why] : 0}]
        if {$count != $before} {
            lappend extra $why [expr {$count - $before}]
        }
    }
    return $extra
}

# Extra DRC errors of the naive row, and of the same row with its last unit one grid step
# (0.005 um) to the left
proc row_drc {devices} {
    fresh_cell
    set row [geometry::naive_row $devices]
    set at [extra_errors [dict get $row cell] $row]

    set cell naive_test_squeeze_[incr naive_test::squeeze_count]
    set positions [dict get $row positions]
    lset positions end [expr {[lindex $positions end] - 1}]
    geometry::naive_place $cell [dict get $row cells] $positions
    set inside [extra_errors $cell $row]

    geometry::naive_clear
    fresh_cell
    return [list $at [dict keys $inside]]
}

# Rows worked out by hand from the generator's code and the kit's rule set (sky130A.tcl), as
# Magic writes them to GDS. pwell is no GDS layer, so a p ring's box is its psdm, which Magic
# grows 0.125 um past the tap.
# nfet_01v8 w 0.42 l 0.15 nf 1: the device box is 0.73 x 1.30 um (diffusion 0.15 + 2 x 0.29
# diff_extension wide; half height 0.21 + 0.275 to the poly contact centre + 0.085 + 0.08
# poly surround = 0.65). The ring centre line is 0.73 + 2 x (0.28 + 0.06) + 0.17 = 1.58 um
# wide and 1.30 + 2 x (0.20 + 0.06) + 0.17 = 1.99 um high, its psd tap 0.17 um wide on that
# line: 1.58 + 0.17 + 0.25 = 2.00 um by 1.99 + 0.17 + 0.25 = 2.41 um.
test naive-hand-1 {one nfet_01v8 w 0.42 l 0.15 nf 1 is its ring's psdm box, 2.00 x 2.41 um} -body {
    near [geometry::naive_area [list [mos nfet_01v8 0.42 0.15 1]]] [expr {2.00 * 2.41}]
} -result ok

# Two p rings sit with taps 0.27 um apart (difftap.3), so their psdm boxes are 0.27 - 2 x 0.125
# = 0.02 um apart: width 2 x 2.00 + 0.02 = 4.02 um.
test naive-hand-2 {two nfet_01v8 w 0.42 l 0.15 nf 1: 4.02 x 2.41 um} -body {
    set device [mos nfet_01v8 0.42 0.15 1]
    near [geometry::naive_area [list $device $device]] [expr {(2 * 2.00 + 0.27 - 2 * 0.125) * 2.41}]
} -result ok

# pfet_01v8 moves its poly contacts out to 0.32 um, so the device box is 1.39 um high and the
# ring 1.39 + 0.52 + 0.17 = 2.08 um; the nwell reaches 0.18 um past the n tap, beyond the
# nsdm's 0.125 um: 2.11 x 2.61 um. Two nwells keep 1.27 um apart (nwell.2a): width
# 2 x 2.11 + 1.27 = 5.49 um.
test naive-hand-3 {two pfet_01v8 w 0.42 l 0.15 nf 1: 5.49 x 2.61 um} -body {
    set device [mos pfet_01v8 0.42 0.15 1]
    near [geometry::naive_area [list $device $device]] [expr {(2 * 2.11 + 1.27) * 2.61}]
} -result ok

# cap_mim_m3_1 5 x 5 um: met3 reaches 0.2 um past the capm on every side, 5.4 um square, and
# on the contact side a further 1.2 + 0.16 + 0.1 = 1.46 um: 6.86 x 5.4 um. A capm keeps 1.34 um
# from the next unit's met3 (capm.11 in Magic's deck), which starts 0.2 um before that unit's
# capm: gap 1.14 um.
test naive-hand-4 {one cap group w 5 l 5 count 2 is two units 1.14 um apart: 14.86 x 5.4 um} -body {
    near [geometry::naive_area [list [cap 5 5 2]]] [expr {(2 * 6.86 + 1.14) * 5.4}]
} -result ok

# res_high_po_0p35 l 0.51: the strip is drawn 0.51 - 2 x 0.08 = 0.35 um long, and its xpc
# heads reach 1.985 + 0.095 + 0.08 past each end: 2 x 2.335 = 4.67 um high, 0.35 um wide. The
# ring line is 0.35 + 2 x 0.48 + 0.17 = 1.48 um by 4.67 + 2 x 0.48 + 0.17 = 5.80 um, and the
# psdm 0.085 + 0.125 past it: 1.90 x 6.22 um. Two p rings: 2 x 1.90 + 0.02 = 3.82 um.
test naive-hand-5 {ladder_min's devices, two res_high_po_0p35 l 0.51: 3.82 x 6.22 um} -body {
    set device [res 0p35 0.51 1]
    near [geometry::naive_area [list $device $device]] [expr {(2 * 1.90 + 0.02) * 6.22}]
} -result ok

test naive-hand-6 {mim_pair's devices, two groups of two 5 um units: four units in a row} -body {
    near [geometry::naive_area [list [cap 5 5 2] [cap 5 5 2]]] [expr {(4 * 6.86 + 3 * 1.14) * 5.4}]
} -result ok

# An nfet ring beside a pfet ring: the pwell abuts the nwell (Magic refuses the two overlapping
# between cells), so the p tap lies 0.18 um from the nwell, clear of difftap.11's 0.13 um. The
# box starts at the p ring's psdm, 0.18 - 0.125 = 0.055 um inside its pwell.
test naive-hand-7 {nfet_01v8 beside pfet_01v8, both minimum: 4.165 x 2.61 um} -body {
    near [geometry::naive_area [list [mos nfet_01v8 0.42 0.15 1] [mos pfet_01v8 0.42 0.15 1]]] \
        [expr {(2 * 2.11 - 0.055) * 2.61}]
} -result ok

# The row's instances must go when the row is emptied, or a short row after a long one would
# keep the long one's box
test naive-hand-after-long {one nfet_01v8 after a row of six MIM units is 2.00 x 2.41 um again} -body {
    geometry::naive_area [list [cap 5 5 6]]
    near [geometry::naive_area [list [mos nfet_01v8 0.42 0.15 1]]] [expr {2.00 * 2.41}]
} -result ok

# Rows of wider devices against their own single device: the row adds only the spacing
foreach {label device gap} {
    mirror_n_min  {kind mos model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 4}       0.02
    pair_pl_in    {kind mos model sky130_fd_pr__pfet_01v8_lvt w 5 l 0.5 nf 8}       1.27
    res_5p73      {kind res model sky130_fd_pr__res_high_po_5p73 l 20 count 1}      0.02
    mim_miller    {kind cap model sky130_fd_pr__cap_mim_m3_1 w 12.06 l 12.06 count 1} 1.14
} {
    test naive-row-$label "two of $label's devices: twice the width of one plus $gap um" -body {
        lassign [gds_size [list $device]] width height
        near [geometry::naive_area [list $device $device]] [expr {(2 * $width + $gap) * $height}]
    } -result ok
}

test naive-row-nf {more fingers give a wider device, of the same height} -body {
    set one [row_size [drawn_row [list [mos nfet_01v8 0.42 0.15 1]]]]
    set four [row_size [drawn_row [list [mos nfet_01v8 0.42 0.15 4]]]]
    list [expr {[lindex $four 0] > [lindex $one 0]}] [format %.3f [lindex $four 1]]
} -result {1 2.520}

# Row order

foreach {label first second} {
    fingers  {kind mos model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1}
             {kind mos model sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 4}
    wells    {kind mos model sky130_fd_pr__pfet_01v8_lvt w 5 l 0.5 nf 8}
             {kind mos model sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    passives {kind cap model sky130_fd_pr__cap_mim_m3_1 w 4 l 4 count 1}
             {kind res model sky130_fd_pr__res_high_po_0p69 l 12 count 2}
    mixed    {kind res model sky130_fd_pr__res_high_po_1p41 l 10 count 1}
             {kind mos model sky130_fd_pr__pfet_01v8 w 2 l 1 nf 2}
} {
    test naive-order-$label "two unequal devices ($label) give one area in either order" -body {
        set forward [geometry::naive_area [list $first $second]]
        set backward [geometry::naive_area [list $second $first]]
        list [expr {$forward > 0}] [near $forward $backward]
    } -result {1 ok}
}

# The row is sorted so that rings of one type sit together; without that, a p ring between two
# n rings would spare one nwell gap. Each row starts at the first p ring's psdm, 0.055 um inside
# its pwell.
test naive-order-grouped {p n p and n p n lists are drawn p p n and p n n} -body {
    set n [mos nfet_01v8 0.42 0.15 1]
    set p [mos pfet_01v8 0.42 0.15 1]
    list [near [geometry::naive_area [list $p $n $p]] [expr {(3 * 2.11 + 1.27 - 0.055) * 2.61}]] \
        [near [geometry::naive_area [list $n $p $n]] [expr {(3 * 2.11 - 0.09 - 0.055) * 2.61}]]
} -result {ok ok}

test naive-order-classes {rows run p rings, n rings, then MIM units} -body {
    set row [drawn_row [list [cap 4 4 1] [mos pfet_01v8 0.42 0.15 1] \
        [res 0p35 0.51 1] [mos nfet_01v8 0.42 0.15 1]]]
    lmap unit [dict get $row units] {string map {sky130_fd_pr__ {}} [dict get $unit model]}
} -result {nfet_01v8 res_high_po_0p35 pfet_01v8 cap_mim_m3_1}

test naive-count {a group of count units is count separate units} -body {
    near [geometry::naive_area [list [res 0p69 2 3]]] \
        [geometry::naive_area [list [res 0p69 2 1] [res 0p69 2 1] [res 0p69 2 1]]]
} -result ok

# Refusals, each leaving the caller's cell current

foreach {label devices message} {
    empty           {}
        {naive_area: no devices to draw}
    not-a-list      "\{kind mos"
        {naive_area: the device list is not a Tcl list}
    not-a-dict      {{kind mos model}}
        {naive_area: device 1 is not a dict: 'kind mos model'}
    no-kind         {{model sky130_fd_pr__nfet_01v8 w 1 l 1 nf 1}}
        {naive_area: device 1 has no kind; known kinds are mos, cap, res}
    unknown-kind    {{kind bjt model sky130_fd_pr__npn_05v5 area 1}}
        {naive_area: device 1 has unknown kind 'bjt'; known kinds are mos, cap, res}
    unknown-model   {{kind mos model sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1}}
        {naive_area: device 1 has model 'sky130_fd_pr__nfet_g5v0d10v5', which the naive layout cannot draw as a mos; known mos models are sky130_fd_pr__nfet_01v8, sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_lvt}
    wrong-kind      {{kind mos model sky130_fd_pr__cap_mim_m3_1 w 5 l 5 nf 1}}
        {naive_area: device 1 has model 'sky130_fd_pr__cap_mim_m3_1', which the naive layout cannot draw as a mos; known mos models are sky130_fd_pr__nfet_01v8, sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_lvt}
    xhigh-model     {{kind res model sky130_fd_pr__res_xhigh_po_0p35 l 1 count 1}}
        {naive_area: device 1 has model 'sky130_fd_pr__res_xhigh_po_0p35', which the naive layout cannot draw as a res; known res models are sky130_fd_pr__res_high_po_0p35, sky130_fd_pr__res_high_po_0p69, sky130_fd_pr__res_high_po_1p41, sky130_fd_pr__res_high_po_2p85, sky130_fd_pr__res_high_po_5p73}
    mos-no-nf       {{kind mos model sky130_fd_pr__nfet_01v8 w 1 l 1}}
        {naive_area: device 1 (mos) has no nf; a mos device gives model, w, l, nf}
    mos-no-model    {{kind mos w 1 l 1 nf 1}}
        {naive_area: device 1 (mos) has no model; a mos device gives model, w, l, nf}
    cap-no-count    {{kind cap model sky130_fd_pr__cap_mim_m3_1 w 5 l 5}}
        {naive_area: device 1 (cap) has no count; a cap device gives model, w, l, count}
    res-no-l        {{kind res model sky130_fd_pr__res_high_po_0p35 count 1}}
        {naive_area: device 1 (res) has no l; a res device gives model, l, count}
    second-bad      {{kind res model sky130_fd_pr__res_high_po_0p35 l 1 count 1} {kind res model sky130_fd_pr__res_high_po_0p35 l 1}}
        {naive_area: device 2 (res) has no count; a res device gives model, l, count}
    unknown-key     {{kind res model sky130_fd_pr__res_high_po_0p35 l 1 count 1 w 0.35}}
        {naive_area: device 1 (res) has unknown key 'w'; a res device gives model, l, count}
    w-not-number    {{kind mos model sky130_fd_pr__nfet_01v8 w wide l 1 nf 1}}
        {naive_area: device 1 (sky130_fd_pr__nfet_01v8) has w = 'wide'; it must be a length in um above 0}
    l-zero          {{kind cap model sky130_fd_pr__cap_mim_m3_1 w 5 l 0 count 1}}
        {naive_area: device 1 (sky130_fd_pr__cap_mim_m3_1) has l = '0'; it must be a length in um above 0}
    nf-zero         {{kind mos model sky130_fd_pr__nfet_01v8 w 1 l 1 nf 0}}
        {naive_area: device 1 (sky130_fd_pr__nfet_01v8) has nf = '0'; it must be a whole number, 1 or more}
    nf-fraction     {{kind mos model sky130_fd_pr__nfet_01v8 w 1 l 1 nf 1.5}}
        {naive_area: device 1 (sky130_fd_pr__nfet_01v8) has nf = '1.5'; it must be a whole number, 1 or more}
    count-zero      {{kind res model sky130_fd_pr__res_high_po_0p35 l 1 count 0}}
        {naive_area: device 1 (sky130_fd_pr__res_high_po_0p35) has count = '0'; it must be a whole number, 1 or more}
} {
    test naive-refused-$label "$label is refused by name" -body {
        set caller [caller_cell]
        list [refusal {geometry::naive_area $devices}] [expr {[cellname list self] eq $caller}] [scratch_cells]
    } -result [list $message 1 {}]
}

# Limits of the kit's generators, at each limit and one grid step past it
foreach {label device message} {
    nfet-w-at       {kind mos model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1}   {}
    nfet-w-below    {kind mos model sky130_fd_pr__nfet_01v8 w 0.415 l 0.15 nf 1}
        {naive_area: sky130_fd_pr__nfet_01v8 w = 0.415 is outside the kit generator's range (its check makes it 0.42)}
    nfet-l-below    {kind mos model sky130_fd_pr__nfet_01v8 w 0.42 l 0.145 nf 1}
        {naive_area: sky130_fd_pr__nfet_01v8 l = 0.145 is outside the kit generator's range (its check makes it 0.15)}
    pfetlvt-l-at    {kind mos model sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1} {}
    pfetlvt-l-below {kind mos model sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.345 nf 1}
        {naive_area: sky130_fd_pr__pfet_01v8_lvt l = 0.345 is outside the kit generator's range (its check makes it 0.35)}
    cap-w-at        {kind cap model sky130_fd_pr__cap_mim_m3_1 w 2 l 30 count 1}   {}
    cap-w-below     {kind cap model sky130_fd_pr__cap_mim_m3_1 w 1.995 l 30 count 1}
        {naive_area: sky130_fd_pr__cap_mim_m3_1 w = 1.995 is outside the kit generator's range (its check makes it 2.00)}
    cap-l-above     {kind cap model sky130_fd_pr__cap_mim_m3_1 w 2 l 30.005 count 1}
        {naive_area: sky130_fd_pr__cap_mim_m3_1 l = 30.005 is outside the kit generator's range (its check makes it 30.0)}
    res-l-at        {kind res model sky130_fd_pr__res_high_po_0p35 l 0.5 count 1}  {}
    res-l-below     {kind res model sky130_fd_pr__res_high_po_0p35 l 0.495 count 1}
        {naive_area: sky130_fd_pr__res_high_po_0p35 l = 0.495 is outside the kit generator's range (its check makes it 0.50)}
} {
    test naive-limit-$label "$label" -body {
        set caller [caller_cell]
        set status [catch {geometry::naive_area [list $device]} result]
        set outcome [expr {$status ? $result : ($result > 0 ? {} : "area $result")}]
        list $outcome [expr {[cellname list self] eq $caller}] [scratch_cells]
    } -result [list $message 1 {}]
}

test naive-no-generator {a kit generator that is not loaded fails the call by name} -body {
    set caller [caller_cell]
    rename ::sky130::sky130_fd_pr__pfet_01v8_draw ::naive_test::hidden
    set message [refusal {geometry::naive_area [list [mos pfet_01v8 1 1 1]]}]
    rename ::naive_test::hidden ::sky130::sky130_fd_pr__pfet_01v8_draw
    list $message [expr {[cellname list self] eq $caller}]
} -result {{naive_area: the kit's generator sky130::sky130_fd_pr__pfet_01v8_draw is not loaded; run Magic with the sky130A magicrc} 1}

test naive-scratch-name {a caller's cell with a scratch name is refused} -body {
    select clear
    load naive_scratch_9 -force
    set message [refusal {geometry::naive_area [list [mos nfet_01v8 1 1 1]]}]
    set name [cellname list self]
    fresh_cell
    list $message $name
} -result {{naive_area: the current cell naive_scratch_9 has the naive layout's scratch name} naive_scratch_9}

# The caller's cell

test naive-caller-1 {the caller's unsaved cell is current and unchanged after a call} -body {
    caller_cell
    set before [snapshot]
    geometry::naive_area [list [mos nfet_01v8 1 0.5 2] [cap 4 4 1] [res 0p35 1 1]]
    set after [snapshot]
    list [expr {$before eq $after}] [lindex $after 0] [scratch_cells]
} -match glob -result {1 test_cell_* {}}

test naive-caller-2 {a saved caller's cell stays unmodified after a call} -body {
    set name [caller_cell]
    save $name.mag
    set before [snapshot]
    geometry::naive_area [list [mos pfet_01v8_lvt 5 0.5 8]]
    set after [snapshot]
    list [expr {$before eq $after}] [string match *modified* [lindex $after 1]]
} -result {1 0}

test naive-caller-3 {a call that fails in the generator leaves the caller's cell unchanged} -body {
    caller_cell
    set before [snapshot]
    catch {geometry::naive_area [list [mos nfet_01v8 1 0.5 1] [mos pfet_01v8_lvt 1 0.2 1]]}
    set after [snapshot]
    list [expr {$before eq $after}] [scratch_cells]
} -result {1 {}}

test naive-caller-gds {a row whose GDS cannot be read fails the call and leaves the caller's cell current} -body {
    set caller [caller_cell]
    set before [snapshot]
    rename geometry::gds_bbox naive_test::gds_bbox
    proc geometry::gds_bbox {path cell} {
        error "made-up failure reading $cell"
    }
    try {
        set message [refusal {geometry::naive_area [list [mos nfet_01v8 1 0.5 1]]}]
    } finally {
        rename geometry::gds_bbox {}
        rename naive_test::gds_bbox geometry::gds_bbox
    }
    list $message [expr {[snapshot] eq $before}] [scratch_cells]
} -result {{made-up failure reading naive_scratch} 1 {}}

test naive-gds-folder {the row's GDS is written into the folder given} -body {
    set folder [file join [tcltest::temporaryDirectory] rows]
    file delete -force $folder
    set box [geometry::naive_box [list [mos nfet_01v8 0.42 0.15 1]] $folder]
    expr {[geometry::gds_bbox [file join $folder naive_scratch.gds] naive_scratch] eq $box}
} -result 1

test naive-caller-4 {DRC is on again after a call if it was on before} -body {
    caller_cell
    drc on
    geometry::naive_area [list [mos nfet_01v8 1 0.5 1]]
    set on [drc status]
    drc off
    geometry::naive_area [list [mos nfet_01v8 1 0.5 1]]
    list $on [drc status]
} -result {1 0}

# The kit's fet generator prints a diagnostic line for every device
test naive-quiet {a call prints nothing, and puts is itself again afterwards} -body {
    set naive_test::printed {}
    rename ::puts ::naive_test::puts
    proc ::puts {args} {
        lappend naive_test::printed $args
    }
    set status [catch {
        geometry::naive_area [list [mos nfet_01v8 1 0.5 2] [res 0p35 1 1] [cap 4 4 1]]
    } message]
    set recorder [info body ::puts]
    rename ::puts {}
    rename ::naive_test::puts ::puts
    list $status $naive_test::printed [string match *printed* $recorder] \
        [info commands ::geometry::naive_puts]
} -result {0 {} 1 {}}

# Magic's full DRC on each kind of neighbour. At the naive spacing the row adds no error to
# those of its units; one grid step closer, the rule that sets the spacing fails.
foreach {label devices inside} {
    nfet-nfet  {{kind mos model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1} {kind mos model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1}}
        {{Diffusion spacing < 54 (diff/tap.3)}}
    pfet-pfet  {{kind mos model sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1} {kind mos model sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1}}
        {{N-well spacing < 254 (nwell.2a)}}
    res-res    {{kind res model sky130_fd_pr__res_high_po_0p35 l 0.51 count 2}}
        {{Diffusion spacing < 54 (diff/tap.3)}}
    nfet-res   {{kind mos model sky130_fd_pr__nfet_01v8_lvt w 5 l 0.5 nf 8} {kind res model sky130_fd_pr__res_high_po_5p73 l 3 count 1}}
        {{Diffusion spacing < 54 (diff/tap.3)}}
    nfet-pfet  {{kind mos model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1} {kind mos model sky130_fd_pr__pfet_01v8_lvt w 5 l 0.5 nf 8}}
        {{Can't overlap those layers}}
    cap-cap    {{kind cap model sky130_fd_pr__cap_mim_m3_1 w 5 l 5 count 2}}
        {{MiM cap spacing to unrelated metal3 < 268 (capm.11)}}
} {
    test naive-drc-$label "$label: DRC clean at the naive spacing, and the rule fails one step closer" -body {
        row_drc $devices
    } -result [list {} $inside]
}

# Rings and MIM units share no layer, so they abut; one step closer they overlap, which no
# rule forbids, so only the row itself is checked here.
foreach {label devices} {
    nfet-cap  {{kind mos model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1} {kind cap model sky130_fd_pr__cap_mim_m3_1 w 4 l 4 count 1}}
    pfet-cap  {{kind mos model sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1} {kind cap model sky130_fd_pr__cap_mim_m3_1 w 4 l 4 count 1}}
} {
    test naive-drc-$label "$label: DRC clean with the bounding boxes abutting" -body {
        lindex [row_drc $devices] 0
    } -result {}
}

cleanupTests
