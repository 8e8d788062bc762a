# Geometry check of built cells: matched centroids, end dummies, guard rings and area

namespace eval geometry {
    variable here [file dirname [file normalize [info script]]]
    variable script [file normalize [info script]]

    # One grid step, the centroid tolerance in um. The slack only absorbs rounding of the
    # centroid sums; it is far below the 0.0001 um that separates a pass from a fail.
    variable step 0.005
    variable slack 1e-6

    # sky130A layer names with their aliases, as a .mag may spell them
    variable channel_layers {
        nmos ntransistor nfet pmos ptransistor pfet
        nmoslvt nfetlvt pmoslvt pfetlvt pmosmvt pfetmvt pmoshvt pfethvt
        scnmos scntransistor scnfet scpmos scptransistor scpfet scpmoshvt scpfethvt
        npd npdfet sramnfet npass npassfet srampassfet ppu ppufet srampfet
        nnmos nntransistor nnfet mvnmos mvntransistor mvnfet mvpmos mvptransistor mvpfet
        mvnnmos mvnntransistor mvnnfet mvnmosesd mvntransistoresd mvnfetesd
        mvpmosesd mvptransistoresd mvpfetesd
    }
    variable tap_layers {
        psubdiff psubstratepdiff ppdiff ppd psd ptap
        nsubdiff nsubstratendiff nndiff nnd nsd ntap
        mvpsubdiff mvpsubstratepdiff mvppdiff mvppd mvpsd mvptap
        mvnsubdiff mvnsubstratendiff mvnndiff mvnnd mvnsd mvntap
    }
    variable contact_layers {
        psubdiffcont psubstratepcontact psc ptapc
        nsubdiffcont nsubstratencontact nsc ntapc
        mvpsubdiffcont mvpsubstratepcontact mvpsc mvptapc
        mvnsubdiffcont mvnsubstratencontact mvnsc mvntapc
    }
    variable metal_layers {
        metal1 m1 met1 metal2 m2 met2 metal3 m3 met3 metal4 m4 met4 metal5 m5 met5
    }

    # sky130A draws on a 0.01 um lambda
    variable lambda 0.01

    variable ext_keywords {
        timestamp version tech style scale resistclasses parameters port node substrate
        cap equiv attr killnode merge device
    }

}

# True when Magic was started on this file, false when a test sources it
proc geometry::is_main {} {
    variable script
    if {![info exists ::argv] || [llength $::argv] == 0} {
        return 0
    }
    return [expr {[file normalize [lindex $::argv end]] eq $script}]
}

proc geometry::stop {message} {
    puts "geometry: $message"
    if {[is_main]} {
        quit 1 -noprompt
    }
    error $message
}

if {![file exists [file join $geometry::here naive.tcl]]} {
    geometry::stop "[file join $geometry::here naive.tcl] is missing; it defines geometry::naive_area"
}
source [file join $geometry::here naive.tcl]

# Split an .ext line into tokens; names are quoted and hold no blanks
proc geometry::tokens {line} {
    set tokens {}
    set rest $line
    while {[regexp {^\s*("[^"\s]*"|[^\s"]+)(.*)$} $rest -> token rest]} {
        lappend tokens $token
    }
    if {[string trim $rest] ne ""} {
        error "unbalanced quote"
    }
    return $tokens
}

