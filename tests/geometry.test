# Geometry checker: centroids, end dummies, rings, area report, GDS areas, unreadable input,
# real cells and signoff's area figure

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root check geometry.tcl]

set cases [file join $root tests cases geometry]
set built [file join [tcltest::temporaryDirectory] built]
set scratch [file join [tcltest::temporaryDirectory] scratch]

# Real cells, built from cells/ into this test's own folder
foreach cell {mirror_n_min pair_pl_in ring_p_pair ladder_min mim_pair nfet_min} {
    tarsel::cell::build [file join $root cells $cell.tcl] $built
}

# One made-up nfet finger with a gate box in um
proc finger {gate terms box} {
    return [dict create kind mos model sky130_fd_pr__nfet_01v8 gate $gate terms $terms body B \
        gates [list $box] x 0 y 0 l 0.15 w 0.42]
}

# Made-up pair fingers from unit orders, one order a row, 1 um pitch; B moved by dx dy um
proc pair_devices {rows {dx 0} {dy 0}} {
    set devices {}
    set y 0.0
    foreach order $rows {
        set x 0.0
        foreach unit $order {
            switch -- $unit {
                A { lappend devices [finger GA {S DA} [list $x $y [expr {$x + 0.5}] [expr {$y + 1}]]] }
                B { lappend devices [finger GB {S DB} [list [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x + 0.5 + $dx}] [expr {$y + 1 + $dy}]]] }
                D { lappend devices [finger S {S S} [list $x $y [expr {$x + 0.5}] [expr {$y + 1}]]] }
                U { lappend devices [finger GA {S S} [list $x $y [expr {$x + 0.5}] [expr {$y + 1}]]] }
            }
            set x [expr {$x + 1}]
        }
        set y [expr {$y + 2}]
    }
    return $devices
}

proc centroid_of {devices} {
    return [geometry::centroid_findings [lindex [geometry::matched $devices] 0]]
}

proc dummies_of {rows} {
    return [geometry::dummy_findings [pair_devices $rows] sky130_fd_pr__nfet_01v8]
}

# Centroid tolerance, one grid step
foreach {axis dx dy} {x 0.0051 0 y 0 0.0051} {
    test geometry-centroid-$axis-past "B 0.0051 um off A in $axis is flagged" -body {
        centroid_of [pair_devices {{D A B B A D}} $dx $dy]
    } -match glob -result "{sky130_fd_pr__nfet_01v8 pair: gate centroids differ by 0.0051 um in $axis, beyond the 0.005 um step: A (gate GA) *, B (gate GB) *}"
}
foreach {axis dx dy} {x 0.005 0 y 0 0.005} {
    test geometry-centroid-$axis-at "B exactly 0.005 um off A in $axis passes" -body {
        centroid_of [pair_devices {{D A B B A D}} $dx $dy]
    } -result {}
}

test geometry-centroid-swapped "a pair drawn D A B A B D is flagged with both centroids" -body {
    centroid_of [pair_devices {{D A B A B D}}]
} -result {{sky130_fd_pr__nfet_01v8 pair: gate centroids differ by 1.0000 um in x, beyond the 0.005 um step: A (gate GA) (2.2500, 0.5000), B (gate GB) (3.2500, 0.5000)}}

# A and B by nets
set mirror_fingers [list \
    [finger S {S S} {0 0 0.5 1}] \
    [finger ZREF {AOUT S} {1 0 1.5 1}] \
    [finger ZREF {ZREF S} {2 0 2.5 1}] \
    [finger S {S S} {3 0 3.5 1}]]

test geometry-mirror-diode "the diode group of a mirror is A, whatever its net is called" -body {
    lassign [lindex [geometry::matched $mirror_fingers] 0] model kind a b
    list $kind [dict get $a drain] [dict get $b drain] [dict get $a source]
} -result {mirror ZREF AOUT S}

