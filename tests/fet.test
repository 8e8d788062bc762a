# fet_array: parameter limits, refusals and the area of the smallest cells

source [file join $env(TARSEL_ROOT) tests common.tcl]

proc rule {key} { tarsel::rules::get $key }

# One parameter changed from the smallest legal nfet
proc nfet {args} {
    fresh_cell
    return [tarsel::fet_array [dict merge {device nfet_01v8 w 0.42 l 0.15 nf 1 rows 1} $args]]
}

# limits of each checked parameter
foreach {label key low high below above} {
    w      w    0.42 10   0.415 10.005
    l      l    0.15 20   0.145 20.005
    nf     nf   1    64   0     65
    rows   rows 1    16   0     17
} {
    test fet-$label-low-accepted "$key = $low is drawn" -body {
        dict get [nfet $key $low] ports
    } -result {S D G B}
    test fet-$label-high-accepted "$key = $high is drawn" -body {
        dict get [nfet $key $high] ports
    } -result {S D G B}
    test fet-$label-below-refused "$key = $below is refused by name with its range" -body {
        refusal {nfet $key $below}
    } -match regexp -result "^fet_array: $key = $below is out of range; legal range (for nfet_01v8 )?is $low to $high"
    test fet-$label-above-refused "$key = $above is refused by name with its range" -body {
        refusal {nfet $key $above}
    } -match regexp -result "^fet_array: $key = $above is out of range; legal range (for nfet_01v8 )?is $low to $high"
}

test fet-lvt-pfet-length "pfet_01v8_lvt has its own shortest gate" -body {
    list [refusal {nfet device pfet_01v8_lvt l 0.345}] [dict get [nfet device pfet_01v8_lvt l 0.35] ports]
} -result {{fet_array: l = 0.345 is out of range; legal range for pfet_01v8_lvt is 0.35 to 20.0 um} {S D G B}}

test fet-every-flavour "each flavour is drawn at its smallest size" -body {
    set drawn {}
    foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
        set cell [nfet device $device l [tarsel::fet::min_l $device]]
        lappend drawn [dict get [lindex [dict get $cell devices] 0] device]
    }
    set drawn
} -result {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}

# refusals that must leave the cell empty
foreach {label params expected} {
    unknown-device {device nfet_03v3}   {fet_array: device = 'nfet_03v3' is not legal; legal values are nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}
    nokit          {kit nokit}          {fet_array: kit = 'nokit' is not legal; legal values are sky130A}
    unknown-key    {fingers 2}          {fet_array: unknown parameter 'fingers'; known parameters are kit, device, w, l, nf, rows, nets, origin, views}
    off-grid       {w 0.4225}           {fet_array: w = 0.4225 is off the 0.005 um grid; legal range is 0.42 to 10.0 um on that grid}
    not-a-number   {l short}            {fet_array: l = 'short' is not a number; legal range is 0.15 to 20.0 um}
    fraction-nf    {nf 2.5}             {fet_array: nf = '2.5' is not a whole number; legal range is 1 to 64}
} {
    test fet-refuse-$label "$label is refused and nothing is drawn" -body {
        fresh_cell
        set message [refusal {tarsel::fet_array [dict merge {device nfet_01v8} $params]}]
        list $message [painted]
    } -result [list $expected 0]
}

test fet-nets-rename "nets renames terminals, and a tied terminal joins one port" -body {
    set cell [nfet nets {B VSS S VSS}]
    list [dict get $cell ports] [dict get [lindex [dict get $cell devices] 0] pins] [llength [dict get $cell pins VSS]]
} -result {{VSS D G} {D D G G S VSS B VSS} 2}

test fet-nets-bad-terminal "nets naming a terminal the device lacks is refused" -body {
    fresh_cell
    list [refusal {tarsel::fet_array {nets {X Y}}}] [painted]
} -result {{fet_array: nets names terminal 'X'; legal terminals are S, D, G, B} 0}

test fet-nets-bad-name "nets giving a terminal a net that is not a name is refused" -body {
    refusal {tarsel::fet_array {nets {G {a b}}}}
} -result {fet_array: nets gives G the net 'a b'; use letters, digits and underscores}

test fet-not-a-dict "a parameter list that is not a dict is refused" -body {
    refusal {tarsel::fet_array {device}}
} -result {fet_array: parameters must be a dict of name value pairs, got 'device'}

# Gate contact over one gate shorter than the contact
foreach {label w rows} {narrow 0.42 1 wide 1 1 six_rows 1.085 6} {
    test fet-gate-contact-$label "pfet_01v8 w $w, one finger, $rows rows: Magic DRC is clean at each l from 0.15 to 0.25 um" -body {
        set failing {}
        for {set step 30} {$step <= 50} {incr step} {
            set l [format %.3f [expr {$step * 0.005}]]
            fresh_cell
            tarsel::fet_array [list device pfet_01v8 w $w l $l nf 1 rows $rows]
            lassign [drc_errors] count why
            if {$count} {
                lappend failing $l $why
            }
        }
        set failing
    } -result {}
}