proc geometry::quoted {token} {
    return [regexp {^"[^"]*"$} $token]
}

proc geometry::unquote {token} {
    return [string range $token 1 end-1]
}

proc geometry::whole {value} {
    return [string is entier -strict $value]
}

# Length unit of an .ext file in um, from its style and scale lines
proc geometry::ext_unit {style scale} {
    if {$style ne "ngspice()"} {
        error "extract style '$style'; the check reads the kit's ngspice() style only"
    }
    if {[llength $scale] != 3 || ![string is double -strict [lindex $scale 2]] || [lindex $scale 2] <= 0} {
        error "scale line '$scale' does not give a length scale"
    }
    # ngspice() sets lambda 1E6, so the length scale counts 1e-6 centimicrons
    return [expr {[lindex $scale 2] * 1e-8}]
}

# Offsets that a parameters line adds to l and w, in .ext units
proc geometry::parameter_offsets {tokens} {
    set offsets {}
    foreach entry [lrange $tokens 2 end] {
        if {![regexp {^(\w+)=(.*)$} $entry -> key value]} {
            error "parameter entry '$entry'"
        }
        if {$key ni {l w}} {
            continue
        }
        if {[regexp {^[a-z]+$} $value]} {
            dict set offsets $key 0
        } elseif {[regexp {^[a-z]+\+(\d+)$} $value -> offset]} {
            dict set offsets $key $offset
        } else {
            error "parameter entry '$entry'"
        }
    }
    return $offsets
}

# Kind of an extracted device, or an error naming what it is
proc geometry::classify {type model terminals} {
    set kinds {
        msubckt {mos {^sky130_fd_pr__[np]fet_} 3}
        csubckt {cap {^sky130_fd_pr__cap_mim_} 2}
        rsubckt {res {^sky130_fd_pr__res_high_po} 3}
    }
    if {[dict exists $kinds $type]} {
        lassign [dict get $kinds $type] kind pattern count
        if {[regexp $pattern $model] && $terminals == $count} {
            return $kind
        }
    }
    error "device $type $model with $terminals terminals cannot be classified"
}

# One device line: kind, model, position, sizes in .ext units and terminal nets
proc geometry::device_line {tokens offsets} {
    lassign $tokens - type model x0 y0 x1 y1
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![whole $value]} {
            error "position '$x0 $y0 $x1 $y1' is not four integers"
        }
    }
    set index 7
    set params {}
    while {$index < [llength $tokens] && [regexp {^(\w+)=(\S+)$} [lindex $tokens $index] -> key value]} {
        if {$key in {l w} && ![whole $value]} {
            error "parameter $key = '$value' is not an integer"
        }
        dict set params $key $value
        incr index
    }
    set substrate [lindex $tokens $index]
    if {![quoted $substrate]} {
        error "no quoted substrate after the parameters"
    }
    set rest [lrange $tokens [incr index] end]
    if {[llength $rest] == 0 || [llength $rest] % 3} {
        error "terminals must come as name, length and attributes"
    }
    set nets {}
    foreach {name length attributes} $rest {
        if {![quoted $name] || ![whole $length]} {
            error "terminal '$name $length $attributes'"
        }
        lappend nets [unquote $name]
    }
    set kind [classify $type $model [llength $nets]]

    set device [dict create kind $kind model $model x $x0 y $y0 body [unquote $substrate]]
    foreach key {l w} {
        if {[dict exists $params $key]} {
            set offset 0
            if {[dict exists $offsets $model $key]} {
                set offset [dict get $offsets $model $key]
            }
            dict set device $key [expr {[dict get $params $key] + $offset}]
        }
    }
    set needed [dict get {mos {l w} cap {l w} res {l}} $kind]
    foreach key $needed {
        if {![dict exists $device $key]} {
            error "$kind device without $key"
        }
    }
    switch -- $kind {
        mos {
            dict set device gate [lindex $nets 0]
            dict set device terms [lrange $nets 1 2]
        }
        cap { dict set device terms $nets }
        res { dict set device terms [lrange $nets 1 2] }
    }
    return $device
}

# Read an .ext file: its length unit in um and its devices
proc geometry::read_ext {path} {
    variable ext_keywords
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set style ""
    set scale ""
    set offsets {}
    set parsed {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {tokens $line} tokens]} {
            error "$path line $number cannot be parsed ($tokens): $line"
        }
        set keyword [lindex $tokens 0]
        if {$keyword eq "use"} {
            error "$path line $number: the cell holds subcells; the check reads flat cells only"
        }
        if {$keyword ni $ext_keywords} {
            error "$path line $number cannot be parsed (unknown keyword '$keyword'): $line"
        }
        switch -- $keyword {
            style { set style [lindex $tokens 1] }
            scale { set scale [lrange $tokens 1 end] }
            parameters {
                if {[catch {parameter_offsets $tokens} offset]} {
                    error "$path line $number cannot be parsed ($offset): $line"
                }
                dict set offsets [lindex $tokens 1] $offset
            }
            device { lappend parsed $number $line $tokens }
        }
    }
    if {$style eq "" && $scale eq ""} {
        error "$path is empty or holds no style and scale lines"
    }
    if {[catch {ext_unit $style $scale} unit]} {
        error "$path: $unit"
    }

    set devices {}
    foreach {number line tokens} $parsed {
        if {[catch {device_line $tokens $offsets} device]} {
            error "$path line $number cannot be parsed ($device): $line"
        }
        dict set device line $number
        lappend devices $device
    }
    return [dict create unit $unit devices $devices]
}

# Read a flat .mag: paint rectangles by layer and labels, in .ext units of unit um
proc geometry::read_mag {path unit} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is not a Magic layout"
    }

    set scale {1 1}
    set factor ""
    set section ""
    set rects {}
    set labels {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [lindex $words 0]
        if {[regexp {^<< (\S+) >>$} [string trim $line] -> section]} {
            if {$factor eq ""} {
                set factor [mag_factor {*}$scale $unit $path]
            }
            continue
        }
        if {$first in {use array transform box}} {
            error "$path line $number: the cell holds subcells; the check reads flat cells only"
        }
        if {$section eq ""} {
            switch -- $first {
                magic - timestamp {}
                tech {
                    if {[lindex $words 1] ne "sky130A"} {
                        error "$path: tech [lindex $words 1]; the check knows sky130A only"
                    }
                }
                magscale { set scale [lrange $words 1 2] }
                default { error "$path line $number cannot be parsed: $line" }
            }
            continue
        }
        switch -- $section {
            end - properties - checkpaint - error_p - error_s - error_ps {}
            labels {
                if {[catch {label_line $words $factor} label]} {
                    error "$path line $number cannot be parsed: $line"
                }
                if {$label ne "port"} {
                    lappend labels $label
                } elseif {[llength $labels]} {
                    lset labels end 2 1
                } else {
                    error "$path line $number: port without a label"
                }
            }
            default {
                if {$first ne "rect" || [llength $words] != 5
                        || ![whole [lindex $words 1]] || ![whole [lindex $words 2]]
                        || ![whole [lindex $words 3]] || ![whole [lindex $words 4]]} {
                    error "$path line $number cannot be parsed: $line"
                }
                dict lappend rects $section [lmap value [lrange $words 1 4] {expr {$value * $factor}}]
            }
        }
    }
    return [dict create rects $rects labels $labels]
}