test geometry-mirror-diode-reversed "the diode group is A with the fingers listed the other way" -body {
    lassign [lindex [geometry::matched [lreverse $mirror_fingers]] 0] model kind a b
    list $kind [dict get $a drain] [dict get $b drain]
} -result {mirror ZREF AOUT}

test geometry-sources-no-diode "two groups on one gate and source with no diode are matched sources, A by drain" -body {
    lassign [lindex [geometry::matched [list [finger G {S D2} {0 0 1 1}] [finger G {S D1} {2 0 3 1}]]] 0] model kind a b
    list $kind [dict get $a drain] [dict get $b drain]
} -result {sources D1 D2}

test geometry-sources-no-diode-reversed "matched sources listed the other way keep A on the drain that sorts first" -body {
    lassign [lindex [geometry::matched [list [finger G {S D1} {0 0 1 1}] [finger G {S D2} {2 0 3 1}]]] 0] model kind a b
    list $kind [dict get $a drain] [dict get $b drain]
} -result {sources D1 D2}

test geometry-unmatched "two groups without a shared source are not matched" -body {
    geometry::matched [list [finger GA {SA DA} {0 0 1 1}] [finger GB {SB DB} {2 0 3 1}]]
} -result {}

# End dummies
test geometry-dummies-both "a row with a tied dummy at each end passes" -body {
    dummies_of {{D A B B A D}}
} -result {}

test geometry-dummies-left "a row without its left dummy is flagged at the left end" -body {
    dummies_of {{A B B A D}}
} -result {{sky130_fd_pr__nfet_01v8 row at y 0.000 to 1.000 um: no tied-off dummy at the left end; the end finger at x 0.000 um has gate GA, sides S and DA, body B}}

test geometry-dummies-right "a row without its right dummy is flagged at the right end" -body {
    dummies_of {{D A B B A}}
} -result {{sky130_fd_pr__nfet_01v8 row at y 0.000 to 1.000 um: no tied-off dummy at the right end; the end finger at x 4.000 um has gate GA, sides S and DA, body B}}

test geometry-dummies-untied "a shorted end finger whose gate is on a signal net is not a tied-off dummy" -body {
    dummies_of {{D A B B A U}}
} -match glob -result {{* no tied-off dummy at the right end; the end finger at x 5.000 um has gate GA, sides S and S, body B}}

test geometry-dummies-second-row "the second of two rows is judged on its own" -body {
    dummies_of {{D A B B A D} {D B A A B}}
} -match glob -result {{sky130_fd_pr__nfet_01v8 row at y 2.000 to 3.000 um: no tied-off dummy at the right end*}}

# Ring contacts: a made-up ring around a 100 x 100 unit region, with its top contact cut short
proc made_up_ring {top_length} {
    set taps [list {-20 -20 0 120} {100 -20 120 120} {0 -20 100 0} {0 100 100 120}]
    set contacts [list {-15 0 -5 100} {105 0 115 100} {0 -15 100 -5} [list 0 105 $top_length 115]]
    set mag [dict create rects [dict create psubdiff $taps psubdiffcont $contacts] labels {}]
    set device [dict create kind mos model sky130_fd_pr__nfet_01v8 x 50 y 50]
    return [dict get [geometry::ring_findings $mag [list $device] 0.005] findings]
}

test geometry-ring-contacts-half "contacts along exactly half of a side pass" -body {
    made_up_ring 50
} -result {}

test geometry-ring-contacts-short "contacts along less than half of a side are flagged" -body {
    made_up_ring 49
} -result {{ring region (0.000, 0.000)-(0.500, 0.500) um: the top side carries tap contacts along 0.245 of 0.500 um, under half}}

# Area report
proc result {name area naive} {
    return [dict create name $name findings {} area $area naive $naive]
}

test geometry-worst-first "the greater ratio is the worst when it comes first" -body {
    geometry::worst [list [result wide 30 10] [result narrow 12 10]]
} -result {wide 3.000}

test geometry-worst-second "the greater ratio is the worst when it comes second" -body {
    geometry::worst [list [result narrow 12 10] [result wide 30 10]]
} -result {wide 3.000}

