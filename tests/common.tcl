# Shared set-up of the test files

package require tcltest
namespace import ::tcltest::*

set root $env(TARSEL_ROOT)
lappend auto_path [file join $root lib]
package require tarsel

# A new empty Magic cell for each drawing, so tests never see each other's shapes
set cell_count 0
proc fresh_cell {} {
    global cell_count
    incr cell_count
    set name test_cell_$cell_count
    load $name -force
    tarsel::draw::new_cell
    return $name
}

# Bounding box of the current cell in um
proc cell_bbox {} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    return [lmap value [list $x0 $y0 $x1 $y1] {format %.3f [expr {$value * 0.005}]}]
}

# Layers painted in the current cell, to show that nothing was drawn
proc painted {} {
    box values -1000000 -1000000 1000000 1000000
    select area
    set layers [lindex [what -list] 0]
    select clear
    return [llength $layers]
}

# Message of a call that must fail; a call that succeeds gives NO ERROR
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "NO ERROR"
}