# Ratio of a .mag file's unit to the .ext unit; Magic rescales the layout by it on loading
proc geometry::mag_factor {numerator denominator unit path} {
    variable lambda
    if {![whole $numerator] || ![whole $denominator] || $numerator < 1 || $denominator < 1} {
        error "$path: magscale '$numerator $denominator' is not two positive integers"
    }
    set ratio [expr {$lambda * $numerator / $denominator / $unit}]
    if {abs($ratio - round($ratio)) > 1e-9 || round($ratio) < 1} {
        error "$path: magscale $numerator $denominator does not fit the .ext grid of $unit um"
    }
    return [expr {round($ratio)}]
}

# A label line gives {layer box port text} and a port line gives port
proc geometry::label_line {words factor} {
    switch -- [lindex $words 0] {
        flabel { set text [join [lrange $words 12 end]] }
        rlabel { set text [join [lrange $words 7 end]] }
        port { return port }
        default { error "unknown label line" }
    }
    set box [lrange $words 2 5]
    foreach value $box {
        if {![whole $value]} {
            error "label box"
        }
    }
    if {$text eq ""} {
        error "label without text"
    }
    return [list [lindex $words 1] [lmap value $box {expr {$value * $factor}}] 0 $text]
}

# Channel rectangles of a device: the one holding its position and those joined to it
proc geometry::gate_rects {mag x y} {
    variable channel_layers
    dict for {layer rects} [dict get $mag rects] {
        if {$layer ni $channel_layers} {
            continue
        }
        set found {}
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$x0 <= $x && $x < $x1 && $y0 <= $y && $y < $y1} {
                set found [list $rect]
                break
            }
        }
        if {[llength $found]} {
            return [joined $found $rects]
        }
    }
    return {}
}

# Grow a set of rectangles by every rectangle that overlaps or abuts one of them
proc geometry::joined {found rects} {
    set rest [lsearch -all -inline -not -exact $rects [lindex $found 0]]
    set grown 1
    while {$grown} {
        set grown 0
        set left {}
        foreach rect $rest {
            if {[touches_any $rect $found]} {
                lappend found $rect
                set grown 1
            } else {
                lappend left $rect
            }
        }
        set rest $left
    }
    return $found
}

# True when a rectangle shares an edge of some length, or area, with one of the others
proc geometry::touches_any {rect others} {
    lassign $rect a0 b0 a1 b1
    foreach other $others {
        lassign $other c0 d0 c1 d1
        set dx [expr {min($a1, $c1) - max($a0, $c0)}]
        set dy [expr {min($b1, $d1) - max($b0, $d0)}]
        if {$dx >= 0 && $dy >= 0 && $dx + $dy > 0} {
            return 1
        }
    }
    return 0
}

# Devices of a cell with sizes in um and, for MOS fingers, their gate rectangles in um
proc geometry::devices {ext mag} {
    set unit [dict get $ext unit]
    set devices {}
    foreach device [dict get $ext devices] {
        foreach key {l w} {
            if {[dict exists $device $key]} {
                dict set device $key [expr {[dict get $device $key] * $unit}]
            }
        }
        if {[dict get $device kind] eq "mos"} {
            set rects [gate_rects $mag [dict get $device x] [dict get $device y]]
            if {[llength $rects] == 0} {
                error "no channel rectangle holds the [dict get $device model] finger at\
                    ([um [dict get $device x] $unit], [um [dict get $device y] $unit]) um"
            }
            dict set device gates [lmap rect $rects {lmap value $rect {expr {$value * $unit}}}]
        }
        lappend devices $device
    }
    return $devices
}

proc geometry::um {value unit} {
    return [format %.3f [expr {$value * $unit}]]
}

proc geometry::shorted {device} {
    lassign [dict get $device terms] first second
    return [expr {$first eq $second}]
}

# MOS fingers grouped by model, gate, source and drain, and body, without shorted dummies
proc geometry::mos_groups {devices} {
    set groups {}
    foreach device $devices {
        if {[dict get $device kind] ne "mos" || [shorted $device]} {
            continue
        }
        set key [list [dict get $device model] [dict get $device gate] \
            [lsort [dict get $device terms]] [dict get $device body]]
        dict lappend groups $key $device
    }
    return $groups
}

