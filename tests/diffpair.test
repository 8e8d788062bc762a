# diffpair: parameter limits, refusals, order, centroids and Magic DRC of drawn pairs

source [file join $env(TARSEL_ROOT) tests common.tcl]

namespace eval pair_test {
    variable smallest {device nfet_01v8 w 0.63 l 0.15 units 2 rows 1 dummies 1}
    variable cells {pair_nl_min pair_nl_in pair_nl_large pair_pl_min pair_pl_in pair_pl_large}
}

# The smallest pair with some parameters changed, drawn in a new cell
proc pair_test::draw {args} {
    variable smallest
    fresh_cell
    return [tarsel::diffpair [dict merge $smallest $args]]
}

# Parameters of one of the cells in cells/
proc pair_test::cell_params {cell} {
    global root
    set parts [dict get [tarsel::cell::read [file join $root cells $cell.tcl]] parts]
    return [lindex $parts 1]
}

# Limits of each numeric parameter; rows 2 needs a multiple of four units
foreach {key low high below above extra} {
    w        0.63  10    0.625  10.005  {}
    l        0.15  20    0.145  20.005  {}
    units    2     16    1      17      {}
    rows     1     2     0      3       {units 4}
    dummies  1     4     0      5       {}
} {
    set unit [expr {$key in {w l} ? " um" : ""}]
    test pair-$key-low-accepted "$key = $low is drawn" -body {
        dict get [pair_test::draw {*}$extra $key $low] ports
    } -result {GA GB DA DB S B}
    test pair-$key-high-accepted "$key = $high is drawn" -body {
        dict get [pair_test::draw {*}$extra $key $high] ports
    } -result {GA GB DA DB S B}
    test pair-$key-below-refused "$key = $below is refused by name with its range" -body {
        refusal {pair_test::draw {*}$extra $key $below}
    } -match regexp -result "^diffpair: $key = $below is out of range; legal range is ${low}(\\.0)? to ${high}(\\.0)?$unit\$"
    test pair-$key-above-refused "$key = $above is refused by name with its range" -body {
        refusal {pair_test::draw {*}$extra $key $above}
    } -match regexp -result "^diffpair: $key = $above is out of range; legal range is ${low}(\\.0)? to ${high}(\\.0)?$unit\$"
}

test pair-lvt-pfet-length "pfet_01v8_lvt has its own shortest gate" -body {
    list [refusal {pair_test::draw device pfet_01v8_lvt l 0.345}] \
        [dict get [pair_test::draw device pfet_01v8_lvt l 0.35] ports]
} -result {{diffpair: l = 0.345 is out of range; legal range for pfet_01v8_lvt is 0.35 to 20.0 um} {GA GB DA DB S B}}

test pair-every-flavour "each flavour is drawn at its smallest size, in the ring of its well" -body {
    lmap device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
        set pair [pair_test::draw device $device l [tarsel::fet::min_l $device]]
        list [dict get [lindex [dict get $pair devices] 0] device] [dict get $pair well] [dict get $pair ring type]
    }
} -result {{nfet_01v8 p p} {nfet_01v8_lvt p p} {pfet_01v8 n n} {pfet_01v8_lvt n n}}

