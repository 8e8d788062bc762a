# Unit orders of the matched primitives, left to right, with D for a dummy

namespace eval tarsel::order {}

# 1:N mirror: A is the reference, B the output. A 1:1 mirror interleaves as A B B A; for N > 1
# the reference sits in the middle with the output units split evenly on both sides.
proc tarsel::order::mirror {ratio units dummies} {
    set a $units
    set b [expr {$ratio * $units}]
    if {$ratio == 1 && $units % 2} {
        error "mirror: a 1:1 mirror needs an even number of units a side to be drawn symmetrically, and units = $units is odd (units 2 gives D A B B A D)"
    }
    if {$a % 2 && $b % 2} {
        error "mirror: 1:$ratio with $units reference unit[expr {$units > 1 ? "s" : ""}] puts an odd number of units on both sides, so no symmetric order exists; split the reference into an even number of units (units [expr {$units * 2}])"
    }
    if {$ratio == 1} {
        set half [lrange [concat {*}[lrepeat [expr {($units + 1) / 2}] {A B B A}]] 0 [expr {$units - 1}]]
    } else {
        set half [concat [lrepeat [expr {$b / 2}] B] [lrepeat [expr {$a / 2}] A]]
    }
    set middle [expr {$a % 2 ? "A" : ""}]
    return [concat [lrepeat $dummies D] $half $middle [lreverse $half] [lrepeat $dummies D]]
}

# Differential pair: A B B A repeated in one row, or that row over its mirror image B A A B
proc tarsel::order::pair {units rows dummies} {
    if {$rows == 1 && $units % 2} {
        error "diffpair: $units units a side can't share a centroid in one row; give an even number (units 2 gives D A B B A D)"
    }
    if {$rows == 2 && $units % 4} {
        error "diffpair: two rows need units a multiple of 4, so that each row holds A B B A repeated; $units is not"
    }
    set row [concat {*}[lrepeat [expr {$units / $rows / 2}] {A B B A}]]
    set ends [lrepeat $dummies D]
    set result [list [concat $ends $row $ends]]
    if {$rows == 2} {
        set swapped [string map {A B B A} $row]
        lappend result [concat $ends $swapped $ends]
    }
    return $result
}