# Matched sets: per model, exactly two groups that share a source net.
# Each gives {model kind a b}, and a and b are {gate source drain fingers}.
proc geometry::matched {devices} {
    set by_model {}
    dict for {key fingers} [mos_groups $devices] {
        dict lappend by_model [lindex $key 0] [list $key $fingers]
    }
    set sets {}
    dict for {model groups} $by_model {
        if {[llength $groups] != 2} {
            continue
        }
        lassign $groups first second
        set shared {}
        foreach net [lindex $first 0 2] {
            if {$net in [lindex $second 0 2]} {
                lappend shared $net
            }
        }
        if {[llength $shared] == 0} {
            continue
        }
        if {[llength $shared] == 2} {
            error "the two $model groups share both source and drain nets ([join $shared {, }]), so the source cannot be told"
        }
        lappend sets [assign $model [lindex $shared 0] $first $second]
    }
    return $sets
}

# A and B by nets. In a mirror A is the diode group. The two sides of a pair are judged
# alike, so A is only the side whose gate net sorts first.
proc geometry::assign {model source first second} {
    set sides {}
    foreach group [list $first $second] {
        lassign $group key fingers
        set gate [lindex $key 1]
        set drain [lsearch -inline -not -exact [lindex $key 2] $source]
        lappend sides [dict create gate $gate source $source drain $drain fingers $fingers]
    }
    lassign $sides one two
    if {[dict get $one gate] ne [dict get $two gate]} {
        if {[string compare [dict get $one gate] [dict get $two gate]] > 0} {
            lassign [list $two $one] one two
        }
        return [list $model pair $one $two]
    }
    set diodes [lmap side $sides {expr {[dict get $side drain] eq [dict get $side gate]}}]
    switch -- $diodes {
        {1 0} { return [list $model mirror $one $two] }
        {0 1} { return [list $model mirror $two $one] }
    }

    # Matched sources on one gate with neither a diode, such as a mirror fed through its
    # cascode, are judged alike, so A is only the side whose drain net sorts first
    if {[string compare [dict get $one drain] [dict get $two drain]] > 0} {
        lassign [list $two $one] one two
    }
    return [list $model sources $one $two]
}

# Gate-area centroid of fingers, in um
proc geometry::centroid {fingers} {
    set area 0.0
    set sx 0.0
    set sy 0.0
    foreach finger $fingers {
        foreach gate [dict get $finger gates] {
            lassign $gate x0 y0 x1 y1
            set a [expr {($x1 - $x0) * ($y1 - $y0)}]
            set area [expr {$area + $a}]
            set sx [expr {$sx + $a * ($x0 + $x1) / 2.0}]
            set sy [expr {$sy + $a * ($y0 + $y1) / 2.0}]
        }
    }
    if {$area <= 0} {
        error "fingers without gate area"
    }
    return [list [expr {$sx / $area}] [expr {$sy / $area}]]
}

proc geometry::point {xy} {
    return [format "(%.4f, %.4f)" {*}$xy]
}

# The A and B centroids must coincide within one grid step in x and in y
proc geometry::centroid_findings {set} {
    variable step
    variable slack
    lassign $set model kind a b
    set ca [centroid [dict get $a fingers]]
    set cb [centroid [dict get $b fingers]]
    set findings {}
    foreach axis {x y} index {0 1} {
        set offset [expr {abs([lindex $ca $index] - [lindex $cb $index])}]
        if {$offset > $step + $slack} {
            lappend findings [format "%s %s: gate centroids differ by %.4f um in %s, beyond the %.3f um step: A (gate %s) %s, B (gate %s) %s" \
                $model $kind $offset $axis $step [dict get $a gate] [point $ca] [dict get $b gate] [point $cb]]
        }
    }
    return $findings
}

# Rows of fingers by their gates' y span, each sorted by x
proc geometry::rows {fingers} {
    set spans {}
    foreach finger $fingers {
        lassign [gate_box $finger] x0 y0 x1 y1
        lappend spans [list $y0 $y1 [expr {($x0 + $x1) / 2.0}] $finger]
    }
    set rows {}
    set row {}
    set top ""
    foreach span [lsort -real -index 0 $spans] {
        lassign $span y0 y1
        if {$top ne "" && $y0 >= $top} {
            lappend rows $row
            set row {}
            set top ""
        }
        lappend row $span
        set top [expr {$top eq "" ? $y1 : max($top, $y1)}]
    }
    if {[llength $row]} {
        lappend rows $row
    }
    return [lmap row $rows {lmap span [lsort -real -index 2 $row] {lindex $span 3}}]
}

