# linamp parts: one primitive cell per function, sized from sizes.tcl, on the amplifier's nets.
#   tclsh blocks/linamp/parts.tcl names          the cell names, one a line
#   tclsh blocks/linamp/parts.tcl write DIR      DIR/CELL.tcl, a cell file each, as in cells/
#   tclsh blocks/linamp/parts.tcl pins           CELL PORT NET lines for the top schematic

namespace eval parts {
    variable here [file dirname [file normalize [info script]]]
    variable prefix linamp_
}

# A fet_array entry on its nets; an entry of more fingers than a row holds well is folded into
# rows of at most 24 fingers
proc parts::fet {entry nets} {
    set nf [dict get $entry nf]
    set rows 1
    if {$nf > 24} {
        foreach candidate {2 3 4 5 6 8 10 12 16} {
            if {$nf % $candidate == 0 && $nf / $candidate <= 24} {
                set rows $candidate
                break
            }
        }
        if {$rows == 1} {
            error "parts: $nf fingers fold into no rows of at most 24"
        }
    }
    return [list fet_array [list device [dict get $entry device] w [dict get $entry w] \
        l [dict get $entry l] nf [expr {$nf / $rows}] rows $rows nets $nets]]
}

# A common-centroid pair of two equal entries of two fingers a unit, in two rows where the
# units a side allow it
proc parts::pair {entry nets} {
    set units [expr {[dict get $entry nf] / 2}]
    if {[dict get $entry nf] % 2} {
        error "parts: a pair side of [dict get $entry nf] fingers is no whole number of units"
    }
    set rows [expr {$units % 4 == 0 ? 2 : 1}]
    return [list diffpair [list device [dict get $entry device] w [dict get $entry w] \
        l [dict get $entry l] units $units rows $rows nets $nets]]
}

proc parts::mim {entry} {
    set units [dict get $entry units]
    return [list mimcap_array [list w [dict get $entry unit] l [dict get $entry unit] rows 1 \
        columns $units dummies 0 groups [list [lrepeat $units A]]]]
}

# Taps are renamed after the part, so that no two ladders share a tap net
proc parts::ladder {entry name ends {named {}}} {
    set class [lindex [split [dict get $entry device] _] end]
    set nets $ends
    for {set k 1} {$k < [dict get $entry segments]} {incr k} {
        dict set nets T$k [string toupper $name]_T$k
    }
    set nets [dict merge $nets $named]
    return [list res_ladder [list width $class length [dict get $entry length] \
        segments [dict get $entry segments] dummies 1 nets $nets]]
}

