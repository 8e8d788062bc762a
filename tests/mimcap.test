# mimcap_array: parameter limits, group maps, description and Magic DRC of drawn arrays

source [file join $env(TARSEL_ROOT) tests common.tcl]

# One parameter set changed from the smallest legal array
proc mim {args} {
    fresh_cell
    return [tarsel::mimcap_array [dict merge {w 4 l 4 rows 1 columns 1} $args]]
}

# Parameters of a cell file in cells/
proc cell_params {cell} {
    global root
    return [dict get [tarsel::cell::read [file join $root cells $cell.tcl]] parts mimcap_array]
}

# Mean of the capm box centres of one group, from the description
proc box_centroid {description group} {
    set count 0
    set sx 0.0
    set sy 0.0
    foreach unit [dict get $description units] {
        if {[dict get $unit group] ne $group} {
            continue
        }
        lassign [dict get $unit box] x0 y0 x1 y1
        incr count
        set sx [expr {$sx + ($x0 + $x1) / 2.0}]
        set sy [expr {$sy + ($y0 + $y1) / 2.0}]
    }
    return [list [expr {$sx / $count}] [expr {$sy / $count}]]
}

# Limits of each numeric parameter
foreach {key low high below above ports} {
    w        4     30    3.995  30.005  {TOP_A BOT_A}
    l        4     30    3.995  30.005  {TOP_A BOT_A}
    rows     1     8     0      9       {TOP_A BOT_A}
    columns  1     8     0      9       {TOP_A BOT_A}
    dummies  0     1     -1     2       {TOP_A BOT_A D}
} {
    test mimcap-$key-low-accepted "$key = $low is drawn" -body {
        dict get [mim $key $low] ports
    } -result {TOP_A BOT_A}
    test mimcap-$key-high-accepted "$key = $high is drawn" -body {
        dict get [mim $key $high] ports
    } -result $ports
    test mimcap-$key-below-refused "$key = $below is refused by name with its range" -body {
        list [refusal {mim $key $below}] [painted]
    } -match glob -result [list "mimcap_array: $key = $below is out of range; legal range is $low* to $high*" 0]
    test mimcap-$key-above-refused "$key = $above is refused by name with its range" -body {
        list [refusal {mim $key $above}] [painted]
    } -match glob -result [list "mimcap_array: $key = $above is out of range; legal range is $low* to $high*" 0]
}