proc geometry::gate_box {finger} {
    set box {}
    foreach gate [dict get $finger gates] {
        lassign $gate x0 y0 x1 y1
        if {$box eq ""} {
            set box $gate
        } else {
            lassign $box a0 b0 a1 b1
            set box [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
        }
    }
    return $box
}

# A tied-off dummy: source and drain on one net, and the gate on that net or on the body
proc geometry::tied_dummy {finger} {
    if {![shorted $finger]} {
        return 0
    }
    set gate [dict get $finger gate]
    return [expr {$gate eq [lindex [dict get $finger terms] 0] || $gate eq [dict get $finger body]}]
}

proc geometry::model_fingers {devices model} {
    set fingers {}
    foreach device $devices {
        if {[dict get $device kind] eq "mos" && [dict get $device model] eq $model} {
            lappend fingers $device
        }
    }
    return $fingers
}

# Every row of a matched model ends in a tied-off dummy at both ends
proc geometry::dummy_findings {devices model} {
    set findings {}
    foreach row [rows [model_fingers $devices $model]] {
        lassign [gate_box [lindex $row 0]] - y0 - y1
        foreach end {left right} finger [list [lindex $row 0] [lindex $row end]] {
            if {[tied_dummy $finger]} {
                continue
            }
            lassign [gate_box $finger] x0
            lappend findings [format "%s row at y %.3f to %.3f um: no tied-off dummy at the %s end; the end finger at x %.3f um has gate %s, sides %s, body %s" \
                $model $y0 $y1 $end $x0 [dict get $finger gate] [join [dict get $finger terms] { and }] [dict get $finger body]]
        }
    }
    return $findings
}

# Tap diffusion on a grid compressed to the edges of the tap rectangles, with a border
# cell all round so that the outside is one region. Cell i,j spans xs(i) to xs(i+1).
proc geometry::tap_grid {mag} {
    variable tap_layers
    variable contact_layers
    set taps {}
    dict for {layer rects} [dict get $mag rects] {
        if {$layer in $tap_layers || $layer in $contact_layers} {
            foreach rect $rects {
                lappend taps $layer $rect
            }
        }
    }
    set xs {}
    set ys {}
    foreach {layer rect} $taps {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    if {[llength $xs]} {
        set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
        set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    }

    set tap {}
    set contact {}
    foreach {layer rect} $taps {
        lassign $rect x0 y0 x1 y1
        set i0 [lsearch -sorted -integer -exact $xs $x0]
        set i1 [lsearch -sorted -integer -exact $xs $x1]
        set j0 [lsearch -sorted -integer -exact $ys $y0]
        set j1 [lsearch -sorted -integer -exact $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                dict set tap $i,$j $layer
                if {$layer in $contact_layers} {
                    dict set contact $i,$j 1
                }
            }
        }
    }
    return [dict create xs $xs ys $ys tap $tap contact $contact]
}

# Cells reached from start through cells of one kind (tap or space), by 4 or 8 neighbours
proc geometry::flood {grid start kind reach} {
    set nx [expr {[llength [dict get $grid xs]] - 1}]
    set ny [expr {[llength [dict get $grid ys]] - 1}]
    set tap [dict get $grid tap]
    set steps {1 0 -1 0 0 1 0 -1}
    if {$reach == 8} {
        lappend steps 1 1 1 -1 -1 1 -1 -1
    }
    set want [expr {$kind eq "tap"}]
    set seen [dict create $start 1]
    set queue [list $start]
    for {set head 0} {$head < [llength $queue]} {incr head} {
        lassign [split [lindex $queue $head] ,] i j
        foreach {di dj} $steps {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny || [dict exists $seen $a,$b]} {
                continue
            }
            if {[dict exists $tap $a,$b] != $want} {
                continue
            }
            dict set seen $a,$b 1
            lappend queue $a,$b
        }
    }
    return $seen
}

# Grid cell holding the unit square at x y, or "" off the grid
proc geometry::cell_at {grid x y} {
    set i [lsearch -sorted -integer -bisect [dict get $grid xs] $x]
    set j [lsearch -sorted -integer -bisect [dict get $grid ys] $y]
    if {$i < 0 || $j < 0 || $i >= [llength [dict get $grid xs]] - 1 || $j >= [llength [dict get $grid ys]] - 1} {
        return ""
    }
    return $i,$j
}

# Guard rings: every MOS and resistor inside a closed tap loop, contacts along every side
# of each enclosed region, and the loops to be checked for a label
proc geometry::ring_findings {mag devices unit} {
    set grid [tap_grid $mag]
    lassign [enclosed_regions $grid $devices $unit] findings holes
    set loops {}
    set loop_cells {}
    foreach hole $holes {
        lassign [hole_box $hole] imin jmin imax jmax
        set box [grid_box $grid $imin $jmin $imax $jmax]
        set around [format "(%s, %s)-(%s, %s) um" {*}[lmap value $box {um $value $unit}]]
        foreach side {left right bottom top} {
            lassign [side_cover $grid $hole $side $imin $jmin $imax $jmax] covered length
            if {$covered < 0.5 * $length} {
                lappend findings [format "ring region %s: the %s side carries tap contacts along %s of %s um, under half" \
                    $around $side [um $covered $unit] [um $length $unit]]
            }
        }
        set edge [loop_cell $hole $imin]
        if {![dict exists $loop_cells $edge]} {
            set loop_cells [dict merge $loop_cells [flood $grid $edge tap 4]]
            lassign [split $edge ,] i j
            lappend loops [list [dict get $grid tap $edge] [grid_box $grid $i $j $i $j] $around]
        }
    }
    return [dict create findings $findings loops $loops regions [llength $holes]]
}