test geometry-report-failed-naive "a cell whose naive area failed keeps its line, marked error" -body {
    set path [file join [tcltest::temporaryDirectory] report.txt]
    geometry::write_report $path [list [result narrow 12 10] [result broken 5 ""]] {made-up command}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set lines
} -result {{# Written by check/geometry.tcl, run as: made-up command} {# Areas in um2 are bounding boxes of the GDS that Magic writes, implants included, for the cell and for its naive row} {narrow 12.000 10.000 1.200} {broken 5.000 error error} {worst ratio: narrow 1.200}}

test geometry-naive-error "a naive_area error is a finding of the cell" -body {
    rename geometry::naive_area geometry::naive_area_kept
    proc geometry::naive_area {devices {folder ""}} {
        error "made-up failure"
    }
    try {
        set outcome [geometry::check_cell nfet_min $built $scratch]
    } finally {
        rename geometry::naive_area {}
        rename geometry::naive_area_kept geometry::naive_area
    }
    list [dict get $outcome findings] [geometry::report_line $outcome]
} -result {{{naive area failed: made-up failure}} {nfet_min 2.023 error error}}

# GDS areas

# Draw a cell of this name and write its GDS into the scratch folder
proc hand_gds {name script} {
    global scratch
    load $name -force
    tarsel::draw::new_cell
    tarsel::draw::begin {0 0}
    uplevel 1 $script
    return [geometry::gds_write $name [file join $scratch $name.gds]]
}

proc box_um {box} {
    return [lmap value $box {format %.3f $value}]
}

# Layer/datatype pairs of a GDS file, as KLayout reads them
proc gds_layers {path} {
    set python [geometry::setting PYTHON_EXE python3]
    set read {import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); print(*sorted(f"{info.layer}/{info.datatype}" for info in layout.layer_infos()))}
    return [exec $python -c $read $path]
}

# One p tap 1 x 0.5 um at (0.5, 0.25), a metal1 port label at x 2 to 2.5 um with no metal under
# it, and a plain psd label at (3, 0.5). The kit's GDS style grows PSDM 125 nm past a p tap
# ('bloat-or allpactivetap * 125' on a nanometre scalefactor) and writes no pwell, so the box
# is the tap grown by 0.125 um: (0.375, 0.125)-(1.625, 0.875), 1.25 x 0.75 = 0.9375 um2. The
# pin box 68/16 and the texts 68/5 and 65/5 lie beyond it and must not count.
set hand_tap [hand_gds hand_tap {
    tarsel::draw::rect psd 0.5 0.25 1.5 0.75
    tarsel::draw::pin A metal1 2 0.25 2.5 0.75
    # The dash keeps the label on psd; without it Magic moves a label off its paint to space
    box values 3um 0.5um 3um 0.5um
    label T FreeSans 0.1um 0 0 0 c -psd
}]
set pin_only [hand_gds pin_only {
    tarsel::draw::pin A metal1 2 0.25 2.5 0.75
}]

test geometry-gds-hand-tap "a lone p tap measures as its psdm, without the pin and the texts" -body {
    set box [geometry::gds_bbox $hand_tap hand_tap]
    list [box_um $box] [format %.4f [geometry::box_area $box]] [gds_layers $hand_tap]
} -result {{0.375 0.125 1.625 0.875} 0.9375 {65/44 65/5 68/16 68/5 94/20}}

test geometry-gds-default-python "an empty PYTHON_EXE runs the script under python3" -body {
    set kept [array get env PYTHON_EXE]
    set env(PYTHON_EXE) ""
    try {
        box_um [geometry::gds_bbox $hand_tap hand_tap]
    } finally {
        unset env(PYTHON_EXE)
        array set env $kept
    }
} -result {0.375 0.125 1.625 0.875}

# A Magic layout under a .gds name, and the first 100 bytes of a real GDS
set magic_layout [file join [tcltest::temporaryDirectory] magic_layout.gds]
file copy -force [file join $built mag nfet_min.mag] $magic_layout
set handle [open $hand_tap rb]
set cut [file join [tcltest::temporaryDirectory] cut.gds]
set out [open $cut wb]
puts -nonewline $out [read $handle 100]
close $out
close $handle

foreach {label path cell expected} [list \
    missing [file join [tcltest::temporaryDirectory] missing.gds] hand_tap \
        {gds_box: */missing.gds does not exist} \
    garbled [file join $cases garbled.gds] hand_tap \
        {gds_box: */garbled.gds is not a GDS stream} \
    magic-layout $magic_layout nfet_min \
        {gds_box: */magic_layout.gds is not a GDS stream} \
    cut $cut hand_tap \
        {gds_box: */cut.gds cannot be read: *} \
    no-cell $hand_tap nfet_min \
        {gds_box: */hand_tap.gds holds no cell nfet_min; its top cells are hand_tap} \
    pin-only $pin_only pin_only \
        {gds_box: */pin_only.gds: cell pin_only holds no shapes} \
] {
    test geometry-gds-refused-$label "a $label GDS gives no box, and the script says why" -body {
        refusal {geometry::gds_bbox $path $cell}
    } -match glob -result $expected
}

# gds_bbox under a stand-in interpreter that prints what it is told, whatever it is asked
proc stub_bbox {out {err ""} {status 0}} {
    global env hand_tap
    set stub [file join [tcltest::temporaryDirectory] stub_python]
    set handle [open $stub w]
    puts $handle "#!/bin/sh"
    puts $handle {printf '%s\n' "$STUB_OUT"}
    puts $handle {[ -z "$STUB_ERR" ] || printf '%s\n' "$STUB_ERR" >&2}
    puts $handle {exit "$STUB_STATUS"}
    close $handle
    file attributes $stub -permissions 0755

    set kept [array get env PYTHON_EXE]
    array set env [list PYTHON_EXE $stub STUB_OUT $out STUB_ERR $err STUB_STATUS $status]
    try {
        if {[catch {geometry::gds_bbox $hand_tap hand_tap} box]} {
            return "error: $box"
        }
        return $box
    } finally {
        unset env(PYTHON_EXE) env(STUB_OUT) env(STUB_ERR) env(STUB_STATUS)
        array set env $kept
    }
}

test geometry-gds-line-good "a line of four numbers is the box" -body {
    stub_bbox "-0.095 1e-05 2.2 0.495"
} -result {-0.095 1e-05 2.2 0.495}

foreach {label line reason} {
    three     {0 0 1}              {not four numbers}
    five      {0 0 1 1 1}          {not four numbers}
    word      {0 0 1 one}          {not four numbers}
    nan       {0 0 1 nan}          {not four numbers}
    hex       {0 0 1 0x10}         {not four numbers}
    padded    { 0 0 1 1}           {not four numbers}
    empty     {}                   {not four numbers}
    two-lines "0 0 1 1\n0 0 1 1"   {not four numbers}
    reversed  {1 0 0 1}            {not a box}
    flat      {0 1 1 1}            {not a box}
} {
    test geometry-gds-line-$label "a garbled script line ($label) is an error" -body {
        stub_bbox $line
    } -match glob -result "error: gds_box.py gave '[string map {\n " / "} $line]' for */hand_tap.gds, $reason"
}

test geometry-gds-traceback "a failing interpreter gives the last line of its traceback" -body {
    stub_bbox "" "Traceback (most recent call last):\n  File \"gds_box.py\", line 7, in <module>\nModuleNotFoundError: No module named 'klayout'" 1
} -result {error: ModuleNotFoundError: No module named 'klayout'}

test geometry-gds-error-finding "a GDS that cannot be read is a finding, and the line reads error" -body {
    rename geometry::gds_bbox geometry::gds_bbox_kept
    proc geometry::gds_bbox {path cell} {
        error "made-up failure"
    }
    try {
        set outcome [geometry::check_cell nfet_min $built $scratch]
    } finally {
        rename geometry::gds_bbox {}
        rename geometry::gds_bbox_kept geometry::gds_bbox
    }
    list [dict get $outcome findings] [geometry::report_line $outcome]
} -result {{{area cannot be measured: made-up failure}} {nfet_min error error error}}

# Unreadable input
test geometry-ext-good "the made-up control .ext reads as one nfet" -body {
    set ext [geometry::read_ext [file join $cases good.ext]]
    list [dict get $ext unit] [lmap device [dict get $ext devices] {dict get $device model}]
} -result {0.005 sky130_fd_pr__nfet_01v8}

foreach {file expected} {
    empty.ext          {*/empty.ext is empty or holds no style and scale lines}
    garbled_device.ext {*/garbled_device.ext line 19 cannot be parsed (terminals must come as name, length and attributes): device msubckt*}
    garbled_quote.ext  {*/garbled_quote.ext line 8 cannot be parsed (unbalanced quote): port "D 2 160 220 206 266 m1}
    unclassified.ext   {*/unclassified.ext line 19 cannot be parsed (device msubckt sky130_fd_pr__diode_pw2nd_05v5 with 2 terminals cannot be classified)*}
    missing.ext        {*/missing.ext does not exist}
} {
    test geometry-ext-[file rootname $file] "$file fails with the reason" -body {
        refusal {geometry::read_ext [file join $cases $file]}
    } -match glob -result $expected
}

test geometry-mag-garbled "a garbled rect line of a .mag fails" -body {
    refusal {geometry::read_mag [file join $cases garbled.mag] 0.005}
} -match glob -result {*/garbled.mag line 6 cannot be parsed: rect 125 108 155}

test geometry-missing-cell "a cell without a layout is a finding" -body {
    dict get [geometry::check_cell no_such_cell $built $scratch] findings
} -match glob -result {{cannot be read: */no_such_cell.mag does not exist}}

# Real cells of each kind
foreach cell {mirror_n_min pair_pl_in ring_p_pair ladder_min mim_pair nfet_min} {
    test geometry-real-$cell "$cell passes every check" -body {
        dict get [geometry::check_cell $cell $built $scratch] findings
    } -result {}
}

# signoff's own area figure

proc from_root {path} {
    global root
    set base [file normalize $root]
    set path [file normalize $path]
    if {[string first $base/ $path] != 0} {
        error "$path is not under $base"
    }
    return [string range $path [string length $base/] end]
}

# CELL.area_um2 of built cells from signoff, run on a configuration of their own under build/.
# Only lvs is run: it gives the figure, and the spec rows would need every bench.
proc signoff_areas {cells} {
    global root built
    set name geometry_test_area
    set spice [file join $built spice]
    file mkdir $spice
    set lines [list {include = "signoff/primitives.limits.toml"} "name = \"$name\""]
    foreach cell $cells {
        netlist [file join $built xschem $cell.sch] $spice
        lappend lines "" {[[cell]]} "name = \"$cell\"" \
            "layout = \"[from_root [file join $built mag $cell.mag]]\"" \
            "schematic = \"[from_root [file join $spice $cell.spice]]\""
    }
    set config [file join [tcltest::temporaryDirectory] $name.toml]
    set handle [open $config w]
    puts $handle [join $lines \n]
    close $handle

    set folder [file join $root build signoff $name]
    file delete -force $folder
    set here [pwd]
    cd $root
    try {
        set status [catch {exec signoff run [from_root $config] -j 2 --only lvs 2>@1} output]
    } finally {
        cd $here
    }
    set report [file join $folder report.json]
    if {![file exists $report]} {
        error "signoff wrote no report.json (status $status): $output"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    set areas {}
    foreach cell $cells {
        if {![regexp [format {"%s\.area_um2":\s*([-+0-9.eE]+)} $cell] $text -> value]} {
            error "signoff's report.json gives no $cell.area_um2: $output"
        }
        dict set areas $cell $value
    }
    return $areas
}

test geometry-area-signoff "the checker's area is signoff's CELL.area_um2 within 0.001 um2" -body {
    set theirs [signoff_areas {mirror_n_min ladder_min}]
    lmap cell {mirror_n_min ladder_min} {
        set ours [dict get [geometry::check_cell $cell $built $scratch] area]
        set signoff [dict get $theirs $cell]
        expr {abs($ours - $signoff) <= 0.001 ? "$cell agrees" : "$cell: checker $ours, signoff $signoff"}
    }
} -result {{mirror_n_min agrees} {ladder_min agrees}}

# What the checks saw in the real cells
proc seen {cell} {
    global built scratch
    set ext [geometry::read_ext [geometry::extract_cell $cell [file join $built mag $cell.mag] $scratch]]
    set mag [geometry::read_mag [file join $built mag $cell.mag] [dict get $ext unit]]
    return [list $mag [geometry::devices $ext $mag] [dict get $ext unit]]
}

test geometry-seen-mirror "mirror_n_min is a mirror with A on the diode and one row" -body {
    lassign [seen mirror_n_min] mag devices
    lassign [lindex [geometry::matched $devices] 0] model kind a b
    list $kind [dict get $a gate] [dict get $a drain] [dict get $b drain] \
        [llength [geometry::rows $devices]]
} -result {mirror REF REF OUT 1}

test geometry-seen-pair "pair_pl_in is a pair in two rows" -body {
    lassign [seen pair_pl_in] mag devices
    lassign [lindex [geometry::matched $devices] 0] model kind a b
    list $model $kind [llength [geometry::rows $devices]]
} -result {sky130_fd_pr__pfet_01v8_lvt pair 2}

test geometry-seen-ring-pair "ring_p_pair is one tap loop with two enclosed regions" -body {
    lassign [seen ring_p_pair] mag devices unit
    set rings [geometry::ring_findings $mag $devices $unit]
    list [llength [dict get $rings loops]] [dict get $rings regions]
} -result {1 2}

test geometry-seen-naive "the naive devices leave out shorted dummies" -body {
    lmap cell {ladder_min mim_pair mirror_n_min} {
        lassign [seen $cell] mag devices
        lmap device [geometry::naive_devices $devices] {
            list [dict get $device kind] [lindex [dict values $device] end]
        }
    }
} -result {{{res 1} {res 1}} {{cap 2} {cap 2}} {{mos 4} {mos 4}}}

# Damaged copies of ring_p_min, under new names in their own build folder
set damaged [file join [tcltest::temporaryDirectory] damaged]
file mkdir [file join $damaged mag] [file join $damaged desc]
set ring_part [lindex [dict get [tarsel::cell::build [file join $root cells ring_p_min.tcl] $built] parts] end]

proc damaged_copy {name} {
    global built damaged
    file copy -force [file join $built desc ring_p_min.tcl] [file join $damaged desc $name.tcl]
    set path [file join $damaged mag $name.mag]
    file copy -force [file join $built mag ring_p_min.mag] $path
    load $path
    return $path
}

proc band_box {band} {
    box values {*}[lmap value $band {format %.3fum $value}]
}

test geometry-ring-side-deleted "a ring with its top side deleted leaves the device not enclosed" -body {
    set path [damaged_copy ring_open]
    band_box [dict get $ring_part bands top]
    erase psd
    erase psc
    save $path
    dict get [geometry::check_cell ring_open $damaged $scratch] findings
} -result {{sky130_fd_pr__nfet_01v8 at (0.625, 0.540) um is not enclosed by a closed loop of tap diffusion}}

test geometry-ring-side-bare "a closed ring with no contacts on its top side is flagged" -body {
    set path [damaged_copy ring_bare]
    band_box [dict get $ring_part bands top]
    erase psc
    paint psd
    save $path
    dict get [geometry::check_cell ring_bare $damaged $scratch] findings
} -match glob -result {{ring region * um: the top side carries tap contacts along 0.000 of 1.940 um, under half}}

test geometry-ring-unlabelled "a ring without a port label on its metal is flagged" -body {
    set path [damaged_copy ring_unlabelled]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [string map [list "flabel metal1 -94 -94 374 -48 0 FreeSans 160 0 0 0 VSS\nport 4 nsew\n" ""] $text]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    dict get [geometry::check_cell ring_unlabelled $damaged $scratch] findings
} -match glob -result {{ring region * um: its tap loop (net '*') carries no port label of that net on metal connected to it}}

test geometry-ring-no-description "a ring cell without its description is a finding" -body {
    set path [damaged_copy ring_undescribed]
    file delete [file join $damaged desc ring_undescribed.tcl]
    dict get [geometry::check_cell ring_undescribed $damaged $scratch] findings
} -match glob -result {{cannot tell whether it has a guard ring: */ring_undescribed.tcl does not exist}}

# The checker as Magic runs it: exit status, report and scratch folder
proc run_checker {cells build report} {
    global env root
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(CHECK_CELLS) $cells
    set env(CHECK_BUILD) $build
    set env(CHECK_REPORT) $report
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root check geometry.tcl] </dev/null 2>@1
    } output]
    unset env(CHECK_CELLS) env(CHECK_BUILD) env(CHECK_REPORT)
    if {$status} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            return [list crashed $output]
        }
        set status [lindex $::errorCode 2]
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^(FINDING|CELL|geometry:)}]
    return [list $status $lines]
}

