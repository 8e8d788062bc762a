# Painting helpers: the grid guard

source [file join $env(TARSEL_ROOT) tests common.tcl]

test draw-rect-on-grid "a rectangle on the grid is painted" -body {
    fresh_cell
    tarsel::draw::begin {0 0}
    tarsel::draw::rect poly 0 0 0.17 0.2
    painted
} -result 1

foreach {label box} {
    x0 {0.0025 0 0.17 0.2}
    y0 {0 0.0025 0.17 0.2}
    x1 {0 0 0.1725 0.2}
    y1 {0 0 0.17 0.2025}
} {
    test draw-rect-off-grid-$label "a rectangle with $label between grid points is refused and nothing is painted" -body {
        fresh_cell
        tarsel::draw::begin {0 0}
        list [refusal {tarsel::draw::rect poly {*}$box}] [painted]
    } -result [list "tarsel: poly edge at [lindex $box [lsearch {x0 y0 x1 y1} $label]] um is off the 0.005 um grid" 0]
}

test draw-pin-off-grid "a pin label between grid points is refused" -body {
    fresh_cell
    tarsel::draw::begin {0 0}
    refusal {tarsel::draw::pin A metal1 0 0 0.3025 0.3}
} -result {tarsel: metal1 edge at 0.3025 um is off the 0.005 um grid}

test draw-rect-float-sum "a sum that lands on the grid within float error is painted" -body {
    fresh_cell
    tarsel::draw::begin {0 0}
    tarsel::draw::rect li 0 0 [expr {0.1 + 0.2}] [expr {0.07 * 3}]
    painted
} -result 1

cleanupTests
