# Figures of the linamp input common-mode sweep

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing linamp_measure.tcl]
source [file join [file dirname [file normalize [info script]]] run_files.tcl]

namespace eval icmr {
    namespace import ::run_files::*
    variable columns {
        v(out) gm_p_inp gm_p_inn gm_n_inp gm_n_inn p_inp_id p_inn_id p_tail_id switch_id
        p_tail_vds p_tail_vdsat p_casc_vds p_casc_vdsat n_tail_vds n_tail_vdsat branch_id
    }
    variable sweep_low 0.3
    variable sweep_high 1.5
    variable range_low 0.4
    variable range_high 1.4
    variable middle 0.9
    variable follow_limit 0.010
    variable least_share 0.9

    # The sweep's accumulated steps can land a hair off a round level, so a point within 1 uV
    # of a range end counts as the end itself.
    variable grid 1e-6
}

# Sweep points as dicts of the input level (vcm), OUT (out) and the other written vectors
proc icmr::points {path} {
    variable columns
    set rows [linamp::read_table $path $columns]
    set keys [lmap name $columns {string map {v(out) out} $name}]
    set points {}
    foreach row $rows {
        set point [dict create vcm [lindex $row 0]]
        foreach name $keys value [lrange $row 1 end] {
            dict set point $name $value
        }
        if {[llength $points] && [dict get $point vcm] <= [dict get [lindex $points end] vcm]} {
            error "[file tail $path]: input [dict get $point vcm] V follows\
                [dict get [lindex $points end] vcm] V; the sweep must ascend"
        }
        lappend points $point
    }
    return $points
}

# OUT must follow the input, or the pairs' common mode is not the swept level
proc icmr::check_follow {points} {
    variable follow_limit
    foreach point $points {
        set offset [expr {[dict get $point out] - [dict get $point vcm]}]
        if {abs($offset) > $follow_limit + 1e-12} {
            error [format "OUT is %.2f mV from the input at %g V, more than %g mV" \
                [expr {$offset * 1e3}] [dict get $point vcm] [expr {$follow_limit * 1e3}]]
        }
    }
}

proc icmr::check_span {points low high what} {
    variable grid
    set first [dict get [lindex $points 0] vcm]
    set last [dict get [lindex $points end] vcm]
    if {$first > $low + $grid || $last < $high - $grid} {
        error "the sweep runs from $first V to $last V and does not cover $what, $low V to $high V"
    }
}

proc icmr::in_range {points} {
    variable range_low
    variable range_high
    variable grid
    check_span $points $range_low $range_high "the Gm and branch range"
    set kept {}
    foreach point $points {
        set vcm [dict get $point vcm]
        if {$vcm >= $range_low - $grid && $vcm <= $range_high + $grid} {
            lappend kept $point
        }
    }
    return $kept
}

# Gm is the input stage's differential transconductance: the two pairs' currents add at the
# folding nodes, and each pair gives the mean of its devices' gm, since the summing mirror folds
# its left branch onto the right. One device alone reads a few percent off near the ends of the
# range, where the follower holds its load with millivolts of input error.
proc icmr::gm {point} {
    return [expr {([dict get $point gm_p_inp] + [dict get $point gm_p_inn]) / 2.0 \
        + ([dict get $point gm_n_inp] + [dict get $point gm_n_inn]) / 2.0}]
}

proc icmr::gm_ratio {points} {
    set least ""
    set greatest ""
    foreach point [in_range $points] {
        set value [gm $point]
        if {$value <= 0} {
            error "Gm is $value S at [dict get $point vcm] V"
        }
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value [dict get $point vcm]]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value [dict get $point vcm]]
        }
    }
    return [list gm_ratio [expr {[lindex $greatest 0] / [lindex $least 0]}] \
        gm_least_ms [expr {[lindex $least 0] * 1e3}] gm_least_at_v [lindex $least 1] \
        gm_greatest_ms [expr {[lindex $greatest 0] * 1e3}] gm_greatest_at_v [lindex $greatest 1]]
}

