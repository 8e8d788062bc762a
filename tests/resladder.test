# res_ladder: parameter limits, refusals, description, extraction and Magic DRC of drawn ladders

source [file join $env(TARSEL_ROOT) tests common.tcl]

# One parameter set changed from the smallest legal ladder
proc ladder {args} {
    fresh_cell
    return [tarsel::res_ladder [dict merge {width 0p35 length 0.51 segments 2 dummies 1} $args]]
}

proc cell_params {cell} {
    global root
    return [dict get [tarsel::cell::read [file join $root cells $cell.tcl]] parts res_ladder]
}

# Ports of a ladder of n segments
proc ladder_ports {n} {
    set ports P
    for {set k 1} {$k < $n} {incr k} {
        lappend ports T$k
    }
    return [list {*}$ports M B]
}

# True when metal1 lies in the gap between a pin and the ring beyond it. Magic's own net
# selection joins labels of one name, so it cannot show the tie.
proc metal_to_ring {pin side} {
    lassign $pin layer x0 y0 x1 y1
    set gap [tarsel::rules::get polyres_space]
    set x [expr {($x0 + $x1) / 2.0}]
    if {$side eq "top"} {
        set ya [expr {$y1 + 0.05}]
    } else {
        set ya [expr {$y0 - $gap + 0.05}]
    }
    set yb [expr {$ya + $gap - 0.1}]
    box values [format %.3fum $x] [format %.3fum $ya] [format %.3fum [expr {$x + 0.05}]] [format %.3fum $yb]
    select clear
    select area metal1
    set found [expr {"metal1" in [lindex [what -list] 0]}]
    select clear
    return $found
}

# Limits of each numeric parameter
foreach {key low high below above unit} {
    length    0.51  50.0  0.505  50.005  { um}
    segments  2     16    1      17      {}
    dummies   0     2     -1     3       {}
} {
    test ladder-$key-low-accepted "$key = $low is drawn" -body {
        set description [ladder $key $low]
        expr {[dict get $description ports] eq [ladder_ports [dict get $description segments]]}
    } -result 1
    test ladder-$key-high-accepted "$key = $high is drawn" -body {
        set description [ladder $key $high]
        expr {[dict get $description ports] eq [ladder_ports [dict get $description segments]]}
    } -result 1
    test ladder-$key-below-refused "$key = $below is refused by name with its range" -body {
        list [refusal {ladder $key $below}] [painted]
    } -result [list "res_ladder: $key = $below is out of range; legal range is $low to $high$unit" 0]
    test ladder-$key-above-refused "$key = $above is refused by name with its range" -body {
        list [refusal {ladder $key $above}] [painted]
    } -result [list "res_ladder: $key = $above is out of range; legal range is $low to $high$unit" 0]
}

test ladder-widths "every width class is drawn and named in the description" -body {
    lmap width {0p35 0p69 1p41 2p85 5p73} {
        set description [ladder width $width]
        list [dict get $description class] [dict get [lindex [dict get $description devices] 0] device]
    }
} -result {{0p35 res_high_po_0p35} {0p69 res_high_po_0p69} {1p41 res_high_po_1p41} {2p85 res_high_po_2p85} {5p73 res_high_po_5p73}}

# Refusals that must leave the cell empty
foreach {label params expected} {
    unknown-key    {taps 3}          {res_ladder: unknown parameter 'taps'; known parameters are kit, width, length, segments, dummies, nets, origin, views}
    not-a-number   {length long}     {res_ladder: length = 'long' is not a number; legal range is 0.51 to 50.0 um}
    off-grid       {length 2.002}    {res_ladder: length = 2.002 is off the 0.005 um grid; legal range is 0.51 to 50.0 um on that grid}
    fraction       {segments 2.5}    {res_ladder: segments = '2.5' is not a whole number; legal range is 2 to 16}
    nokit          {kit nokit}       {res_ladder: kit = 'nokit' is not legal; legal values are sky130A}
    width-between  {width 0p50}      {res_ladder: width = '0p50' is not legal; legal values are 0p35, 0p69, 1p41, 2p85, 5p73}
    width-number   {width 0.35}      {res_ladder: width = '0.35' is not legal; legal values are 0p35, 0p69, 1p41, 2p85, 5p73}
    unknown-net    {nets {R1 X}}     {res_ladder: nets names terminal 'R1'; legal terminals are P, T1, T2, T3, T4, T5, T6, T7, T8, T9, T10, T11, T12, T13, T14, T15, M, B}
    missing-tap    {nets {T2 MID}}   {res_ladder: nets renames T2, but a ladder of 2 segments has one tap, T1}
    missing-taps   {segments 4 nets {T4 MID}} {res_ladder: nets renames T4, but a ladder of 4 segments has taps T1 to T3}
    shorted-ends   {nets {P X M X}}  {res_ladder: nets puts P and M on one net X, which shorts the segments between them}
    shorted-tap    {segments 3 nets {T2 P}} {res_ladder: nets puts P and T2 on one net P, which shorts the segments between them}
} {
    test ladder-refuse-$label "$label is refused and nothing is drawn" -body {
        list [refusal {ladder {*}$params}] [painted]
    } -result [list $expected 0]
}