# Enclosed regions holding MOS or resistor devices, and a finding for each device outside
proc geometry::enclosed_regions {grid devices unit} {
    set outside {}
    if {[llength [dict get $grid xs]]} {
        set outside [flood $grid 0,0 space 8]
    }
    set findings {}
    set holes {}
    set cell_hole {}
    set judged 0
    foreach device $devices {
        if {[dict get $device kind] ni {mos res}} {
            continue
        }
        incr judged
        set where "[dict get $device model] at ([um [dict get $device x] $unit], [um [dict get $device y] $unit]) um"
        set cell [cell_at $grid [dict get $device x] [dict get $device y]]
        if {$cell eq "" || [dict exists $outside $cell]} {
            lappend findings "$where is not enclosed by a closed loop of tap diffusion"
        } elseif {[dict exists $grid tap $cell]} {
            lappend findings "$where lies on tap diffusion"
        } elseif {![dict exists $cell_hole $cell]} {
            set hole [flood $grid $cell space 8]
            set cell_hole [dict merge $cell_hole $hole]
            lappend holes $hole
        }
    }
    if {$judged == 0} {
        lappend findings "the cell has a guard ring but no MOS or resistor device for it to enclose"
    }
    return [list $findings $holes]
}

# The cell left of a region's leftmost column lies on the loop around it, never on an
# island of tap inside it
proc geometry::loop_cell {hole imin} {
    foreach cell [dict keys $hole] {
        lassign [split $cell ,] i j
        if {$i == $imin} {
            return [expr {$imin - 1}],$j
        }
    }
}

proc geometry::hole_box {hole} {
    set is {}
    set js {}
    foreach cell [dict keys $hole] {
        lassign [split $cell ,] i j
        lappend is $i
        lappend js $j
    }
    return [list [tcl::mathfunc::min {*}$is] [tcl::mathfunc::min {*}$js] [tcl::mathfunc::max {*}$is] [tcl::mathfunc::max {*}$js]]
}

# Box of grid cells imin..imax, jmin..jmax in .ext units
proc geometry::grid_box {grid imin jmin imax jmax} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    return [list [lindex $xs $imin] [lindex $ys $jmin] [lindex $xs [expr {$imax + 1}]] [lindex $ys [expr {$jmax + 1}]]]
}

# Length of one side of a region along which the tap band beyond it holds a contact.
# Each grid row (or column) of the side counts when walking outward from the region
# through unbroken tap reaches a contact.
proc geometry::side_cover {grid hole side imin jmin imax jmax} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    switch -- $side {
        left   { set along j; set from $imin; set step -1; set first $jmin; set last $jmax }
        right  { set along j; set from $imax; set step 1;  set first $jmin; set last $jmax }
        bottom { set along i; set from $jmin; set step -1; set first $imin; set last $imax }
        top    { set along i; set from $jmax; set step 1;  set first $imin; set last $imax }
    }
    set covered 0
    set length 0
    for {set k $first} {$k <= $last} {incr k} {
        if {$along eq "j"} {
            set size [expr {[lindex $ys [expr {$k + 1}]] - [lindex $ys $k]}]
            set start $from,$k
        } else {
            set size [expr {[lindex $xs [expr {$k + 1}]] - [lindex $xs $k]}]
            set start $k,$from
        }
        incr length $size
        if {[dict exists $hole $start] && [reaches_contact $grid $start $along $step]} {
            incr covered $size
        }
    }
    return [list $covered $length]
}

proc geometry::reaches_contact {grid start along step} {
    lassign [split $start ,] i j
    while 1 {
        if {$along eq "j"} {
            incr i $step
        } else {
            incr j $step
        }
        if {![dict exists $grid tap $i,$j]} {
            return 0
        }
        if {[dict exists $grid contact $i,$j]} {
            return 1
        }
    }
}

# Net of the paint of one layer in a box, by Magic's own connectivity
proc geometry::net_at {layer box} {
    select clear
    box values {*}[lmap value $box {format %si $value}]
    select area $layer
    set nets [getnode]
    select clear
    return $nets
}

# Each tap loop needs a port label on metal that names its net and sits on that net
proc geometry::label_findings {loops labels} {
    variable metal_layers
    set findings {}
    foreach loop $loops {
        lassign $loop layer box around
        set net [net_at $layer $box]
        set found 0
        foreach label $labels {
            lassign $label label_layer label_box port text
            if {!$port || $label_layer ni $metal_layers || $text ne $net} {
                continue
            }
            if {$net in [net_at $label_layer [widened $label_box]]} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend findings "ring region $around: its tap loop (net '$net') carries no port label of that net on metal connected to it"
        }
    }
    return $findings
}

