# guard_ring: a contacted tap ring around a box

namespace eval tarsel::ring {
    # Magic layers of each type: tap, tap contact
    variable layers {
        p {psd psc}
        n {nsd nsc}
    }
    variable sides {left right bottom top}
    variable max_width 2.0
}

proc tarsel::ring::spec {} {
    variable max_width
    return [list \
        [list kit       sky130A      enum $tarsel::params::kits] \
        [list type      p            enum {p n}] \
        [list inner     {0 0 1 1}    box] \
        [list width     0.17         real [tarsel::rules::get licon_size] $max_width] \
        [list omit      {}           sides] \
        [list net       B            word] \
        [list fill_well 1            int 0 1] \
        [list inside_well none       enum {none n}] \
        [list origin    {0 0}        point] \
        [list views     {}           folder]]
}

# Offset of the contact strip from the inner edge of the tap, rounded down to the grid
proc tarsel::ring::contact_offset {width} {
    set grid $tarsel::rules::grid
    set c [tarsel::rules::get licon_size]
    return [expr {floor(($width - $c) / 2.0 / $grid + 1e-6) * $grid}]
}

# Enclosure of the tap by nwell on each side of an unfilled ring, wide enough for nwell.1
proc tarsel::ring::well_margin {width} {
    set enclosure [tarsel::rules::get nwell_ntap_enclosure]
    set half [expr {([tarsel::rules::get nwell_width] - $width) / 2.0}]
    return [tarsel::rules::snap [expr {max($enclosure, $half)}]]
}

# Clearance from drawn core geometry to the inner edge of the tap. A p ring around parts in an
# nwell keeps its tap clear of that well, which reaches past their diffusion.
proc tarsel::ring::clearance {type fill_well width inside_well} {
    set clear [tarsel::rules::get diff_space]
    if {$type eq "p" && $inside_well eq "n"} {
        set clear [expr {max($clear, [tarsel::rules::get nwell_pdiff_enclosure] + [tarsel::rules::get ptap_nwell_space])}]
    }
    if {$type eq "n" && !$fill_well} {
        set inside [expr {[well_margin $width] + [tarsel::rules::get ndiff_nwell_space]}]
        set clear [expr {max($clear, $inside)}]
    }
    return $clear
}

# Smallest inner side, with the reason for messages
proc tarsel::ring::min_inner {type fill_well width} {
    set c [tarsel::rules::get licon_size]
    set size [expr {$c + 2 * [tarsel::rules::get mcon_space]}]
    set why "one mcon per side, [tarsel::rules::rule mcon_space] [tarsel::rules::get mcon_space] um clear of each corner"
    if {$type eq "n" && !$fill_well} {
        set hole [expr {[tarsel::rules::get nwell_space] + 2 * [well_margin $width]}]
        if {$hole > $size} {
            set size $hole
            set why "the hole in the nwell spans [tarsel::rules::rule nwell_space] [tarsel::rules::get nwell_space] um, and the nwell reaches [well_margin $width] um past the tap on both sides to keep [tarsel::rules::rule nwell_width] [tarsel::rules::get nwell_width] um width"
        }
    }
    return [list [format %.3f $size] $why]
}

# Check the parameters and work out the inner box; nothing is drawn
proc tarsel::ring::resolve {{given {}}} {
    if {[catch {dict size $given}]} {
        error "guard_ring: parameters must be a dict of name value pairs, got '$given'"
    }
    set known [lmap item [spec] {lindex $item 0}]
    lappend known around
    dict for {key value} $given {
        if {$key ni $known} {
            error "guard_ring: unknown parameter '$key'; known parameters are [join $known {, }]"
        }
    }

    set around {}
    if {[dict exists $given around]} {
        if {[dict exists $given inner]} {
            error "guard_ring: give inner or around, not both"
        }
        set around [tarsel::params::check guard_ring around [dict get $given around] box]
        dict unset given around
    }
    set p [tarsel::params::resolve guard_ring [spec] $given]
    dict set p around $around
    if {$around ne ""} {
        set clear [clearance [dict get $p type] [dict get $p fill_well] [dict get $p width] [dict get $p inside_well]]
        lassign $around x0 y0 x1 y1
        dict set p inner [lmap value [list [expr {$x0 - $clear}] [expr {$y0 - $clear}] \
            [expr {$x1 + $clear}] [expr {$y1 + $clear}]] {format %.3f $value}]
        set source around
    } else {
        set source inner
    }

    lassign [dict get $p inner] x0 y0 x1 y1
    lassign [min_inner [dict get $p type] [dict get $p fill_well] [dict get $p width]] size why
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    if {$dx < $size - 1e-9 || $dy < $size - 1e-9} {
        error [format "guard_ring: %s = '%s' gives an inner box of %.3f x %.3f um; the smallest legal inner box is %s x %s um (%s)" \
            $source [dict get $p $source] $dx $dy $size $size $why]
    }
    return $p
}