test ladder-not-a-dict "a parameter list that is not a dict is refused" -body {
    fresh_cell
    list [refusal {tarsel::res_ladder {width}}] [painted]
} -result {{res_ladder: parameters must be a dict of name value pairs, got 'width'} 0}

# Description
test ladder-devices "ladder_bias: one device a segment from P to M, then a shorted device a dummy" -body {
    set description [ladder {*}[cell_params ladder_bias]]
    lmap device [dict get $description devices] {
        lmap key {name device L mult pins} {dict get $device $key}
    }
} -result {{R1 res_high_po_0p69 12.000 1 {P P M T1 B B}} {R2 res_high_po_0p69 12.000 1 {P T1 M T2 B B}} {R3 res_high_po_0p69 12.000 1 {P T2 M T3 B B}} {R4 res_high_po_0p69 12.000 1 {P T3 M M B B}} {R5 res_high_po_0p69 12.000 1 {P P M P B B}} {R6 res_high_po_0p69 12.000 1 {P M M M B B}}}

test ladder-pins "ladder_bias: every port has one metal1 pin, inside the bounding box" -body {
    set description [ladder {*}[cell_params ladder_bias] origin {2 3}]
    lassign [dict get $description bbox] bx0 by0 bx1 by1
    set result [list [dict get $description ports] [dict get $description segments] [dict get $description class]]
    dict for {net shapes} [dict get $description pins] {
        lassign [lindex $shapes 0] layer x0 y0 x1 y1
        lappend result [list $net [llength $shapes] $layer [expr {$x0 >= $bx0 && $y0 >= $by0 && $x1 <= $bx1 && $y1 <= $by1}]]
    }
    set result
} -result {{P T1 T2 T3 M B} 4 0p69 {P 1 metal1 1} {T1 1 metal1 1} {T2 1 metal1 1} {T3 1 metal1 1} {M 1 metal1 1} {B 1 metal1 1}}

test ladder-ends "taps alternate between the ends; M sits at the top after an odd number of segments" -body {
    set result {}
    foreach segments {3 4} {
        set pins [dict get [ladder segments $segments length 5] pins]
        set middle [expr {([lindex [dict get $pins P] 0 2] + [lindex [dict get $pins P] 0 4]) / 2.0}]
        set ends {}
        foreach net [lrange [ladder_ports $segments] 1 end-1] {
            lassign [lindex [dict get $pins $net] 0] layer x0 y0 x1 y1
            lappend ends [expr {$y0 > $middle ? "top" : "bottom"}]
        }
        lappend result $ends
    }
    set result
} -result {{top bottom top} {top bottom top bottom}}

test ladder-nets-rename "nets renames every use of a terminal, ring included" -body {
    set description [ladder segments 3 nets {P VIN T2 VMID M VSS B VSS}]
    list [dict get $description ports] [lsort [dict keys [dict get $description pins]]] \
        [dict get [lindex [dict get $description devices] 2] pins] [dict get $description ring ports]
} -result {{VIN T1 VMID VSS} {T1 VIN VMID VSS} {P VMID M VSS B VSS} VSS}

test ladder-origin "the lower left corner of the ring lies on the origin" -body {
    lrange [dict get [ladder origin {3 -2}] bbox] 0 1
} -result {3.000 -2.000}

test ladder-ring "the strips sit in a closed p ring on B, whose tap keeps poly.9 from them" -body {
    set description [ladder]
    set ring [dict get $description ring]
    lassign [dict get $ring inner] rx0 ry0 rx1 ry1
    lassign [dict get $description pins P] shape
    lassign $shape layer px0 py0
    list [dict get $ring type] [dict get $ring sides] [dict get $ring ports] \
        [format %.3f [expr {$px0 - $rx0}]] [format %.3f [expr {$py0 - $ry0}]]
} -result {p {left right bottom top} B 0.480 0.480}