# Refusals that must leave the cell empty
foreach {label params expected} {
    unknown-key   {fingers 4}          {diffpair: unknown parameter 'fingers'; known parameters are kit, device, w, l, units, rows, dummies, nets, origin, ring_omit, views}
    not-a-number  {w wide}             {diffpair: w = 'wide' is not a number; legal range is 0.63 to 10.0 um}
    garbled-units {units 2x}           {diffpair: units = '2x' is not a whole number; legal range is 2 to 16}
    off-grid      {l 0.152}            {diffpair: l = 0.152 is off the 0.005 um grid; legal range is 0.15 to 20.0 um on that grid}
    nokit         {kit nokit}          {diffpair: kit = 'nokit' is not legal; legal values are sky130A}
    bad-device    {device nfet_03v3}   {diffpair: device = 'nfet_03v3' is not legal; legal values are nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}
    bad-side      {ring_omit middle}   {diffpair: ring_omit holds 'middle'; legal sides are left, right, bottom, top}
    bad-terminal  {nets {G VIN}}       {diffpair: nets names terminal 'G'; legal terminals are GA, GB, DA, DB, S, B}
    odd-units     {units 3}            {diffpair: 3 units a side can't share a centroid in one row; give an even number (units 2 gives D A B B A D)}
    two-rows-six  {units 6 rows 2}     {diffpair: two rows need units a multiple of 4, so that each row holds A B B A repeated; 6 is not}
} {
    test pair-refuse-$label "$label is refused and nothing is drawn" -body {
        fresh_cell
        set message [refusal {tarsel::diffpair [dict merge $pair_test::smallest $params]}]
        list $message [painted]
    } -result [list $expected 0]
}

test pair-not-a-dict "a parameter list that is not a dict is refused" -body {
    refusal {tarsel::diffpair {units}}
} -result {diffpair: parameters must be a dict of name value pairs, got 'units'}

# Description

test pair-devices "both sides with all their fingers, then one shorted device per dummy" -body {
    set pair [pair_test::draw]
    lmap device [dict get $pair devices] {
        lmap key {name device W L nf pins} {dict get $device $key}
    }
} -result {{M1 nfet_01v8 2.520 0.150 4 {D DA G GA S S B B}} {M2 nfet_01v8 2.520 0.150 4 {D DB G GB S S B B}} {M3 nfet_01v8 0.630 0.150 1 {D S G S S S B B}} {M4 nfet_01v8 0.630 0.150 1 {D S G S S S B B}}}

test pair-dummy-count "two rows of two dummies an end give eight dummies" -body {
    set pair [pair_test::draw units 4 rows 2 dummies 2]
    llength [lsearch -all [lmap device [dict get $pair devices] {dict get $device nf}] 1]
} -result 8

test pair-nets-rename "nets renames every terminal, ring and dummies included" -body {
    set pair [pair_test::draw nets {GA INP GB INN S TAIL B VSS}]
    list [dict get $pair ports] [dict get [lindex [dict get $pair devices] 2] pins] [dict get $pair ring ports]
} -result {{INP INN DA DB TAIL VSS} {D TAIL G TAIL S TAIL B VSS} VSS}

test pair-pins "every port has a pin on metal, the tail on met2 and the body on the ring" -body {
    set pair [pair_test::draw]
    lmap port [dict get $pair ports] {
        list $port [lsort -unique [lmap pin [dict get $pair pins $port] {lindex $pin 0}]]
    }
} -result {{GA metal1} {GB metal1} {DA metal1} {DB metal1} {S metal2} {B metal1}}

test pair-two-rows-pins "in two rows the B gates and drains join on met1, the tails on the outer columns" -body {
    set pair [pair_test::draw units 4 rows 2]
    lmap port {GA GB DA DB S} {llength [dict get $pair pins $port]}
} -result {1 1 1 2 2}

test pair-origin "the bounding box, ring included, starts at the origin" -body {
    set boxes {}
    foreach {device omit} {nfet_01v8 {} nfet_01v8 {left bottom} pfet_01v8 {} pfet_01v8 left} {
        set pair [pair_test::draw device $device origin {10 5} ring_omit $omit]
        lappend boxes [lrange [dict get $pair bbox] 0 1]
    }
    set boxes
} -result {{10.000 5.000} {10.000 5.000} {10.000 5.000} {10.000 5.000}}

test pair-ring-omit "ring_omit reaches the ring" -body {
    set pair [pair_test::draw ring_omit {top right}]
    dict get $pair ring sides
} -result {left bottom}

test pair-views "a views folder gets the symbol and schematic" -body {
    set folder [file join [tcltest::temporaryDirectory] pair_views]
    file delete -force $folder
    set cell [fresh_cell]
    tarsel::diffpair [list views $folder]
    lsort [lmap path [glob -directory $folder *] {file tail $path}]
} -match glob -result {test_cell_*.sch test_cell_*.sym}

# Order and centroids of every cell

foreach cell $pair_test::cells {
    test pair-order-$cell "$cell: the order drawn is tarsel::order's, with a dummy at both ends of every row" -body {
        set params [pair_test::cell_params $cell]
        fresh_cell
        set pair [tarsel::diffpair $params]
        set order [dict get $pair order]
        set expected [tarsel::order::pair [dict get $params units] [dict get $params rows] [dict get $params dummies]]
        set drawn [lmap unit [dict get $pair units] {dict get $unit label}]
        set ends [lmap row $order {expr {[lindex $row 0] eq "D" && [lindex $row end] eq "D"}}]
        list [expr {$order eq $expected}] [expr {$drawn eq [concat {*}$order]}] [lsort -unique $ends]
    } -result {1 1 1}

    test pair-centroid-$cell "$cell: the gate centroids of A and B agree within 0.005 um" -body {
        fresh_cell
        set pair [tarsel::diffpair [pair_test::cell_params $cell]]
        lassign [gate_centroid $pair A] ax ay
        lassign [gate_centroid $pair B] bx by
        expr {abs($ax - $bx) <= 0.005 && abs($ay - $by) <= 0.005 ? "agree" : "A $ax $ay B $bx $by"}
    } -result agree
}

# Magic DRC

# In two pfet rows the A gate pad sits half way across the middle channel, which is an odd
# number of grid steps high
foreach device {pfet_01v8 pfet_01v8_lvt} {
    test pair-drc-two-rows-$device "$device in two rows is clean at widths whose pad centre fell between grid points" -body {
        set failing {}
        foreach w {0.64 0.66 0.765 0.87 1.035 1.285 1.91} {
            pair_test::draw device $device w $w l [tarsel::fet::min_l $device] units 4 rows 2
            lassign [drc_errors] count why
            if {$count} {
                lappend failing $w $why
            }
        }
        set failing
    } -result {}
}

foreach cell {pair_nl_min pair_pl_in} {
    test pair-drc-$cell "$cell is clean in Magic's full DRC" -body {
        fresh_cell
        tarsel::diffpair [pair_test::cell_params $cell]
        drc_errors
    } -result {0 {}}
}

cleanupTests