# Refusals that must leave the cell empty
foreach {label params expected} {
    unknown-key    {fingers 2}
        {mimcap_array: unknown parameter 'fingers'; known parameters are kit, w, l, rows, columns, groups, dummies, origin, views}
    not-a-number   {w wide}
        {mimcap_array: w = 'wide' is not a number; legal range is 4.0 to 30.0 um}
    off-grid       {l 4.001}
        {mimcap_array: l = 4.001 is off the 0.005 um grid; legal range is 4.0 to 30.0 um on that grid}
    fraction-rows  {rows 1.5}
        {mimcap_array: rows = '1.5' is not a whole number; legal range is 1 to 8}
    nokit          {kit nokit}
        {mimcap_array: kit = 'nokit' is not legal; legal values are sky130A}
    too-few-rows   {rows 2 columns 2 groups {{A B}}}
        {mimcap_array: groups = '{A B}' has 1 rows; rows = 2 and columns = 2 need 2 rows of 2 capital letters}
    short-row      {rows 2 columns 2 groups {{A B} {B}}}
        {mimcap_array: groups row 'B' does not hold 2 letters; rows = 2 and columns = 2 need 2 rows of 2 capital letters}
    lower-case     {rows 2 columns 2 groups {{a B} {B a}}}
        {mimcap_array: groups holds 'a'; every unit is named by one capital letter, A to Z}
    two-letters    {rows 1 columns 2 groups {{AB BA}}}
        {mimcap_array: groups holds 'AB'; every unit is named by one capital letter, A to Z}
    digit          {rows 1 columns 2 groups {{1 1}}}
        {mimcap_array: groups holds '1'; every unit is named by one capital letter, A to Z}
    halves         {rows 2 columns 2 groups {{A A} {B B}}}
        {mimcap_array: groups {A A} {B B} cannot share a centroid; the centroids (row, column) are A (0, 0.5), B (1, 0.5), and every group's must be the same}
    alternating    {rows 1 columns 4 groups {{A B A B}}}
        {mimcap_array: groups {A B A B} cannot share a centroid; the centroids (row, column) are A (0, 1), B (0, 2), and every group's must be the same}
    third-group    {rows 2 columns 3 groups {{A B C} {A B C}}}
        {mimcap_array: groups {A B C} {A B C} cannot share a centroid; the centroids (row, column) are A (0.5, 0), B (0.5, 1), C (0.5, 2), and every group's must be the same}
    dummy-letter   {rows 2 columns 2 groups {{A D} {D A}} dummies 1}
        {mimcap_array: groups uses D, the net of the dummies; with dummies 1 give that group another letter}
} {
    test mimcap-refuse-$label "$label is refused and nothing is drawn" -body {
        list [refusal {mim {*}$params}] [painted]
    } -result [list $expected 0]
}

test mimcap-refuse-unbalanced "a map with an open brace is refused and nothing is drawn" -body {
    list [refusal {mim rows 1 columns 2 groups "\{A B"}] [painted]
} -result [list "mimcap_array: groups = '\{A B' is not a list of rows; rows = 1 and columns = 2 need 1 rows of 2 capital letters" 0]

test mimcap-not-a-dict "a parameter list that is not a dict is refused" -body {
    refusal {tarsel::mimcap_array {w}}
} -result {mimcap_array: parameters must be a dict of name value pairs, got 'w'}

# Group maps that are drawn
foreach {label params ports} {
    one-group      {rows 2 columns 3 groups {{A A A} {A A A}}}           {TOP_A BOT_A}
    default-all-a  {rows 3 columns 2}                                   {TOP_A BOT_A}
    unequal-counts {rows 3 columns 3 groups {{A B A} {B C B} {A B A}}}   {TOP_A BOT_A TOP_B BOT_B TOP_C BOT_C}
    letter-order   {rows 1 columns 4 groups {{Q B B Q}}}                 {TOP_B BOT_B TOP_Q BOT_Q}
    d-without-ring {rows 2 columns 2 groups {{A D} {D A}}}               {TOP_A BOT_A TOP_D BOT_D}
} {
    test mimcap-map-$label "$label is drawn with one TOP and BOT pin a group" -body {
        dict get [mim w 4 l 4 {*}$params] ports
    } -result $ports
}

test mimcap-map-lists "the map is returned as a list of rows" -body {
    dict get [mim rows 2 columns 2 groups "\n  {A B}\n  {B  A}\n"] groups
} -result {{A B} {B A}}

# Description
test mimcap-devices "one device a group with its unit count, and the dummies as one shorted device" -body {
    set description [mim {*}[cell_params mim_pair]]
    lmap device [dict get $description devices] {
        lmap key {name device W L mult pins} {dict get $device $key}
    }
} -result {{C1 cap_mim_m3_1 5.000 5.000 2 {c0 TOP_A c1 BOT_A}} {C2 cap_mim_m3_1 5.000 5.000 2 {c0 TOP_B c1 BOT_B}} {C3 cap_mim_m3_1 5.000 5.000 12 {c0 D c1 D}}}

test mimcap-pins "TOP pins on met4, BOT pins on met3, the dummies' net on met4, in port order" -body {
    set description [mim {*}[cell_params mim_pair]]
    set pins [dict get $description pins]
    list [dict get $description ports] [dict keys $pins] \
        [lmap net [dict keys $pins] {lindex [dict get $pins $net] 0 0}]
} -result {{TOP_A BOT_A TOP_B BOT_B D} {TOP_A BOT_A TOP_B BOT_B D} {metal4 metal3 metal4 metal3 metal4}}

test mimcap-pins-inside "every pin lies inside the bounding box" -body {
    set description [mim {*}[cell_params mim_large]]
    lassign [dict get $description bbox] bx0 by0 bx1 by1
    set outside {}
    dict for {net shapes} [dict get $description pins] {
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1
            if {$x0 < $bx0 || $y0 < $by0 || $x1 > $bx1 || $y1 > $by1} {
                lappend outside $net
            }
        }
    }
    set outside
} -result {}

test mimcap-units "every unit and dummy is listed with its group, place and capm box" -body {
    set description [mim {*}[cell_params mim_pair]]
    set units [dict get $description units]
    set corner [lindex $units 0]
    set first [lindex $units 5]
    lassign [dict get $first box] x0 y0 x1 y1
    list [llength $units] [lmap key {group row column} {dict get $corner $key}] \
        [lmap key {group row column} {dict get $first $key}] \
        [format %.3f [expr {$x1 - $x0}]] [format %.3f [expr {$y1 - $y0}]] \
        [llength [lsearch -all -index 1 $units D]]
} -result {16 {D -1 -1} {A 0 0} 5.000 5.000 12}

test mimcap-origin "the lower left corner of the array lies on the origin" -body {
    list [lrange [dict get [mim origin {3 -2}] bbox] 0 1] \
        [lrange [dict get [mim {*}[cell_params mim_pair] origin {3 -2}] bbox] 0 1]
} -result {{3.000 -2.000} {3.000 -2.000}}

foreach path [lsort [glob -directory [file join $root cells] mim_*.tcl]] {
    set cell [file rootname [file tail $path]]
    test mimcap-centroid-$cell "$cell: the capm boxes of every group share one centroid within 0.001 um" -body {
        set description [mim {*}[cell_params $cell]]
        set letters [lsort -unique [concat {*}[dict get $description groups]]]
        lassign [box_centroid $description [lindex $letters 0]] ax ay
        set apart {}
        foreach letter $letters {
            lassign [box_centroid $description $letter] x y
            if {abs($x - $ax) > 0.001 || abs($y - $ay) > 0.001} {
                lappend apart $letter $x $y
            }
        }
        set apart
    } -result {}
}

test mimcap-views "a direct call with views writes the symbol with the array's ports" -body {
    set folder [file join [tcltest::temporaryDirectory] views]
    set cell [fresh_cell]
    tarsel::mimcap_array [list w 4 l 4 rows 2 columns 2 groups {{A B} {B A}} dummies 1 views $folder]
    sym_pins [file join $folder $cell.sym]
} -cleanup {
    file delete -force $folder
} -result {TOP_A BOT_A TOP_B BOT_B D}

test mimcap-views-netlist "the views of a direct call netlist one cap_mim_m3_1 line a group, top plate first" -body {
    set folder [file join [tcltest::temporaryDirectory] views]
    load direct_mim -force
    tarsel::draw::new_cell
    tarsel::mimcap_array [list w 4 l 4.5 rows 1 columns 2 groups {{A A}} views $folder]
    netlist [file join $folder direct_mim.sch] [file join [tcltest::temporaryDirectory] spice]
} -cleanup {
    file delete -force $folder
} -result {.subckt direct_mim TOP_A BOT_A
XC1 TOP_A BOT_A sky130_fd_pr__cap_mim_m3_1 W=4 L=4.5 m=2
.ends}

test mimcap-views-refused "a refused call writes no views" -body {
    set folder [file join [tcltest::temporaryDirectory] refused]
    catch {mim rows 2 columns 2 groups {{A A} {B B}} views $folder}
    file exists $folder
} -result 0

# Magic DRC
foreach cell {mim_min mim_pair} {
    test mimcap-drc-$cell "$cell: Magic DRC finds no error" -body {
        mim {*}[cell_params $cell]
        drc_errors
    } -result {0 {}}
}

test mimcap-drc-groups "four groups of unequal size, no dummies, oblong units: Magic DRC finds no error" -body {
    mim w 6 l 4 rows 3 columns 3 groups {{A B C} {B D B} {C B A}}
    drc_errors
} -result {0 {}}

test mimcap-drc-one-row "three groups in one row with dummies, joined from both sides: Magic DRC finds no error" -body {
    mim w 4 l 4.5 rows 1 columns 5 groups {{A B C B A}} dummies 1
    drc_errors
} -result {0 {}}

test mimcap-drc-largest-grid "an 8 x 8 checkerboard with dummies is clean" -body {
    set map {}
    for {set r 0} {$r < 8} {incr r} {
        set row {}
        for {set c 0} {$c < 8} {incr c} {
            lappend row [expr {($r + $c) % 2 ? "B" : "A"}]
        }
        lappend map $row
    }
    mim w 4 l 4 rows 8 columns 8 groups $map dummies 1
    drc_errors
} -result {0 {}}

test mimcap-drc-widest-unit "the widest and longest unit with dummies is clean" -body {
    mim w 30 l 30 dummies 1
    drc_errors
} -result {0 {}}

cleanupTests