test ladder-views "a direct call with views writes a symbol and a schematic that netlists" -body {
    set folder [file join [tcltest::temporaryDirectory] ladder_views]
    set cell [fresh_cell]
    tarsel::res_ladder [list width 0p69 length 2 segments 2 dummies 1 nets {B VSS} views $folder]
    set text [netlist [file join $folder $cell.sch] [file join $folder spice]]
    list [sym_pins [file join $folder $cell.sym]] [string map [list $cell CELL] $text]
} -cleanup {
    file delete -force $folder
} -result {{P T1 M VSS} {.subckt CELL P T1 M VSS
XR1 T1 P VSS sky130_fd_pr__res_high_po_0p69 L=2 mult=1 m=1
XR2 M T1 VSS sky130_fd_pr__res_high_po_0p69 L=2 mult=1 m=1
XR3 P P VSS sky130_fd_pr__res_high_po_0p69 L=2 mult=1 m=1
XR4 M M VSS sky130_fd_pr__res_high_po_0p69 L=2 mult=1 m=1
.ends}}

# Extraction
test ladder-extract "Magic extracts every strip at the given length and class" -setup {
    set here [pwd]
    set folder [file join [tcltest::temporaryDirectory] ladder_extract]
    file mkdir $folder
} -body {
    set cell [fresh_cell]
    tarsel::res_ladder {width 1p41 length 3.5 segments 2 dummies 1}
    cd $folder
    save $cell
    extract all
    ext2spice lvs
    ext2spice
    set handle [open $cell.spice]
    set lines [regexp -all -inline -line {sky130_fd_pr__res_high_po\S* .*$} [read $handle]]
    close $handle
    lsort -unique $lines
} -cleanup {
    cd $here
    file delete -force $folder
} -result {{sky130_fd_pr__res_high_po_1p41 l=3.5}}

# Magic DRC
foreach cell {ladder_min ladder_bias} {
    test ladder-drc-$cell "$cell: Magic DRC finds no error" -body {
        ladder {*}[cell_params $cell]
        drc_errors
    } -result {0 {}}
}

test ladder-drc-wide-odd "the widest class with two dummies an end and an odd number of segments is clean" -body {
    ladder width 5p73 length 4 segments 3 dummies 2
    drc_errors
} -result {0 {}}

test ladder-drc-largest "the longest and widest ladder of 16 segments and two dummies an end is clean" -body {
    ladder width 5p73 length 50 segments 16 dummies 2
    drc_errors
} -result {0 {}}

test ladder-drc-tied "ends and a tap renamed onto the body net run into the ring, and stay clean" -body {
    set top [ladder width 0p69 length 3 segments 3 nets {M VSS B VSS}]
    set top_errors [drc_errors]
    set bottom [ladder width 1p41 length 2 segments 4 dummies 2 nets {P VSS B VSS}]
    set bottom_errors [drc_errors]
    set tap [ladder width 0p35 length 1 segments 3 nets {T1 VSS B VSS}]
    list [dict get $top ports] [llength [dict get $top pins VSS]] $top_errors \
        [dict get $bottom ports] [llength [dict get $bottom pins VSS]] $bottom_errors \
        [dict get $tap ports] [metal_to_ring [lindex [dict get $tap pins VSS] 0] top] [drc_errors]
} -result {{P T1 T2 VSS} 2 {0 {}} {VSS T1 T2 T3 M} 2 {0 {}} {P VSS T2 M} 1 {0 {}}}

test ladder-body-tie "an end on the body net runs on metal1 into the ring, and an end on its own net does not" -body {
    set high [ladder width 0p69 length 3 segments 3 nets {M VSS B VSS}]
    set result [list [metal_to_ring [lindex [dict get $high pins VSS] 0] top] \
        [metal_to_ring [lindex [dict get $high pins P] 0] bottom]]
    set low [ladder width 0p69 length 3 segments 4 nets {P VSS B VSS}]
    lappend result [metal_to_ring [lindex [dict get $low pins VSS] 0] bottom] \
        [metal_to_ring [lindex [dict get $low pins M] 0] bottom]
} -result {1 0 1 0}

test ladder-drc-no-dummies "a ladder without dummies is clean" -body {
    ladder width 0p69 length 1 segments 5 dummies 0
    drc_errors
} -result {0 {}}

cleanupTests
