# Parameter-set files: reading, refusals and the build of one cell

source [file join $env(TARSEL_ROOT) tests common.tcl]

set cases [file join $root tests cases cells]

foreach {file expected} {
    missing.tcl             {cell file */missing.tcl does not exist}
    garbled.tcl             {cell file */garbled.tcl is garbled: expected 'parts {PRIMITIVE {PARAMS} ...}' after the comments}
    unknown_key.tcl         {cell file */unknown_key.tcl: unknown key 'finger'; the only key is parts}
    unknown_primitive.tcl   {cell file */unknown_primitive.tcl: unknown primitive 'bjt_array'; known primitives are fet_array, guard_ring, mirror, diffpair, mimcap_array, res_ladder}
    odd_parts.tcl           {cell file */odd_parts.tcl is garbled: parts must hold PRIMITIVE {PARAMS} pairs}
    params_not_dict.tcl     {cell file */params_not_dict.tcl is garbled: the parameters of fet_array are not a dict}
    empty.tcl               {cell file */empty.tcl has no parts}
    Upper_Case.tcl          {cell file */Upper_Case.tcl: the cell name 'Upper_Case' must be lower case letters, digits and underscores}
    views_given.tcl         {cell file */views_given.tcl: fet_array gives views; the build writes one symbol and schematic for the whole cell}
} {
    test cells-read-[file rootname $file] "$file is refused with a clear message" -body {
        refusal {tarsel::cell::read [file join $cases $file]}
    } -match glob -result $expected
}

test cells-read-good "a legal file gives its name and parts" -body {
    tarsel::cell::read [file join $cases good.tcl]
} -result {name good parts {
    fet_array {device nfet_01v8 w 0.5 l 0.15 nf 2}
}}

test cells-build-narrow "a parameter past its limit stops the build with the parameter's range" -body {
    refusal {tarsel::cell::build [file join $cases narrow.tcl] [file join [tcltest::temporaryDirectory] narrow]}
} -result {fet_array: w = 0.415 is out of range; legal range is 0.42 to 10.0 um}

test cells-build-good "a build writes the layout, both views and the description" -body {
    set out [file join [tcltest::temporaryDirectory] good]
    tarsel::cell::build [file join $cases good.tcl] $out
    lmap path {mag/good.mag xschem/good.sym xschem/good.sch desc/good.tcl} {
        file exists [file join $out $path]
    }
} -result {1 1 1 1}

test cells-every-real-cell-reads "every file in cells/ reads" -body {
    set bad {}
    foreach path [glob -directory [file join $root cells] *.tcl] {
        if {[catch {tarsel::cell::read $path} message]} {
            lappend bad $message
        }
    }
    set bad
} -result {}

test cells-ring-pair-shared "ring_p_pair: the right ring's open side lies on the left ring's tap" -body {
    set out [file join [tcltest::temporaryDirectory] pair]
    set description [tarsel::cell::build [file join $root cells ring_p_pair.tcl] $out]
    lassign [lmap part [dict get $description parts] {
        if {[dict get $part kind] ne "guard_ring"} continue
        set part
    }] left right
    set left_tap_inner [lindex [dict get $left inner] 2]
    set left_tap_outer [lindex [dict get $left outer] 2]
    set right_open [lindex [dict get $right outer] 0]
    set right_inner [lindex [dict get $right inner] 0]
    list [dict get $right sides] [expr {$right_open == $left_tap_inner}] [expr {$right_inner == $left_tap_outer}] \
        [lmap index {1 3} {lindex [dict get $left inner] $index}] \
        [lmap index {1 3} {lindex [dict get $right inner] $index}]
} -result {{right bottom top} 1 1 {-0.270 1.690} {-0.270 1.690}}

# Shared ring edges
foreach {case expected} {
    ring_n_beside_p {ring_n_beside_p: part 4 (guard_ring n) leaves out its left side beside part 2 (guard_ring p); only rings of one type can share an edge}
    ring_open_alone {ring_open_alone: part 2 (guard_ring p) leaves out its top side, but no ring lies there to share it}
    mirror_open_alone {mirror_open_alone: part 1 (mirror p) leaves out its left side, but no ring lies there to share it}
} {
    test cells-$case "$case is refused and no layout is saved" -body {
        set out [file join [tcltest::temporaryDirectory] $case]
        list [refusal {tarsel::cell::build [file join $cases $case.tcl] $out}] \
            [file exists [file join $out mag $case.mag]] [file exists [file join $out xschem $case.sym]]
    } -result [list $expected 0 0]
}

test cells-overlap-edge "boxes that only touch do not overlap, in either order" -body {
    list [tarsel::cell::overlap {0 0 1 1} {1 0 2 1}] [tarsel::cell::overlap {1 0 2 1} {0 0 1 1}] \
        [tarsel::cell::overlap {0 0 1 1} {0.995 0 2 1}] [tarsel::cell::overlap {0.995 0 2 1} {0 0 1 1}]
} -result {0 0 1 1}

cleanupTests
