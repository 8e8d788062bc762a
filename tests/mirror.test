# mirror: parameter limits, refusals, order, centroids and Magic DRC of drawn mirrors

source [file join $env(TARSEL_ROOT) tests common.tcl]

# One parameter set changed from the smallest legal nfet mirror
proc mirror {args} {
    fresh_cell
    return [tarsel::mirror [dict merge {device nfet_01v8 w 0.42 l 0.15 ratio 1 units 2 dummies 1} $args]]
}

# Parameters of a cell file in cells/
proc cell_params {cell} {
    global root
    return [dict get [tarsel::cell::read [file join $root cells $cell.tcl]] parts mirror]
}

# Limits of each numeric parameter; extra holds what else the value needs to be drawn
foreach {key low high below above extra} {
    w        0.42  10    0.415  10.005  {}
    l        0.15  20    0.145  20.005  {}
    ratio    1     16    0      17      {}
    units    1     16    0      17      {ratio 2}
    dummies  1     4     0      5       {}
} {
    test mirror-$key-low-accepted "$key = $low is drawn" -body {
        dict get [mirror {*}$extra $key $low] ports
    } -result {REF OUT S B}
    test mirror-$key-high-accepted "$key = $high is drawn" -body {
        dict get [mirror {*}$extra $key $high] ports
    } -result {REF OUT S B}
    test mirror-$key-below-refused "$key = $below is refused by name with its range" -body {
        refusal {mirror {*}$extra $key $below}
    } -match glob -result "mirror: $key = $below is out of range; legal range is $low to $high*"
    test mirror-$key-above-refused "$key = $above is refused by name with its range" -body {
        refusal {mirror {*}$extra $key $above}
    } -match glob -result "mirror: $key = $above is out of range; legal range is $low to $high*"
}

test mirror-lvt-pfet-length "pfet_01v8_lvt has its own shortest gate" -body {
    list [refusal {mirror device pfet_01v8_lvt l 0.345}] [dict get [mirror device pfet_01v8_lvt l 0.35] ports]
} -result {{mirror: l = 0.345 is out of range; legal range for pfet_01v8_lvt is 0.35 to 20.0 um} {REF OUT S B}}

test mirror-row-64 "a row of exactly 64 units and dummies is drawn" -body {
    llength [lindex [dict get [mirror ratio 14 units 4 dummies 2] order] 0]
} -result 64

test mirror-row-66 "a row of more than 64 units and dummies is refused and nothing is drawn" -body {
    list [refusal {mirror ratio 14 units 4 dummies 3}] [painted]
} -result {{mirror: ratio 14 with units 4 and dummies 3 puts 66 units and dummies in the row; at most 64 fit} 0}

# Refusals that must leave the cell empty
foreach {label params expected} {
    unknown-key    {fingers 2}       {mirror: unknown parameter 'fingers'; known parameters are kit, device, w, l, ratio, units, dummies, nets, origin, ring_omit, views}
    not-a-number   {w wide}          {mirror: w = 'wide' is not a number; legal range is 0.42 to 10.0 um}
    fraction-ratio {ratio 1.5}       {mirror: ratio = '1.5' is not a whole number; legal range is 1 to 16}
    nokit          {kit nokit}       {mirror: kit = 'nokit' is not legal; legal values are sky130A}
    unknown-device {device nfet_03v3} {mirror: device = 'nfet_03v3' is not legal; legal values are nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}
    bad-side       {ring_omit middle} {mirror: ring_omit holds 'middle'; legal sides are left, right, bottom, top}
    odd-1to1       {units 1}         {mirror: a 1:1 mirror needs an even number of units a side to be drawn symmetrically, and units = 1 is odd (units 2 gives D A B B A D)}
    odd-1to3       {ratio 3 units 1} {mirror: 1:3 with 1 reference unit puts an odd number of units on both sides, so no symmetric order exists; split the reference into an even number of units (units 2)}
} {
    test mirror-refuse-$label "$label is refused and nothing is drawn" -body {
        list [refusal {mirror {*}$params}] [painted]
    } -result [list $expected 0]
}

test mirror-not-a-dict "a parameter list that is not a dict is refused" -body {
    refusal {tarsel::mirror {device}}
} -result {mirror: parameters must be a dict of name value pairs, got 'device'}

# Description
test mirror-devices "A side, B side and one shorted device per dummy" -body {
    set description [mirror ratio 3 units 2 dummies 2 w 0.5]
    lmap device [dict get $description devices] {
        lmap key {name W nf pins} {dict get $device $key}
    }
} -result {{M1 2.000 4 {D REF G REF S S B B}} {M2 6.000 12 {D OUT G REF S S B B}} {M3 0.500 1 {D S G S S S B B}} {M4 0.500 1 {D S G S S S B B}} {M5 0.500 1 {D S G S S S B B}} {M6 0.500 1 {D S G S S S B B}}}