# A vector at a level between sweep points, on the straight line between them
proc icmr::at {points name level} {
    variable grid
    set first [dict get [lindex $points 0] vcm]
    set last [dict get [lindex $points end] vcm]
    if {$level < $first - $grid || $level > $last + $grid} {
        error "the sweep runs from $first V to $last V and does not reach $level V"
    }
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        set low [dict get $previous vcm]
        set high [dict get $point vcm]
        if {$level > $high + $grid} {
            continue
        }
        set t [expr {max(0.0, min(1.0, ($level - $low) / ($high - $low)))}]
        return [expr {[dict get $previous $name] + $t * ([dict get $point $name] - [dict get $previous $name])}]
    }
}

proc icmr::branch {points} {
    variable middle
    set reference [at $points branch_id $middle]
    if {$reference <= 0} {
        error "the output cascode branch carries $reference A at $middle V"
    }
    set least ""
    foreach point [in_range $points] {
        if {$least eq "" || [dict get $point branch_id] < [lindex $least 0]} {
            set least [list [dict get $point branch_id] [dict get $point vcm]]
        }
    }
    return [list branch_min_ratio [expr {[lindex $least 0] / $reference}] \
        branch_least_at_v [lindex $least 1]]
}

# Overlap of the pairs' ranges: the p pair works up to VDD - VSG,p - VDSAT of both p tail
# devices, the n pair down to VGS,n + VDSAT of its tail, and the overlap is the first edge less
# the second, negative for a gap. With the gm control a tail need not leave saturation inside
# the sweep (the switch clamps the p tail's drain, and the n tail idles low down), so each edge
# is carried out from the end where its pair holds the whole current: the bottom plus both p
# tail devices' saturation margins, the top less the n tail's. The n pair's VGS at the top
# holds more body effect than at its edge, which errs on the safe side.
proc icmr::overlap {points} {
    variable sweep_low
    variable sweep_high
    variable least_share
    check_span $points $sweep_low $sweep_high "the input range"
    set bottom [lindex $points 0]
    set top [lindex $points end]

    # Whole current at each end
    set tail [expr {abs([dict get $bottom p_tail_id])}]
    set pair [expr {abs([dict get $bottom p_inp_id]) + abs([dict get $bottom p_inn_id])}]
    if {$tail <= 0 || $pair < $least_share * $tail} {
        error [format "the p pair carries %.4g A of the p tail's %.4g A at %g V, so its edge cannot be read there" \
            $pair $tail [dict get $bottom vcm]]
    }
    set tail [expr {abs([dict get $top p_tail_id])}]
    set steered [expr {abs([dict get $top switch_id])}]
    if {$tail <= 0 || $steered < $least_share * $tail} {
        error [format "the gm control steers %.4g A of the p tail's %.4g A at %g V, so the n pair's edge cannot be read there" \
            $steered $tail [dict get $top vcm]]
    }

    # Edges
    set p_margin [expr {abs([dict get $bottom p_tail_vds]) - abs([dict get $bottom p_tail_vdsat]) \
        + abs([dict get $bottom p_casc_vds]) - abs([dict get $bottom p_casc_vdsat])}]
    set n_margin [expr {abs([dict get $top n_tail_vds]) - abs([dict get $top n_tail_vdsat])}]
    set p_high [expr {[dict get $bottom vcm] + $p_margin}]
    set n_low [expr {[dict get $top vcm] - $n_margin}]
    return [list overlap_mv [expr {($p_high - $n_low) * 1e3}] n_pair_low_v $n_low p_pair_high_v $p_high]
}

proc icmr::main {arguments} {
    if {[llength $arguments]} {
        error "usage: tclsh benches/linamp/post_icmr.tcl, with SIGNOFF_DIR naming the run's folder"
    }
    set points [points [file join [folder] icmr.txt]]
    check_follow $points
    set figures [concat [gm_ratio $points] [overlap $points] [branch $points]]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {icmr::main $argv} message]} {
    puts stderr "post_icmr.tcl: $message"
    exit 1
}