proc report_lines {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

set report [file join [tcltest::temporaryDirectory] geometry.txt]

test geometry-run-pass "a clean cell exits 0, and extraction and GDS stay in the scratch folder" -body {
    file delete $report
    lassign [run_checker nfet_min $built $report] status lines
    set kept [lmap file {nfet_min.ext nfet_min.gds naive_scratch.gds} {
        file exists [file join $built check geometry $file]
    }]
    list $status [lindex $lines end] $kept [glob -nocomplain -directory [file join $built mag] *.ext *.gds]
} -match glob -result {0 {geometry: 1 cells, 0 findings, report */geometry.txt} {1 1 1} {}}

test geometry-run-missing "a missing cell exits 1 and keeps its report line" -body {
    file delete $report
    lassign [run_checker {nfet_min no_such_cell} $built $report] status lines
    list $status [lsearch -inline -glob $lines FINDING*] [lrange [report_lines $report] 2 end]
} -match glob -result {1 {FINDING no_such_cell: cannot be read: */no_such_cell.mag does not exist} {{nfet_min 2.023 * *} {no_such_cell error error error} {worst ratio: nfet_min *}}}

test geometry-run-damaged "a damaged ring exits 1" -body {
    lassign [run_checker ring_open $damaged $report] status lines
    list $status [lindex $lines 0]
} -result {1 {FINDING ring_open: sky130_fd_pr__nfet_01v8 at (0.625, 0.540) um is not enclosed by a closed loop of tap diffusion}}

test geometry-run-no-cells "no cells to check exits 1" -body {
    lassign [run_checker "" $built $report] status lines
    list $status $lines
} -result {1 {{geometry: CHECK_CELLS names no cell}}}

foreach {label cells} {in-order {nfet_min mirror_n_min} reversed {mirror_n_min nfet_min}} {
    test geometry-run-worst-$label "the worst ratio names mirror_n_min, cells given $label" -body {
        file delete $report
        lassign [run_checker $cells $built $report] status lines
        set lines [report_lines $report]
        set ratios [lmap line [lrange $lines 2 end-1] {list [lindex $line 0] [lindex $line 3]}]
        set greatest [lindex [lsort -real -decreasing -index 1 $ratios] 0]
        list $status [string match "# Written by check/geometry.tcl, run as: *" [lindex $lines 0]] \
            [expr {[lindex $lines end] eq "worst ratio: [join $greatest { }]"}] [lindex $greatest 0]
    } -result {0 1 1 mirror_n_min}
}

cleanupTests