# Every part: cell name without the prefix, its primitive call, and for parts whose ports
# are not the amplifier's net names, the net of each port
proc parts::all {sizes} {
    set s $sizes
    set ref [dict get $s ref_ladder]
    set middle [expr {[dict get $ref segments] - [dict get $ref tap]}]
    return [list \
        ref_core            [fet [dict get $s ref_core] {D NA G X S VSS B VSS}] {} \
        ref_follower        [fet [dict get $s ref_follower] {D VBP G NA S X B VSS}] {} \
        ref_res             [ladder [dict get $s ref_res] ref_res {P X M VSS B VSS}] {} \
        bias_p_diode        [fet [dict get $s bias_p_diode] {D VBP G VBP S VDD B VDD}] {} \
        bias_p_copy         [fet [dict get $s bias_p_copy] {D NA G VBP S VDD B VDD}] {} \
        start_pullup        [fet [dict get $s start_pullup] {D SU G VSS S VDD B VDD}] {} \
        start_sense         [fet [dict get $s start_sense] {D SU G VBN S VSS B VSS}] {} \
        start_kick          [fet [dict get $s start_kick] {D VBP G SU S VSS B VSS}] {} \
        bias_n_feed         [fet [dict get $s bias_n_feed] {D VBN G VBP S VDD B VDD}] {} \
        bias_n_diode        [fet [dict get $s bias_n_diode] {D VBN G VBN S VSS B VSS}] {} \
        casc_p_gen          [fet [dict get $s casc_p_gen] {D VCP G VCP S VDD B VDD}] {} \
        casc_p_gen_sink     [fet [dict get $s casc_p_gen_sink] {D VCP G VBN S VSS B VSS}] {} \
        casc_n_gen          [fet [dict get $s casc_n_gen] {D VCN G VCN S VSS B VSS}] {} \
        casc_n_gen_source   [fet [dict get $s casc_n_gen_source] {D VCN G VBP S VDD B VDD}] {} \
        casc_n_cap          [mim [dict get $s casc_n_cap]] {TOP_A VCN BOT_A VSS} \
        tail_casc_gen       [fet [dict get $s tail_casc_gen] {D VCT G VCT S VDD B VDD}] {} \
        tail_casc_gen_sink  [fet [dict get $s tail_casc_gen_sink] {D VCT G VBN S VSS B VSS}] {} \
        top_ref             [fet [dict get $s top_ref] {D TR G VBT S VDD B VDD}] {} \
        top_ref_casc        [fet [dict get $s top_ref_casc] {D VBT G VCP S TR B TR}] {} \
        top_ref_sink        [fet [dict get $s top_ref_sink] {D VBT G VBN S VSS B VSS}] {} \
        ref_ladder          [ladder $ref ref_ladder {P VDD M VSS B VSS} [list T$middle VREF]] {} \
        ref_cap             [mim [dict get $s ref_cap]] {TOP_A VREF BOT_A VSS} \
        loop_p_out          [fet [dict get $s loop_p_out] {D LP G LP S VDD B VDD}] {} \
        loop_p_ab           [fet [dict get $s loop_p_ab] {D VBP_AB G VBP_AB S LP B LP}] {} \
        loop_p_sink         [fet [dict get $s loop_p_sink] {D VBP_AB G VBN S VSS B VSS}] {} \
        loop_n_out          [fet [dict get $s loop_n_out] {D LN G LN S VSS B VSS}] {} \
        loop_n_ab           [fet [dict get $s loop_n_ab] {D VBN_AB G VBN_AB S LN B VSS}] {} \
        loop_n_source       [fet [dict get $s loop_n_source] {D VBN_AB G VBT S VDD B VDD}] {} \
        tail_p              [fet [dict get $s tail_p] {D PC G VBP S VDD B VDD}] {} \
        tail_p_casc         [fet [dict get $s tail_p_casc] {D PT G VCT S PC B PC}] {} \
        input_p             [pair [dict get $s input_p] {GA INP GB INN DA BR DB BL S PT B PT}] {} \
        switch              [fet [dict get $s switch] {D T0 G VREF S PT B PT}] {} \
        gm_mirror           [list mirror [list device [dict get $s tail_n device] w [dict get $s tail_n w] \
            l [dict get $s tail_n l] ratio 1 units [expr {[dict get $s tail_n nf] / 2}] \
            nets {REF T0 OUT NT S VSS B VSS}]] {} \
        input_n             [pair [dict get $s input_n] {GA INP GB INN DA FR DB FL S NT B VSS}] {} \
        track_n             [fet [dict get $s track_n] {D TP G T0 S VSS B VSS}] {} \
        track_p_diode       [fet [dict get $s track_p_diode] {D TQ G TP S VDD B VDD}] {} \
        track_p_casc        [fet [dict get $s track_p_casc] {D TP G VCP S TQ B TQ}] {} \
        track_p             [pair [dict get $s track_p] {GA TP GB TP DA FR DB FL S VDD B VDD}] {} \
        top_source_left     [fet [dict get $s top_source] {D FL G VBT S VDD B VDD}] {} \
        top_source_right    [fet [dict get $s top_source] {D FR G VBT S VDD B VDD}] {} \
        casc_p_left         [fet [dict get $s casc_p] {D ML G VCP S FL B FL}] {} \
        casc_p_right        [fet [dict get $s casc_p] {D GP G VCP S FR B FR}] {} \
        casc_n_left         [fet [dict get $s casc_n] {D ML G VCN S BL B VSS}] {} \
        casc_n_right        [fet [dict get $s casc_n] {D GN G VCN S BR B VSS}] {} \
        mirror_n            [pair [dict get $s mirror_n] {GA ML GB ML DA BL DB BR S VSS B VSS}] {} \
        ab_n                [fet [dict get $s ab_n] {D GP G VBN_AB S GN B VSS}] {} \
        ab_p                [fet [dict get $s ab_p] {D GN G VBP_AB S GP B GP}] {} \
        out_p               [fet [dict get $s out_p] {D OUT G GP S VDD B VDD}] {} \
        out_n               [fet [dict get $s out_n] {D OUT G GN S VSS B VSS}] {} \
        comp_top            [mim [dict get $s comp_top]] {TOP_A FR BOT_A OUT} \
        comp_bottom         [mim [dict get $s comp_bottom]] {TOP_A BR BOT_A OUT} \
        damper_res          [ladder [dict get $s damper_res] damper_res {P GN M DM B VSS}] {} \
        damper_cap          [mim [dict get $s damper_cap]] {TOP_A GP BOT_A DM}]
}

proc parts::load_sizes {} {
    variable here
    set path [file join $here sizes.tcl]
    if {![file readable $path]} {
        error "parts: no sizes $path ('make sizing' writes it)"
    }
    namespace eval ::parts::loaded [list source $path]
    return $::parts::loaded::sizes
}

proc parts::write {folder} {
    variable prefix
    file mkdir $folder
    foreach {name call ports} [all [load_sizes]] {
        lassign $call primitive params
        set path [file join $folder $prefix$name.tcl]
        set handle [open $path.tmp w]
        puts $handle "# Generated by blocks/linamp/parts.tcl from blocks/linamp/sizes.tcl: linamp part $name"
        puts $handle [list parts [list $primitive $params]]
        close $handle
        file rename -force $path.tmp $path
    }
}

# The net of each port: a port named after its net unless the part says otherwise
proc parts::pins {} {
    variable prefix
    set lines {}
    foreach {name call ports} [all [load_sizes]] {
        lassign $call primitive params
        set nets {}
        if {[dict exists $params nets]} {
            foreach net [dict values [dict get $params nets]] {
                dict set nets $net $net
            }
        }
        set nets [dict merge $nets $ports]
        dict for {port net} $nets {
            lappend lines "$prefix$name $port $net"
        }
    }
    return [join $lines \n]
}

proc parts::main {arguments} {
    variable prefix
    switch -- [lindex $arguments 0] {
        names {
            puts [join [lmap {name call ports} [all [load_sizes]] {string cat $prefix $name}] \n]
        }
        write {
            if {[llength $arguments] != 2} {
                error "parts: usage: parts.tcl write FOLDER"
            }
            write [lindex $arguments 1]
        }
        pins {
            puts [pins]
        }
        default {
            error "parts: usage: parts.tcl names | write FOLDER | pins"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {parts::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
