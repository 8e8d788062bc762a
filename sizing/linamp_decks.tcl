# linamp decks: the amplifier's netlist from its sizes, and the bench decks of the prediction

namespace eval linamp {
    variable decks [file join [file dirname [file normalize [info script]]] decks]
    variable corners {
        tt      {tt 27 nom typical}
        ss_hot  {ss 85 high high}
        ss_cold {ss -40 high high}
        ff_hot  {ff 85 low low}
        ff_cold {ff -40 low low}
    }
    variable vdd 1.8
    variable seed 1
    variable samples 30
    variable offset_corners {tt ss_cold}
    variable loop_levels {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
    variable acl_levels {0.3 0.9 1.5}
    variable loop_sweep {dec 40 100 10e9}
    variable acl_sweep {dec 40 10e3 3e9}
    variable thd_frequency 5e6
    variable settle_periods 10
    variable thd_periods 2
    variable thd_points 2000
    variable step {low 0.4 high 1.4 rise_at 0.2e-6 width 1e-6 stop 2.2e-6}
    variable strap_ohm 0.1

    # Instances of the subcircuit by size entry: the signal path, whose saturation margins the
    # prediction reports, and the bias-side cascodes, reported apart
    variable signal_path {
        input_p {XIP1 XIP2} input_n {XIN1 XIN2} tail_p XTP tail_p_casc XTPC switch XSW
        tail_n XTN top_source {XSS1 XSS2} track_p {XTS1 XTS2} casc_p {XPC1 XPC2}
        casc_n {XNC1 XNC2} mirror_n {XNM1 XNM2} ab_n XAN ab_p XAP out_p XOP out_n XON
    }
    variable bias_cascodes {top_ref_casc XTR2 track_p_casc XTC}
    variable reference_device {ref_follower XRF}
}

proc linamp::header {corner {mismatch 0}} {
    global env
    variable corners
    variable seed
    lassign [dict get $corners $corner] process temperature level rescap
    set base [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$process.spice \
            continuous/parameters_res_$level.spice continuous/parameters_cap_$level.spice \
            continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${rescap}__cap_${rescap}.spice rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        lappend lines ".include [file join $base $file]"
    }
    if {$mismatch} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp $temperature"
    return [join $lines \n]
}

# Netlist text of the entries: nf one-finger devices, whose mismatch the kit scales by mult.
# Each finger owns half of the contacted source and drain columns it shares with its
# neighbours, as lib/views.tcl writes it, so that the prediction and the schematic's netlist
# hold the same junctions.

proc linamp::device_text {entry} {
    dict with entry {}
    set junction [views_number [expr {0.145 * $w}]]
    set perimeter [views_number [expr {$w + 0.29}]]
    set squares [views_number [expr {0.145 / $w}]]
    return "sky130_fd_pr__$device W=$w L=$l nf=1 ad=$junction as=$junction pd=$perimeter\
        ps=$perimeter nrd=$squares nrs=$squares sa=0 sb=0 sd=0 mult=$nf m=$nf"
}

# Shortest decimal of four places, as the views write their numbers
proc linamp::views_number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc linamp::ladder_text {prefix top bottom entry {tap_node ""}} {
    set segments [dict get $entry segments]
    set tap [expr {[dict exists $entry tap] ? [dict get $entry tap] : -1}]
    set lines {}
    set upper $top
    for {set k 1} {$k <= $segments} {incr k} {
        set below [expr {$segments - $k}]
        if {$below == 0} {
            set lower $bottom
        } elseif {$below == $tap && $tap_node ne ""} {
            set lower $tap_node
        } else {
            set lower ${prefix}_$k
        }
        lappend lines "X${prefix}$k $upper $lower vss sky130_fd_pr__[dict get $entry device] L=[dict get $entry length] mult=1"
        set upper $lower
    }
    return [join $lines \n]
}

# MIM units in parallel, the top plate on the first node
proc linamp::cap_text {prefix top bottom entry} {
    set unit [dict get $entry unit]
    set lines {}
    for {set k 1} {$k <= [dict get $entry units]} {incr k} {
        lappend lines "X${prefix}$k $top $bottom sky130_fd_pr__cap_mim_m3_1 W=$unit L=$unit mult=1"
    }
    return [join $lines \n]
}

proc linamp::template {name} {
    variable decks
    set path [file join $decks $name]
    if {![file readable $path]} {
        error "linamp: no deck template $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc linamp::fill {text map} {
    set text [string map $map $text]
    if {[regexp {@\w+@} $text field]} {
        error "linamp: deck field $field is not filled"
    }
    return $text
}

# The amplifier subcircuit. Leaving out the top compensation array is the planted fault of a
# Miller capacitor opened at its via.
proc linamp::netlist {sizes {faults {}}} {
    set map {}
    dict for {name entry} $sizes {
        if {[string match *fet* [dict get $entry device]]} {
            lappend map @$name@ [device_text $entry]
        }
    }
    lappend map @ref_res@ [ladder_text RS x vss [dict get $sizes ref_res]]
    lappend map @ref_ladder@ [ladder_text RR vdd vss [dict get $sizes ref_ladder] vref]
    lappend map @ref_cap@ [cap_text CR vref vss [dict get $sizes ref_cap]]
    lappend map @casc_n_cap@ [cap_text CN vcn vss [dict get $sizes casc_n_cap]]
    lappend map @comp_bottom@ [cap_text CB br out [dict get $sizes comp_bottom]]
    if {"comp_open" in $faults} {
        lappend map @comp_top@ "* top compensation array opened"
    } else {
        lappend map @comp_top@ [cap_text CT fr out [dict get $sizes comp_top]]
    }
    lappend map @damper@ [join [list [ladder_text RD gn dm [dict get $sizes damper_res]] \
        [cap_text CD gp dm [dict get $sizes damper_cap]]] \n]
    return [fill [template linamp.sp] $map]
}

proc linamp::deck {template corner sizes fields {faults {}} {mismatch 0}} {
    variable vdd
    set map [list @header@ [header $corner $mismatch] @netlist@ [netlist $sizes $faults] @vdd@ $vdd]
    return [fill [template $template] [concat $map $fields]]
}

proc linamp::tag {level} {
    return [string map {. p} $level]
}

# The instance path of a device inside the follower, for @m vectors
proc linamp::instance {sizes name instance} {
    set device [dict get $sizes $name device]
    return "@m.xamp.[string tolower $instance].msky130_fd_pr__$device"
}

# Decks

proc linamp::strap {faults} {
    variable strap_ohm
    return [expr {"out_short" in $faults ? "Rstrap out vdd $strap_ohm" : "* no strap"}]
}

proc linamp::op_deck {corner sizes {faults {}}} {
    variable signal_path
    variable bias_cascodes
    variable reference_device
    set lines {}
    dict for {name instances} [dict merge $signal_path $bias_cascodes] {
        foreach instance $instances {
            set path [instance $sizes $name $instance]
            set key [string tolower $instance]
            lappend lines "let sat_$key = abs($path\[vds\]) - abs($path\[vdsat\])" "print sat_$key"
        }
    }
    lassign $reference_device name instance
    return [deck op.sp $corner $sizes [list @ref@ [instance $sizes $name $instance] \
        @strap@ [strap $faults] @margins@ [join $lines \n]] $faults]
}

# One pair of AC runs a level: with 1 V injected, then with 1 A. Plots are numbered in order,
# so the first run of level k is ac(2k - 1).
proc linamp::loop_deck {corner sizes levels {faults {}}} {
    variable loop_sweep
    set lines {}
    set plot 0
    foreach level $levels {
        set tag [tag $level]
        incr plot
        lappend lines "alter vin dc = $level" "alter @vprobe\[acmag\] = 1" "alter @iprobe\[acmag\] = 0" \
            "op" "let out_$tag = v(out)" "print out_$tag" "ac $loop_sweep" "let vy = v(inn)"
        set first ac$plot
        incr plot
        lappend lines "alter @vprobe\[acmag\] = 0" "alter @iprobe\[acmag\] = 1" "ac $loop_sweep" \
            "let loop = 1 / ($first.vy - i(vprobe)) - 1" "let mag = db(loop)" \
            "let phase = 180 / pi * cph(loop)" "wrdata loop_$tag.txt mag phase"
    }
    return [deck loop.sp $corner $sizes [list @levels@ [join $lines \n]] $faults]
}

proc linamp::acl_deck {corner sizes levels {faults {}}} {
    variable acl_sweep
    set lines {}
    foreach level $levels {
        set tag [tag $level]
        lappend lines "alter vin dc = $level" "op" "let out_$tag = v(out)" "print out_$tag" \
            "ac $acl_sweep" "let mag = db(v(out))" "wrdata acl_$tag.txt mag"
    }
    return [deck acl.sp $corner $sizes [list @levels@ [join $lines \n]] $faults]
}

# The held common mode drives both inputs half the error each way around 0.9 V, so the loop
# and its gain stay those of the follower while the pairs see no common-mode swing
proc linamp::thd_deck {corner sizes {held 0} {faults {}}} {
    variable thd_frequency
    variable settle_periods
    variable thd_periods
    variable thd_points
    set period [expr {1.0 / $thd_frequency}]
    set step [expr {$period / $thd_points}]
    set start [expr {$settle_periods * $period}]
    set stop [expr {($settle_periods + $thd_periods) * $period}]
    if {$held} {
        set drive [join [list "Bp inp 0 V = 0.9 + (v(in) - v(out)) / 2" \
            "Bn inn 0 V = 0.9 - (v(in) - v(out)) / 2" "Xamp vdd 0 inp inn out linamp"] \n]
    } else {
        set drive "Xamp vdd 0 in out out linamp"
    }
    return [deck thd.sp $corner $sizes [list @frequency@ $thd_frequency @step@ [format %.6g $step] \
        @start@ [format %.6g $start] @stop@ [format %.6g $stop] @drive@ $drive \
        @strap@ [strap $faults]] $faults]
}

proc linamp::step_deck {corner sizes} {
    variable step
    set fields {}
    dict for {key value} $step {
        lappend fields @$key@ [format %.6g $value]
    }
    return [deck step.sp $corner $sizes $fields]
}

proc linamp::offset_deck {corner sizes} {
    variable samples
    set copies {}
    set offsets {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend copies "Rload$k out$k mid 200" "Cload$k out$k 0 10p" "Xamp$k vdd 0 inp out$k out$k linamp"
        lappend offsets "let vos_$k = (v(out$k) - 0.9) * 1e3" "print vos_$k"
    }
    return [deck offset.sp $corner $sizes [list @samples@ $samples @copies@ [join $copies \n] \
        @offsets@ [join $offsets \n]] {} 1]
}

# The output pfet's width halved, as the planted fault patches sizes.tcl
proc linamp::half_pfet {sizes} {
    set width [expr {[dict get $sizes out_p w] / 2.0}]
    return [dict set sizes out_p w [format %.4g $width]]
}

# Every run of the prediction: NAME DECK pairs
proc linamp::jobs {sizes} {
    variable corners
    variable loop_levels
    variable acl_levels
    variable offset_corners
    set half [half_pfet $sizes]
    set jobs {}
    foreach corner [dict keys $corners] {
        lappend jobs op_$corner [op_deck $corner $sizes]
        lappend jobs loop_$corner [loop_deck $corner $sizes $loop_levels]
        lappend jobs acl_$corner [acl_deck $corner $sizes $acl_levels]
        lappend jobs thd_$corner [thd_deck $corner $sizes]
        lappend jobs held_$corner [thd_deck $corner $sizes 1]
        lappend jobs step_$corner [step_deck $corner $sizes]
        lappend jobs half_acl_$corner [acl_deck $corner $half $acl_levels]
        lappend jobs half_thd_$corner [thd_deck $corner $half]
        lappend jobs open_$corner [loop_deck $corner $sizes 0.9 comp_open]
        lappend jobs short_op_$corner [op_deck $corner $sizes out_short]
        lappend jobs short_thd_$corner [thd_deck $corner $sizes 0 out_short]
    }
    foreach corner $offset_corners {
        lappend jobs offset_$corner [offset_deck $corner $sizes]
    }
    return $jobs
}
