# guard_ring: parameter limits, the smallest inner box and Magic DRC of drawn rings

source [file join $env(TARSEL_ROOT) tests common.tcl]

namespace eval ring_test {
    variable results {}
}

proc ring_test::resolve {given} {
    return [tarsel::params::resolve guard_ring [tarsel::ring::spec] $given]
}

# Parameter limits

test ring-kit-1 {kit nokit is refused} -body {
    ring_test::resolve {kit nokit}
} -returnCodes error -match glob -result {*kit = 'nokit' is not legal; legal values are sky130A}

test ring-kit-2 {kit sky130A is accepted} -body {
    dict get [ring_test::resolve {kit sky130A}] kit
} -result sky130A

test ring-unknown-1 {an unknown parameter is refused and the known ones are listed} -body {
    tarsel::ring::resolve {type p spacing 1}
} -returnCodes error -match glob -result {*unknown parameter 'spacing'*inner*around*}

test ring-type-1 {type q is refused} -body {
    ring_test::resolve {type q}
} -returnCodes error -match glob -result {*type = 'q' is not legal; legal values are p, n}

test ring-type-2 {types p and n are accepted} -body {
    list [dict get [ring_test::resolve {type p}] type] [dict get [ring_test::resolve {type n}] type]
} -result {p n}

test ring-width-1 {width one step below the licon size is refused} -body {
    ring_test::resolve {width 0.165}
} -returnCodes error -match glob -result {*width = 0.165 is out of range; legal range is 0.17 to 2.0 um}

test ring-width-2 {width at the licon size is accepted} -body {
    dict get [ring_test::resolve {width 0.17}] width
} -result 0.17

test ring-width-3 {width at the upper limit is accepted} -body {
    dict get [ring_test::resolve {width 2.0}] width
} -result 2.0

test ring-width-4 {width one step above the upper limit is refused} -body {
    ring_test::resolve {width 2.005}
} -returnCodes error -match glob -result {*width = 2.005 is out of range; legal range is 0.17 to 2.0 um}

test ring-width-5 {width off the grid is refused} -body {
    ring_test::resolve {width 0.172}
} -returnCodes error -match glob -result {*width = 0.172 is off the 0.005 um grid*}

test ring-omit-1 {omitting all four sides is refused} -body {
    ring_test::resolve {omit {left right bottom top}}
} -returnCodes error -match glob -result {*omit = 'left right bottom top' leaves no side; at most three*}

test ring-omit-2 {omitting three sides is accepted} -body {
    dict get [ring_test::resolve {omit {left bottom top}}] omit
} -result {bottom left top}

test ring-omit-3 {an unknown side is refused} -body {
    ring_test::resolve {omit middle}
} -returnCodes error -match glob -result {*omit holds 'middle'; legal sides are left, right, bottom, top}

test ring-fill-1 {fill_well below 0 is refused} -body {
    ring_test::resolve {type n fill_well -1}
} -returnCodes error -match glob -result {*fill_well = -1 is out of range; legal range is 0 to 1}

test ring-fill-2 {fill_well above 1 is refused} -body {
    ring_test::resolve {type n fill_well 2}
} -returnCodes error -match glob -result {*fill_well = 2 is out of range; legal range is 0 to 1}

test ring-fill-3 {fill_well 0 and 1 are accepted} -body {
    list [dict get [ring_test::resolve {fill_well 0}] fill_well] [dict get [ring_test::resolve {fill_well 1}] fill_well]
} -result {0 1}

test ring-net-1 {a net that is not a name is refused} -body {
    ring_test::resolve {net 1B}
} -returnCodes error -match glob -result {*net = '1B' is not a name*}

test ring-net-2 {a net name is accepted} -body {
    dict get [ring_test::resolve {net VSUB}] net
} -result VSUB

test ring-origin-1 {an origin off the grid is refused} -body {
    ring_test::resolve {origin {0.001 0}}
} -returnCodes error -match glob -result {*origin = '0.001 0' is not a point*}

test ring-origin-2 {an origin on the grid is accepted} -body {
    dict get [ring_test::resolve {origin {0.005 -1}}] origin
} -result {0.005 -1}

test ring-inner-1 {an empty inner box is refused} -body {
    ring_test::resolve {inner {1 0 0 1}}
} -returnCodes error -match glob -result {*inner = '1 0 0 1' is empty*}

test ring-inner-2 {an inner box that is not a box is refused} -body {
    ring_test::resolve {inner {0 0 1}}
} -returnCodes error -match glob -result {*inner = '0 0 1' is not a box*}

# Smallest inner box

test ring-min-1 {the smallest inner box is accepted} -body {
    dict get [tarsel::ring::resolve {type p inner {0 0 0.55 0.55}}] inner
} -result {0 0 0.55 0.55}

test ring-min-2 {an inner box one step narrower is refused with the minimum} -body {
    tarsel::ring::resolve {type p inner {0 0 0.545 0.55}}
} -returnCodes error -match glob -result {*inner = '0 0 0.545 0.55' gives an inner box of 0.545 x 0.550 um; the smallest legal inner box is 0.550 x 0.550 um*}