# Rectangle of one side: lo and hi measured outward from the inner edge, and
# the two ends pulled in by inset along the side (a negative inset runs past the corners)
proc tarsel::ring::band {side inner lo hi inset} {
    lassign $inner x0 y0 x1 y1
    switch -- $side {
        left   { return [list [expr {$x0 - $hi}] [expr {$y0 + $inset}] [expr {$x0 - $lo}] [expr {$y1 - $inset}]] }
        right  { return [list [expr {$x1 + $lo}] [expr {$y0 + $inset}] [expr {$x1 + $hi}] [expr {$y1 - $inset}]] }
        bottom { return [list [expr {$x0 + $inset}] [expr {$y0 - $hi}] [expr {$x1 - $inset}] [expr {$y0 - $lo}]] }
        top    { return [list [expr {$x0 + $inset}] [expr {$y1 + $lo}] [expr {$x1 - $inset}] [expr {$y1 + $hi}]] }
    }
}

proc tarsel::guard_ring {{given {}}} {
    set p [tarsel::ring::resolve $given]
    dict with p {}
    if {$views ne ""} {
        tarsel::views::ready guard_ring $views
    }
    lassign [dict get $tarsel::ring::layers $type] tap tapcont

    set c    [tarsel::rules::get licon_size]
    set cs   [tarsel::rules::get licon_space]
    set ms   [tarsel::rules::get mcon_space]
    set m1e  [tarsel::rules::get met1_mcon_enclosure]
    set wellenc [tarsel::rules::get nwell_ntap_enclosure]

    set sides {}
    foreach side $tarsel::ring::sides {
        if {$side ni $omit} {
            lappend sides $side
        }
    }
    set off [tarsel::ring::contact_offset $width]
    set m1_lo [expr {min(0.0, $off - $m1e)}]
    set m1_hi [expr {max($width, $off + $c + $m1e)}]

    tarsel::draw::begin $origin

    # nwell
    if {$type eq "n"} {
        if {$fill_well} {
            lassign $inner x0 y0 x1 y1
            set edge [expr {$width + $wellenc}]
            set well [list [expr {$x0 - $edge}] [expr {$y0 - $edge}] [expr {$x1 + $edge}] [expr {$y1 + $edge}]]
            tarsel::draw::rect nwell {*}$well
        } else {
            set margin [tarsel::ring::well_margin $width]
            set edge [expr {$width + $margin}]
            set well {}
            foreach side $sides {
                set box [tarsel::ring::band $side $inner -$margin $edge -$edge]
                tarsel::draw::rect nwell {*}$box
                set well [tarsel::draw::grow $well $box]
            }
        }
    }

    # tap and li, running through the corners
    set outer {}
    set bands {}
    foreach side $sides {
        set box [tarsel::ring::band $side $inner 0 $width -$width]
        tarsel::draw::rect $tap {*}$box
        tarsel::draw::rect li {*}$box
        set outer [tarsel::draw::grow $outer $box]
        dict set bands $side [tarsel::draw::placed $box]
    }
    set open {}
    foreach side $omit {
        dict set open $side [tarsel::draw::placed [tarsel::ring::band $side $inner 0 $width 0]]
    }

    # Contact strips stop short of the inner corner lines, so that the strips of two
    # sides meeting at a corner (or of a neighbour's shared side) keep licon.2 and ct.2.
    foreach side $sides {
        set strip [tarsel::ring::band $side $inner $off [expr {$off + $c}] $cs]
        tarsel::draw::rect $tapcont {*}$strip
        set strip [tarsel::ring::band $side $inner $off [expr {$off + $c}] $ms]
        tarsel::draw::rect mcon {*}$strip
    }

    # met1
    set metal {}
    foreach side $sides {
        set box [tarsel::ring::band $side $inner $m1_lo $m1_hi -$m1_hi]
        tarsel::draw::rect metal1 {*}$box
        dict set metal $side $box
    }
    foreach side {bottom top left right} {
        if {[dict exists $metal $side]} {
            set pin [dict get $metal $side]
            break
        }
    }

    set core $tarsel::draw::extent
    set bbox $core
    if {$type eq "n"} {
        set bbox [tarsel::draw::grow $bbox $well]
    }

    tarsel::draw::pin $net metal1 {*}$pin

    set description [dict create \
        kind guard_ring \
        type $type \
        bbox [tarsel::draw::placed $bbox] \
        core [tarsel::draw::placed $core] \
        ports [list $net] \
        pins [dict create $net [list [list metal1 {*}[tarsel::draw::placed $pin]]]] \
        devices {} \
        inner [tarsel::draw::placed $inner] \
        outer [tarsel::draw::placed $outer] \
        sides $sides \
        bands $bands \
        open $open]
    if {$views ne ""} {
        tarsel::views::write_current $views $description
    }
    return $description
}
