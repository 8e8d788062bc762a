# Unit orders of the mirror and the pair, and the ratios that can't be drawn symmetrically

source [file join $env(TARSEL_ROOT) tests common.tcl]

# Mean position of each label, in units from the left
proc centroids {row} {
    set sums {A 0 B 0}
    set counts {A 0 B 0}
    set index 0
    foreach label $row {
        if {$label in {A B}} {
            dict incr sums $label $index
            dict incr counts $label
        }
        incr index
    }
    return [list [expr {double([dict get $sums A]) / [dict get $counts A]}] \
        [expr {double([dict get $sums B]) / [dict get $counts B]}]]
}

# Mirror orders
foreach {ratio units dummies expected} {
    1 2 1 {D A B B A D}
    1 4 1 {D A B B A A B B A D}
    2 1 1 {D B A B D}
    4 1 1 {D B B A B B D}
    3 2 2 {D D B B B A A B B B D D}
    2 3 1 {D B B B A A A B B B D}
} {
    test order-mirror-$ratio-$units "1:$ratio with $units reference units" -body {
        set row [tarsel::order::mirror $ratio $units $dummies]
        lassign [centroids $row] a b
        list $row [llength [lsearch -all $row A]] [llength [lsearch -all $row B]] [expr {$a == $b}]
    } -result [list $expected $units [expr {$ratio * $units}] 1]
}

foreach {ratio units expected} {
    1 1 {mirror: a 1:1 mirror needs an even number of units a side to be drawn symmetrically, and units = 1 is odd (units 2 gives D A B B A D)}
    1 3 {mirror: a 1:1 mirror needs an even number of units a side to be drawn symmetrically, and units = 3 is odd (units 2 gives D A B B A D)}
    3 1 {mirror: 1:3 with 1 reference unit puts an odd number of units on both sides, so no symmetric order exists; split the reference into an even number of units (units 2)}
    5 3 {mirror: 1:5 with 3 reference units puts an odd number of units on both sides, so no symmetric order exists; split the reference into an even number of units (units 6)}
} {
    test order-mirror-refused-$ratio-$units "1:$ratio with $units reference units is refused with the reason" -body {
        refusal {tarsel::order::mirror $ratio $units 1}
    } -result $expected
}

# Pair orders
foreach {units rows dummies expected} {
    2 1 1 {{D A B B A D}}
    4 1 2 {{D D A B B A A B B A D D}}
    4 2 1 {{D A B B A D} {D B A A B D}}
    8 2 1 {{D A B B A A B B A D} {D B A A B B A A B D}}
} {
    test order-pair-$units-$rows "$units units a side in $rows rows" -body {
        set order [tarsel::order::pair $units $rows $dummies]
        set same {}
        foreach row $order {
            lassign [centroids $row] a b
            lappend same [expr {$a == $b}]
        }
        list $order $same
    } -result [list $expected [lrepeat $rows 1]]
}

foreach {units rows expected} {
    3 1 {diffpair: 3 units a side can't share a centroid in one row; give an even number (units 2 gives D A B B A D)}
    2 2 {diffpair: two rows need units a multiple of 4, so that each row holds A B B A repeated; 2 is not}
    6 2 {diffpair: two rows need units a multiple of 4, so that each row holds A B B A repeated; 6 is not}
} {
    test order-pair-refused-$units-$rows "$units units in $rows rows is refused with the reason" -body {
        refusal {tarsel::order::pair $units $rows 1}
    } -result $expected
}

test order-centroid-helper "the helper tells an alternating order from a symmetric one, in both orders" -body {
    list [centroids {A B A B}] [centroids {B A B A}] [centroids {A B B A}]
} -result {{1.0 2.0} {2.0 1.0} {1.5 1.5}}

cleanupTests