# A point or line label is widened by one unit, so that it selects the paint under it
proc geometry::widened {box} {
    lassign $box x0 y0 x1 y1
    if {$x0 == $x1} {
        set x0 [expr {$x0 - 1}]
        set x1 [expr {$x1 + 1}]
    }
    if {$y0 == $y1} {
        set y0 [expr {$y0 - 1}]
        set y1 [expr {$y1 + 1}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# True when the cell's description holds a guard ring or a part that draws its own
proc geometry::ring_expected {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set safe [interp create -safe]
    set status [catch {$safe eval $text; $safe eval {set description}} description]
    interp delete $safe
    if {$status || [catch {dict get $description parts} parts]} {
        error "$path does not hold a description with parts"
    }
    foreach part $parts {
        if {[catch {dict get $part kind} kind]} {
            error "$path holds a part without a kind"
        }
        if {$kind eq "guard_ring" || [dict exists $part ring]} {
            return 1
        }
    }
    return 0
}

# GDS of the current cell. An old file is deleted first, so that a failed write cannot leave
# a stale layout to be measured. The cell is not expanded as in signoff's script: on an
# expanded naive row, naive_empty's select misses the instances and the next row keeps them.
# A flat cell writes the same either way.
proc geometry::gds_write {cell path} {
    if {[cellname list self] ne $cell} {
        error "the current cell is [cellname list self], not $cell"
    }
    file mkdir [file dirname $path]
    file delete $path
    gds write $path
    if {![file isfile $path] || [file size $path] == 0} {
        error "Magic wrote no GDS to $path"
    }
    return $path
}

# Box in um of a cell in a GDS file, as gds_box.py measures it with KLayout
proc geometry::gds_bbox {path cell} {
    variable here
    set python [setting PYTHON_EXE python3]
    # A finding is one line, so only the last line of a failure is kept: the script's own
    # message, or the error at the end of a Python traceback
    if {[catch {exec $python [file join $here gds_box.py] --cell $cell $path} output]} {
        error [lindex [split [string trim $output] \n] end]
    }
    set number {-?\d+(\.\d+)?(e[-+]?\d+)?}
    set shown [string map {\n " / "} $output]
    if {![regexp "^$number $number $number $number\$" $output]} {
        error "gds_box.py gave '$shown' for $path, not four numbers"
    }
    lassign $output x0 y0 x1 y1
    if {$x0 >= $x1 || $y0 >= $y1} {
        error "gds_box.py gave '$shown' for $path, not a box"
    }
    return $output
}

proc geometry::box_area {box} {
    lassign $box x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

proc geometry::size {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

# Devices for the naive layout: fingers and units merged by terminal nets and size,
# shorted dummies left out
proc geometry::naive_devices {devices} {
    set counts {}
    foreach device $devices {
        if {[shorted $device]} {
            continue
        }
        set model [dict get $device model]
        switch -- [dict get $device kind] {
            mos {
                set key [list mos $model [dict get $device gate] [lsort [dict get $device terms]] \
                    [dict get $device body] [size [dict get $device w]] [size [dict get $device l]]]
            }
            cap {
                set key [list cap $model [dict get $device terms] [size [dict get $device w]] [size [dict get $device l]]]
            }
            res {
                set key [list res $model [lsort [dict get $device terms]] [size [dict get $device l]]]
            }
        }
        dict incr counts $key
    }
    set naive {}
    dict for {key count} $counts {
        switch -- [lindex $key 0] {
            mos { lappend naive [list kind mos model [lindex $key 1] w [lindex $key 5] l [lindex $key 6] nf $count] }
            cap { lappend naive [list kind cap model [lindex $key 1] w [lindex $key 3] l [lindex $key 4] count $count] }
            res { lappend naive [list kind res model [lindex $key 1] l [lindex $key 3] count $count] }
        }
    }
    return $naive
}

# Load a built cell afresh and extract it into the scratch folder
proc geometry::extract_cell {name path scratch} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    file mkdir $scratch
    set ext [file join $scratch $name.ext]
    file delete -force $ext

    # A cell of the same name left in memory by an earlier load would be reused, not read.
    # 'cellname list exists' gives the name of a cell that exists and 0 otherwise.
    if {[cellname list exists geometry_blank] eq "0"} {
        cellname create geometry_blank
    }
    load geometry_blank
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    load $path
    select top cell
    extract style ngspice()
    extract path $scratch
    extract all
    if {![file exists $ext]} {
        error "extraction wrote no $ext"
    }
    return $ext
}

# GDS area of the loaded cell in um2
proc geometry::cell_area {name scratch} {
    set path [gds_write $name [file join $scratch $name.gds]]
    return [box_area [gds_bbox $path $name]]
}

# Every check of one cell: {name findings checked area naive}
proc geometry::check_cell {name build scratch} {
    set result [dict create name $name findings {} checked {} area "" naive ""]
    set mag_path [file join $build mag $name.mag]
    foreach {step script what} {
        ext     {read_ext [extract_cell $name $mag_path $scratch]} {cannot be read}
        mag     {read_mag $mag_path [dict get $ext unit]}          {cannot be read}
        devices {devices $ext $mag}                                {devices cannot be placed}
        area    {cell_area $name $scratch}                         {area cannot be measured}
    } {
        if {[catch $script value]} {
            dict lappend result findings "$what: $value"
            return $result
        }
        set $step $value
    }
    dict set result area $area
    set unit [dict get $ext unit]
    if {[llength $devices] == 0} {
        dict lappend result findings "no device was extracted"
        return $result
    }

    if {[catch {matched $devices} sets]} {
        dict lappend result findings $sets
        set sets {}
    }
    foreach set $sets {
        lassign $set model kind
        set count [llength [rows [model_fingers $devices $model]]]
        dict lappend result checked "$kind of $model in $count [expr {$count == 1 ? "row" : "rows"}]"
        foreach finding [concat [centroid_findings $set] [dummy_findings $devices [lindex $set 0]]] {
            dict lappend result findings $finding
        }
    }

    if {[catch {ring_expected [file join $build desc $name.tcl]} ring]} {
        dict lappend result findings "cannot tell whether it has a guard ring: $ring"
    } elseif {$ring} {
        set rings [ring_findings $mag $devices $unit]
        set count [dict get $rings regions]
        dict lappend result checked "ring around $count enclosed [expr {$count == 1 ? "region" : "regions"}]"
        foreach finding [concat [dict get $rings findings] [label_findings [dict get $rings loops] [dict get $mag labels]]] {
            dict lappend result findings $finding
        }
    }

    if {[catch {geometry::naive_area [naive_devices $devices] $scratch} naive]} {
        dict lappend result findings "naive area failed: $naive"
    } elseif {![string is double -strict $naive] || $naive <= 0} {
        dict lappend result findings "naive area '$naive' is not a positive area"
    } else {
        dict set result naive $naive
    }
    return $result
}

# Report line of one cell; a missing figure is written as error
proc geometry::report_line {result} {
    set area [dict get $result area]
    set naive [dict get $result naive]
    set line [list [dict get $result name] error error error]
    if {$area ne ""} {
        lset line 1 [format %.3f $area]
    }
    if {$naive ne ""} {
        lset line 2 [format %.3f $naive]
    }
    if {$area ne "" && $naive ne ""} {
        lset line 3 [format %.3f [expr {double($area) / $naive}]]
    }
    return [join $line " "]
}

# Cell with the greatest area ratio, as {cell ratio}, or "" when no cell has one
proc geometry::worst {results} {
    set worst ""
    set greatest ""
    foreach result $results {
        if {[dict get $result area] eq "" || [dict get $result naive] eq ""} {
            continue
        }
        set ratio [expr {double([dict get $result area]) / [dict get $result naive]}]
        if {$greatest eq "" || $ratio > $greatest} {
            set greatest $ratio
            set worst [dict get $result name]
        }
    }
    if {$worst eq ""} {
        return ""
    }
    return [list $worst [format %.3f $greatest]]
}

proc geometry::write_report {path results command} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# Written by check/geometry.tcl, run as: $command"
    puts $handle "# Areas in um2 are bounding boxes of the GDS that Magic writes, implants included, for the cell and for its naive row"
    foreach result $results {
        puts $handle [report_line $result]
    }
    set worst [worst $results]
    puts $handle "worst ratio: [expr {$worst eq "" ? "none" : [join $worst " "]}]"
    close $handle
}

proc geometry::setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

# The command line that made the report: CHECK_COMMAND when the caller names it, else the
# Magic command with the script relative to where it ran
proc geometry::command {start} {
    variable script
    if {[info exists ::env(CHECK_COMMAND)] && $::env(CHECK_COMMAND) ne ""} {
        return $::env(CHECK_COMMAND)
    }
    set path $script
    if {[string first $start/ $script] == 0} {
        set path [string range $script [string length $start/] end]
    }
    set words {}
    foreach name {CHECK_CELLS CHECK_BUILD CHECK_REPORT} {
        if {[info exists ::env($name)]} {
            lappend words "$name=\"$::env($name)\""
        }
    }
    lappend words {magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc} $path
    return [join $words " "]
}

proc geometry::main {} {
    set start [pwd]
    set cells [setting CHECK_CELLS ""]
    if {[llength $cells] == 0} {
        stop "CHECK_CELLS names no cell"
    }
    set build [file normalize [setting CHECK_BUILD build]]
    set report [file normalize [setting CHECK_REPORT reports/geometry.txt]]
    set scratch [file join $build check geometry]
    file mkdir $scratch
    cd $scratch

    set results {}
    set count 0
    foreach name $cells {
        set result [check_cell $name $build $scratch]
        lappend results $result
        set findings [dict get $result findings]
        foreach finding $findings {
            puts "FINDING $name: $finding"
        }
        incr count [llength $findings]
        set verdict [expr {[llength $findings] ? "[llength $findings] findings" : "pass"}]
        set checked [dict get $result checked]
        if {[llength $checked]} {
            append verdict " ([join $checked {; }])"
        }
        puts "CELL $name: $verdict; area, naive, ratio: [lrange [report_line $result] 1 end]"
    }
    write_report $report $results [command $start]
    puts "geometry: [llength $cells] cells, $count findings, report $report"
    quit [expr {$count > 0}] -noprompt
}

if {[geometry::is_main]} {
    if {[catch geometry::main message]} {
        puts "geometry: the check stopped: $message"
        quit 1 -noprompt
    }
}