test ring-min-3 {an inner box one step lower is refused} -body {
    tarsel::ring::resolve {type n inner {0 0 0.55 0.545}}
} -returnCodes error -match glob -result {*the smallest legal inner box is 0.550 x 0.550 um*}

test ring-min-4 {an unfilled n ring needs room for the hole in its well} -body {
    dict get [tarsel::ring::resolve {type n fill_well 0 inner {0 0 1.94 1.94}}] inner
} -result {0 0 1.94 1.94}

test ring-min-5 {an unfilled n ring one step smaller is refused} -body {
    tarsel::ring::resolve {type n fill_well 0 inner {0 0 1.935 1.94}}
} -returnCodes error -match glob -result {*the smallest legal inner box is 1.940 x 1.940 um (the hole in the nwell spans nwell.2a 1.27 um*}

test ring-min-6 {a wider tap lets the unfilled well hole start closer} -body {
    list [catch {tarsel::ring::resolve {type n fill_well 0 width 0.5 inner {0 0 1.63 1.63}}}] \
        [catch {tarsel::ring::resolve {type n fill_well 0 width 0.5 inner {0 0 1.625 1.63}}}]
} -result {0 1}

# around

test ring-around-1 {around is grown by the diffusion spacing} -body {
    dict get [tarsel::ring::resolve {type p around {1 2 3 4}}] inner
} -result {0.730 1.730 3.270 4.270}

test ring-around-2 {the smallest core gives the smallest inner box} -body {
    dict get [tarsel::ring::resolve {type n around {0 0 0.01 0.01}}] inner
} -result {-0.270 -0.270 0.280 0.280}

test ring-around-3 {a core one step smaller is refused, naming around} -body {
    tarsel::ring::resolve {type n around {0 0 0.005 0.01}}
} -returnCodes error -match glob -result {*around = '0 0 0.005 0.01' gives an inner box of 0.545 x 0.550 um; the smallest legal inner box is 0.550 x 0.550 um*}

test ring-around-4 {around and inner together are refused} -body {
    tarsel::ring::resolve {around {0 0 1 1} inner {0 0 2 2}}
} -returnCodes error -result {guard_ring: give inner or around, not both}

test ring-around-5 {an around that is not a box is refused} -body {
    tarsel::ring::resolve {around {0 0 1}}
} -returnCodes error -match glob -result {*around = '0 0 1' is not a box*}

test ring-around-6 {an unfilled n ring keeps diffusion clear of its well} -body {
    dict get [tarsel::ring::resolve {type n fill_well 0 around {0 0 1 1}}] inner
} -result {-0.675 -0.675 1.675 1.675}

test ring-around-7 {a p ring around parts in an nwell keeps clear of the well} -body {
    list [dict get [tarsel::ring::resolve {type p inside_well n around {1 2 3 4}}] inner] \
        [dict get [tarsel::ring::resolve {type n inside_well n around {1 2 3 4}}] inner]
} -result {{0.690 1.690 3.310 4.310} {0.730 1.730 3.270 4.270}}

test ring-around-8 {an unknown inside_well is refused} -body {
    ring_test::resolve {inside_well p}
} -returnCodes error -result {guard_ring: inside_well = 'p' is not legal; legal values are none, n}

test ring-refuse-1 {a bad value is refused before anything is painted} -body {
    tarsel::guard_ring {width 0.1}
} -returnCodes error -match glob -result {guard_ring: width = 0.1 is out of range*}

# Drawing, with Magic DRC of each cell

namespace eval ring_test {
    variable cases {
        p_min {
            list [tarsel::guard_ring {type p inner {0 0 0.55 0.55}}]
        }
        n_width_017 {
            list [tarsel::guard_ring {type n width 0.17 inner {0 0 1 1}}]
        }
        n_width_050 {
            list [tarsel::guard_ring {type n width 0.5 inner {0 0 1 1}}]
        }
        n_unfilled_min {
            list [tarsel::guard_ring {type n fill_well 0 inner {0 0 1.94 1.94}}]
        }
        p_width_0175 {
            list [tarsel::guard_ring {type p width 0.175 inner {0 0 0.555 0.6}}]
        }
        omit_left {
            list [tarsel::guard_ring {type p omit left inner {0 0 1 1}}]
        }
        omit_right {
            list [tarsel::guard_ring {type p omit right inner {0 0 1 1}}]
        }
        omit_bottom {
            list [tarsel::guard_ring {type p omit bottom inner {0 0 1 1}}]
        }
        omit_top {
            list [tarsel::guard_ring {type p omit top inner {0 0 1 1}}]
        }
        pair {
            list [tarsel::guard_ring {type p inner {0 0 1 1}}] \
                [tarsel::guard_ring {type p omit left inner {1.17 0 2.5 1}}]
        }
        around_pfet {
            set fet [tarsel::fet_array {device pfet_01v8 w 1 l 0.5 nf 4}]
            list $fet [tarsel::guard_ring [list type n around [dict get $fet core]]]
        }
        p_around_pfet {
            set fet [tarsel::fet_array {device pfet_01v8_lvt w 1 l 0.35 nf 2 rows 2}]
            list $fet [tarsel::guard_ring [list type p inside_well n around [dict get $fet core]]]
        }
        placed {
            list [tarsel::guard_ring {type p net VSUB inner {0 0 1 1} origin {10 5}}]
        }
    }
}

# Draws one case in a new cell and returns its Magic DRC count, its errors,
# the union of the bboxes drawn and the description of the last part
proc ring_test::ring_case {name body} {
    load $name -force
    tarsel::draw::new_cell
    set parts [eval $body]
    select top cell
    drc check
    drc catchup
    set errors {}
    foreach {why boxes} [drc listall why] {
        lappend errors $why [llength $boxes]
    }
    set bbox {}
    foreach part $parts {
        set bbox [tarsel::draw::grow $bbox [dict get $part bbox]]
    }
    return [dict create drc [drc list count total] errors $errors \
        bbox [lmap value $bbox {format %.3f $value}] last [lindex $parts end]]
}

# Every case is drawn once, on first use
proc ring_test::drawn {name} {
    variable results
    variable cases
    if {[dict size $results] == 0} {
        foreach {case body} $cases {
            dict set results $case [ring_case $case $body]
        }
    }
    if {![dict exists $results $name]} {
        error "case $name was not drawn"
    }
    return [dict get $results $name]
}

proc ring_test::check {name} {
    set result [drawn $name]
    return [list [dict get $result drc] [dict get $result errors] [dict get $result bbox]]
}

test ring-draw-1 {the smallest p ring is clean} -body {
    ring_test::check p_min
} -result {0 {} {-0.200 -0.200 0.750 0.750}}

test ring-draw-2 {an n ring of width 0.17 is clean} -body {
    ring_test::check n_width_017
} -result {0 {} {-0.350 -0.350 1.350 1.350}}

test ring-draw-3 {an n ring of width 0.5 is clean} -body {
    ring_test::check n_width_050
} -result {0 {} {-0.680 -0.680 1.680 1.680}}

test ring-draw-4 {the smallest unfilled n ring is clean} -body {
    ring_test::check n_unfilled_min
} -result {0 {} {-0.505 -0.505 2.445 2.445}}

test ring-draw-5 {a tap width that puts the contacts off centre is clean} -body {
    ring_test::check p_width_0175
} -result {0 {} {-0.200 -0.200 0.755 0.800}}

test ring-draw-6 {a ring without its left side is clean} -body {
    ring_test::check omit_left
} -result {0 {} {-0.200 -0.200 1.200 1.200}}

test ring-draw-7 {a ring without its right side is clean} -body {
    ring_test::check omit_right
} -result {0 {} {-0.200 -0.200 1.200 1.200}}

test ring-draw-8 {a ring without its bottom side is clean} -body {
    ring_test::check omit_bottom
} -result {0 {} {-0.200 -0.200 1.200 1.200}}

test ring-draw-9 {a ring without its top side is clean} -body {
    ring_test::check omit_top
} -result {0 {} {-0.200 -0.200 1.200 1.200}}

test ring-draw-10 {two p rings sharing one side are clean as one cell} -body {
    ring_test::check pair
} -result {0 {} {-0.200 -0.200 2.700 1.200}}

test ring-draw-11 {an n ring around a pfet array is clean} -body {
    ring_test::check around_pfet
} -result {0 {} {-0.440 -0.440 4.890 2.845}}

test ring-draw-16 {a p ring around a pfet array keeps clear of its well and is clean} -body {
    lindex [ring_test::check p_around_pfet] 0
} -result 0

test ring-draw-12 {the description of the smallest ring} -body {
    set last [dict get [ring_test::drawn p_min] last]
    lmap key {kind ports pins devices inner outer sides} {dict get $last $key}
} -result {guard_ring B {B {{metal1 -0.200 -0.200 0.750 0.030}}} {} {0.000 0.000 0.550 0.550} {-0.170 -0.170 0.720 0.720} {left right bottom top}}

test ring-draw-13 {the second ring of a pair draws three sides flush with the first} -body {
    set last [dict get [ring_test::drawn pair] last]
    lmap key {inner outer sides} {dict get $last $key}
} -result {{1.170 0.000 2.500 1.000} {1.000 -0.170 2.670 1.170} {right bottom top}}

test ring-draw-14 {a placed ring reports placed boxes and its net} -body {
    set last [dict get [ring_test::drawn placed] last]
    lmap key {ports pins inner outer} {dict get $last $key}
} -result {VSUB {VSUB {{metal1 9.800 4.800 11.200 5.030}}} {10.000 5.000 11.000 6.000} {9.830 4.830 11.170 6.170}}

test ring-draw-15 {a refused ring leaves the cell empty} -body {
    fresh_cell
    list [refusal {tarsel::guard_ring {type n omit {left right bottom top}}}] [painted]
} -result {{guard_ring: omit = 'left right bottom top' leaves no side; at most three of left, right, bottom, top may be left out} 0}

cleanupTests