# Names of the extracted nodes of the current cell, with how often each appears; a net
# drawn in two pieces appears twice, and an unlabelled piece under a made-up name
proc extracted_nodes {folder} {
    set here [pwd]
    file mkdir $folder
    cd $folder
    set cell [cellname list self]
    save $cell
    extract all
    cd $here
    set handle [open [file join $folder $cell.ext]]
    set counts {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^(node|substrate) "([^"]+)"} $line -> kind name] && $name ne "VSUBS"} {
            dict incr counts $name
        }
    }
    close $handle
    return [lsort -stride 2 $counts]
}

# Terminals on one net are tied in the layout
foreach {label device nets nf rows expected} {
    source-body-n   nfet_01v8     {S VSS B VSS}                 2 1 {D 1 G 1 VSS 1}
    source-body-odd nfet_01v8     {S VSS B VSS}                 3 2 {D 1 G 1 VSS 1}
    diode-p         pfet_01v8_lvt {G X D X S VDD B VDD}         4 3 {VDD 1 X 1}
    drain-body      nfet_01v8     {D X B X}                     1 1 {G 1 S 1 X 1}
    gate-source     pfet_01v8     {G X S X}                     3 1 {B 1 D 1 X 1}
    all-one         nfet_01v8_lvt {G X D X S X B X}             2 2 {X 1}
} {
    test fet-tie-$label "nets $nets: each net is one node and Magic DRC is clean" -body {
        fresh_cell
        tarsel::fet_array [list device $device w 0.5 l [tarsel::fet::min_l $device] nf $nf rows $rows nets $nets]
        list [extracted_nodes [file join [tcltest::temporaryDirectory] tie_$label]] [drc_errors]
    } -result [list $expected {0 {}}]
}

foreach {label nets joined} {
    source-drain {S X D X} {D and S}
    gate-body    {G X B X} {B and G}
} {
    test fet-tie-refused-$label "nets $nets has no tie on met1 and is refused before drawing" -body {
        fresh_cell
        list [refusal {tarsel::fet_array [list nets $nets]}] [painted]
    } -result [list "fet_array: nets put $joined on X, which the array cannot join on met1 (it joins S with B, D with B, G with D and G with S); join them outside the array" 0]
}

# Bounding box of the smallest arrays, worked out from the rule values. Across: the contacted
# gate pitch, and on each side half a contact column, its met1 enclosure, met1 spacing to the
# gate or body pad, and that pad (li strap of one licon with met1 enclosure on both sides).
# Up: pad of height met1.6 / pad width rounded up to 0.01 um, centred on the body tap at the
# bottom and on the gate contact at the top.
proc smallest_box {device} {
    set l [tarsel::fet::min_l $device]
    set w [rule fet_width]
    set licon [rule licon_size]
    set pitch [expr {$l + $licon + 2 * [rule licon_gate_space]}]
    set side [expr {$licon / 2 + 3 * [rule met1_mcon_enclosure] + [rule met1_space] + $licon}]
    set width [expr {$pitch + 2 * $side}]

    set pad_width [expr {$licon + 2 * [rule met1_mcon_enclosure]}]
    set pad_height [expr {ceil([rule met1_area] / $pad_width * 100) / 100}]
    set contact_space [rule [expr {[string match p* $device] ? "polycont_pdiff_space" : "polycont_diff_space"}]]
    set bottom [expr {$licon / 2 - $pad_height / 2}]
    set top [expr {$licon + [rule diff_space] + $w + $contact_space + $licon / 2 + $pad_height / 2}]
    set height [expr {$top - $bottom}]
    if {[string match p* $device]} {
        set width [expr {$width + 2 * [rule nwell_pdiff_enclosure]}]
        set height [expr {$height + 2 * [rule nwell_pdiff_enclosure]}]
    }
    return [list $width $height]
}

test fet-smallest-nfet-hand "nfet_01v8 smallest box from the rules: 1.40 x 1.42 um" -body {
    lassign [smallest_box nfet_01v8] width height
    list [format %.3f $width] [format %.3f $height]
} -result {1.400 1.420}

test fet-smallest-pfet-hand "pfet_01v8 smallest box from the rules: 1.76 x 1.825 um" -body {
    lassign [smallest_box pfet_01v8] width height
    list [format %.3f $width] [format %.3f $height]
} -result {1.760 1.825}

foreach device {nfet_01v8 pfet_01v8} {
    lassign [smallest_box $device] width height
    test fet-smallest-area-$device "drawn bounding-box area of the smallest $device equals the hand value" -body {
        fresh_cell
        tarsel::fet_array [list device $device]
        lassign [cell_bbox] x0 y0 x1 y1
        format %.4f [expr {($x1 - $x0) * ($y1 - $y0)}]
    } -result [format %.4f [expr {$width * $height}]]
}

cleanupTests