test mirror-nets-rename "nets renames every use of a terminal, ring included, and tied nets share a port" -body {
    set description [mirror nets {REF IREF S VSS B VSS}]
    list [dict get $description ports] [lsort [dict keys [dict get $description pins]]] \
        [llength [dict get $description pins VSS]] [dict get [lindex [dict get $description devices] 1] pins] \
        [dict get $description ring ports]
} -result {{IREF OUT VSS} {IREF OUT VSS} 2 {D OUT G IREF S VSS B VSS} VSS}

test mirror-origin "the lower left corner of the ring lies on the origin" -body {
    list [lrange [dict get [mirror origin {3 -2}] bbox] 0 1] \
        [lrange [dict get [mirror device pfet_01v8 origin {3 -2}] bbox] 0 1]
} -result {{3.000 -2.000} {3.000 -2.000}}

test mirror-ring "nfet mirrors sit in a p ring and pfet mirrors in a filled n ring, on B" -body {
    set n [mirror]
    set p [mirror device pfet_01v8 ring_omit top]
    list [dict get $n well] [dict get $n ring type] [dict get $n ring sides] \
        [dict get $p well] [dict get $p ring type] [dict get $p ring sides]
} -result {p p {left right bottom top} n n {left right bottom}}

test mirror-views "a direct call with views writes the symbol with the mirror's ports" -body {
    set folder [file join [tcltest::temporaryDirectory] views]
    set cell [fresh_cell]
    tarsel::mirror [list views $folder]
    sym_pins [file join $folder $cell.sym]
} -cleanup {
    file delete -force $folder
} -result {REF OUT S B}

# Order and centroid of each cell
foreach path [lsort [glob -directory [file join $root cells] mirror_*.tcl]] {
    set cell [file rootname [file tail $path]]

    test mirror-order-$cell "$cell: the drawn order is the order of tarsel::order, a dummy at each end" -body {
        set params [cell_params $cell]
        set description [mirror {*}$params]
        set expected [tarsel::order::mirror [dict get $params ratio] [dict get $params units] [dict get $params dummies]]
        set rows [dict get $description order]
        set ends [lmap row $rows {expr {[lindex $row 0] eq "D" && [lindex $row end] eq "D"}}]
        set labels [lmap unit [dict get $description units] {dict get $unit label}]
        list [expr {$rows eq [list $expected]}] [expr {$labels eq $expected}] $ends
    } -result {1 1 1}

    test mirror-centroid-$cell "$cell: A and B share a gate-area centroid within 0.005 um" -body {
        set description [mirror {*}[cell_params $cell]]
        lassign [gate_centroid $description A] ax ay
        lassign [gate_centroid $description B] bx by
        expr {abs($ax - $bx) <= 0.005 && abs($ay - $by) <= 0.005 ? "shared" : "A $ax $ay B $bx $by"}
    } -result shared
}

# Magic DRC
foreach cell {mirror_n_min mirror_p_min mirror_p_sum} {
    test mirror-drc-$cell "$cell: Magic DRC finds no error" -body {
        mirror {*}[cell_params $cell]
        drc_errors
    } -result {0 {}}
}

test mirror-drc-tied-source "a source renamed onto the body net joins the ring and stays clean" -body {
    set description [mirror device pfet_01v8 w 2 l 1 ratio 2 units 1 nets {S VDD B VDD}]
    list [dict get $description ports] {*}[drc_errors]
} -result {{REF OUT VDD} 0 {}}

# Odd-step sizes: a single dummy narrower than its tie contact, and the REF vias at w / 2
foreach {device w} {nfet_01v8 0.425 nfet_01v8_lvt 0.445 pfet_01v8 0.435} {
    test mirror-drc-odd-$device "$device w $w, one dummy: Magic DRC is clean at each odd-step l from 0.155 to 0.265 um" -body {
        set failing {}
        for {set step 31} {$step <= 53} {incr step 2} {
            set l [format %.3f [expr {$step * 0.005}]]
            mirror device $device w $w l $l
            lassign [drc_errors] count why
            if {$count} {
                lappend failing $l $why
            }
        }
        set failing
    } -result {}
}

test mirror-drc-odd-lvt-pfet "pfet_01v8_lvt w 0.435 l 0.35, REF vias at an odd-step w / 2, is clean" -body {
    mirror device pfet_01v8_lvt w 0.435 l 0.35
    drc_errors
} -result {0 {}}

test mirror-drc-largest-row "a 64-place row at the longest gate and widest finger is clean" -body {
    mirror device pfet_01v8 w 10 l 20 ratio 14 units 4 dummies 2
    drc_errors
} -result {0 {}}

cleanupTests
