# A ring with one contact row deleted, drawn in a scratch copy, against the intact ring

source [file join $env(TARSEL_ROOT) tests common.tcl]

set scratch [file join [tcltest::temporaryDirectory] damage]
set description [tarsel::cell::build [file join $root cells ring_p_min.tcl] $scratch]
set ring [lindex [dict get $description parts] end]

# Band of one side of the ring, from its inner and outer boxes
proc side_band {ring side} {
    lassign [dict get $ring inner] x0 y0 x1 y1
    lassign [dict get $ring outer] u0 v0 u1 v1
    switch -- $side {
        left   { return [list $u0 $y0 $x0 $y1] }
        right  { return [list $x1 $y0 $u1 $y1] }
        bottom { return [list $x0 $v0 $x1 $y0] }
        top    { return [list $x0 $y1 $x1 $v1] }
    }
}

proc set_box {band} {
    box values {*}[lmap value $band {format %.3fum $value}]
}

# Sides whose band holds tap contact, and the Magic DRC count
proc contacted_sides {ring} {
    set sides {}
    foreach side {left right bottom top} {
        set_box [side_band $ring $side]
        select clear
        select area psc
        if {"psc" in [lindex [what -list] 0] || "psubdiffcont" in [lindex [what -list] 0]} {
            lappend sides $side
        }
        select clear
    }
    select top cell
    drc check
    drc catchup
    return [list $sides [drc list count total]]
}

test ring-damage-intact "the intact ring has contacts on every side" -body {
    load [file join $scratch mag ring_p_min.mag]
    contacted_sides $ring
} -result {{left right bottom top} 0}

test ring-damage-copy "the copy without its bottom contact row shows one side bare" -body {
    load [file join $scratch mag ring_p_min.mag]
    set band [side_band $ring bottom]
    set_box $band
    erase psc
    paint psd
    paint li
    save [file join $scratch mag ring_p_min_damaged.mag]
    load [file join $scratch mag ring_p_min_damaged.mag]
    contacted_sides $ring
} -result {{left right top} 0}

cleanupTests
