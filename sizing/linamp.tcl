# linamp sizing from the gm/ID tables, and its prediction of every budget row at the five corners

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval linamp {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable command "tclsh sizing/linamp.tcl"
    variable corners {
        tt      {tt 27 nom typical}
        ss_hot  {ss 85 high high}
        ss_cold {ss -40 high high}
        ff_hot  {ff 85 low low}
        ff_cold {ff -40 low low}
    }
    variable devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable vdd 1.8
    variable load 200.0
    variable cload 10e-12
    variable thd_frequency 5e6
    variable workers 2
    variable samples 30
    variable seed 1
    variable sweep_step 0.01
    variable drive_step 0.002
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # drain capacitance per um of width of each fet, read from the kit by kit_constants
    variable drain_cap {}

    variable budget_units {
        bias_current uA  bias_low_ratio 1  tail_current uA  branch_current uA  branch_min uA
        branch_margin 1  loop_current uA  gate_bias_current uA  output_quiescent uA
        supply_current mA  input_gm mS  gm_ratio_max 1  gm2 mS  miller_each pF
        ugf_target MHz  ugf_min MHz  pole_min MHz  phase_margin_target deg
        phase_margin_sizing deg  loop_gain_target dB  loop_gain_min dB  thd_before_layout dBc
        slew_target V/us  offset_target mV  area_target um2  overlap_min mV  peak_swing V
    }
    variable spec_rows {bandwidth phase_margin quiescent_current thd offset_sigma area slew_rate}
}

# Inputs

proc linamp::read_budget {path} {
    variable budget_units
    variable number
    if {![file readable $path]} {
        error "linamp: no budget file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set budget {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "linamp: $path line $line_number: [llength $fields] fields, expected name value unit"
        }
        lassign $fields name value unit
        if {![dict exists $budget_units $name]} {
            error "linamp: $path line $line_number: unknown budget entry '$name'"
        }
        if {![regexp $number $value]} {
            error "linamp: $path line $line_number: '$value' is not a number"
        }
        if {$unit ne [dict get $budget_units $name]} {
            error "linamp: $path line $line_number: $name is in [dict get $budget_units $name], not '$unit'"
        }
        if {[dict exists $budget $name]} {
            error "linamp: $path line $line_number: $name given twice"
        }
        dict set budget $name [expr {double($value)}]
    }
    if {![dict size $budget]} {
        error "linamp: $path holds no budget entries"
    }
    set missing [lmap name [dict keys $budget_units] {
        expr {[dict exists $budget $name] ? [continue] : $name}
    }]
    if {[llength $missing]} {
        error "linamp: $path lacks [join $missing {, }]"
    }
    return $budget
}

# The [[spec]] rows of the specification table: name, min, max, unit and stretch
proc linamp::read_limits {path} {
    variable number
    variable spec_rows
    if {![file readable $path]} {
        error "linamp: no specification table $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set limits {}
    set in_spec 0
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[regexp {^\s*\[\[(\w+)\]\]\s*$} $line -> table]} {
            set in_spec [expr {$table eq "spec"}]
            if {$in_spec} {
                lappend limits {}
            }
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $line -> key value]} {
            error "linamp: $path line $line_number: not a 'key = value' line: '$line'"
        }
        if {!$in_spec} {
            continue
        }
        if {$key in {min max}} {
            if {![regexp $number $value]} {
                error "linamp: $path line $line_number: $key '$value' is not a number"
            }
            set value [expr {double($value)}]
        } elseif {$key eq "stretch"} {
            if {$value ni {true false}} {
                error "linamp: $path line $line_number: stretch '$value' is not true or false"
            }
            set value [expr {$value eq "true"}]
        } elseif {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        set row [lindex $limits end]
        dict set row $key $value
        lset limits end $row
    }
    set table {}
    foreach row $limits {
        if {![dict exists $row name]} {
            error "linamp: $path: a \[\[spec\]\] row has no name"
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "linamp: $path: spec row [dict get $row name] has neither min nor max"
        }
        dict set table [dict get $row name] [dict merge {stretch 0 unit ""} $row]
    }
    foreach name $spec_rows {
        if {![dict exists $table $name]} {
            error "linamp: $path has no spec row '$name'"
        }
    }
    return $table
}

proc linamp::load_tables {folder} {
    variable devices
    variable corners
    set tables {}
    foreach device $devices {
        foreach corner [dict keys $corners] {
            if {[catch {gmid::load $device $corner $folder} table]} {
                error "linamp: tables: $table"
            }
            dict set tables $device $corner $table
        }
    }
    return $tables
}

# Table lookups; currents in A, widths and lengths in um, densities in uA/um

# Below a table's first row a device is in weak inversion, where gm/ID no longer changes,
# so it keeps that row's figures
proc linamp::point {tables corner device length current width} {
    set density [expr {$current * 1e6 / $width}]
    set table [dict get $tables $device $corner]
    set first [lindex [gmid::branch linamp::point $table $length] 0]
    if {$density < [lindex $first 1]} {
        return [dict create vgs [lindex $first 0] id_w $density gm_id [lindex $first 2] \
            gds_id [lindex $first 3] cgg_w [lindex $first 4]]
    }
    return [gmid::at_current $table $length $density]
}

proc linamp::gm {tables corner device length current width} {
    set row [point $tables $corner $device $length $current $width]
    return [expr {[dict get $row gm_id] * $current}]
}

proc linamp::cgg {tables corner device length current width} {
    set row [point $tables $corner $device $length $current $width]
    return [expr {[dict get $row cgg_w] * $width * 1e-15}]
}

proc linamp::vgs {tables corner device length current width} {
    return [dict get [point $tables $corner $device $length $current $width] vgs]
}

# Saturation voltage as 2 / (gm/ID), the usual gm/ID stand-in for VDS,sat
proc linamp::vdsat {tables corner device length current width} {
    return [expr {2.0 / [dict get [point $tables $corner $device $length $current $width] gm_id]}]
}

proc linamp::density_for {tables corner device length gm_id} {
    return [dict get [gmid::at [dict get $tables $device $corner] $length $gm_id] id_w]
}

# ID/W at a given |VGS|; below the table's first row the device counts as off
proc linamp::density_at_vgs {tables corner device length vgs} {
    set rows [gmid::branch linamp::density_at_vgs [dict get $tables $device $corner] $length]
    if {$vgs <= [lindex $rows 0 0]} {
        return 0.0
    }
    if {$vgs > [lindex $rows end 0]} {
        error "linamp: |VGS| $vgs V is above the $device table at $corner, L $length"
    }
    return [dict get [gmid::interpolate $rows 0 $vgs] id_w]
}

# Total width of a device entry in um
proc linamp::width {entry} {
    return [expr {[dict get $entry w] * [dict get $entry nf]}]
}

# Sizing

# Every current source hangs on one of two mirror families: pfets from vbp, with the bias
# current in four fingers, and nfets from vbn, with it in two. The top summing sources sit
# only about 0.25 V below VDD, since gp must stay a cascode's drop below them, so the pfets
# run at 0.5 uA/um.
proc linamp::family {kind} {
    if {$kind eq "p"} {
        return {device pfet_01v8_lvt w 5 l 0.5 per_bias 4}
    }
    return {device nfet_01v8 w 5 l 1 per_bias 2}
}

proc linamp::fingers_for {budget kind current} {
    set per_finger [expr {[dict get $budget bias_current] / double([dict get [family $kind] per_bias])}]
    return [expr {max(1, int(ceil($current / $per_finger - 1e-9)))}]
}

proc linamp::source {budget kind current {count 1}} {
    set entry [dict remove [family $kind] per_bias]
    return [dict merge $entry [list nf [fingers_for $budget $kind $current] count $count]]
}

# Beta multiplier with K = 4: I R = VSG(I / W) - VSG(I / 4W) at tt
proc linamp::size_bias {budget tables resistor} {
    set current [expr {[dict get $budget bias_current] * 1e-6}]
    set diode [source $budget p [dict get $budget bias_current]]
    set wide [dict replace $diode nf [expr {4 * [dict get $diode nf]}]]
    dict set diode current_ua [dict get $budget bias_current]
    dict with diode {}
    set drop [expr {[vgs $tables tt $device $l $current [width $diode]] \
        - [vgs $tables tt $device $l $current [width $wide]]}]
    set ohms [expr {$drop / $current}]
    set ladder [ladder_for $resistor $ohms 2]
    set sizes [dict create \
        bias_p_diode $diode \
        bias_p_wide $wide \
        bias_n_mirror [source $budget n [dict get $budget bias_current]] \
        bias_n_diode [source $budget n [dict get $budget bias_current]] \
        bias_res [dict merge $ladder [list count 1 target_ohm [format %.0f $ohms]]] \
        start_pullup {device pfet_01v8 w 0.42 l 10 nf 1 count 1} \
        start_sense {device nfet_01v8 w 5 l 0.5 nf 1 count 1} \
        start_kick {device nfet_01v8 w 0.42 l 1 nf 1 count 1}]
    return $sizes
}

# res_high_po_0p69 segments: the fewest (2 to 16) whose length stays within 50 um
proc linamp::ladder_for {resistor ohms least} {
    lassign $resistor head per_um
    for {set segments $least} {$segments <= 16} {incr segments} {
        set length [expr {($ohms / $segments - $head) / $per_um}]
        if {$length <= 50.0} {
            if {$length < 0.51} {
                error "linamp: $ohms ohm needs segments shorter than 0.51 um"
            }
            return [list device res_high_po_0p69 segments $segments length [format %.2f $length] \
                value_ohm [format %.0f [expr {$segments * ($head + $per_um * [format %.2f $length])}]]]
        }
    }
    error "linamp: $ohms ohm does not fit 16 segments of 50 um"
}

# Input pairs: the pfet pair is the widest that diffpair draws (16 units a side, 10 um
# fingers); the nfet pair matches its gm at the full tail at tt, in whole units of two rows
proc linamp::size_input {budget tables} {
    set half [expr {[dict get $budget tail_current] * 0.5e-6}]
    set input_p {device pfet_01v8_lvt w 10 l 0.35 nf 32 count 2}
    set target [gm $tables tt pfet_01v8_lvt 0.35 $half [width $input_p]]
    set best ""
    for {set nf 8} {$nf <= 32} {incr nf 8} {
        set input_n [list device nfet_01v8_lvt w 5 l 1 nf $nf count 2]
        set error [expr {abs([gm $tables tt nfet_01v8_lvt 1 $half [width $input_n]] / $target - 1)}]
        if {$best eq "" || $error < [lindex $best 0]} {
            set best [list $error $input_n]
        }
    }
    set tail [expr {[dict get $budget tail_current]}]
    return [dict create \
        input_p $input_p \
        input_n [lindex $best 1] \
        tail_p [source $budget p $tail] \
        switch [dict replace $input_p count 1] \
        gm_diode {device nfet_01v8 w 5 l 1 nf 20 count 1} \
        tail_n {device nfet_01v8 w 5 l 1 nf 20 count 1} \
        track_n {device nfet_01v8 w 5 l 1 nf 5 count 1} \
        track_p_diode [dict merge [dict remove [family p] per_bias] {nf 10 count 1}] \
        track_p [dict merge [dict remove [family p] per_bias] {nf 20 count 2}]]
}

# Summing stage. The fixed top sources carry enough that the branch keeps branch_min, with
# branch_margin for the copying errors of the tracking sources, where the reference falls to
# its least ratio to tt (bias_low_ratio until the reference has been simulated).
proc linamp::size_summing {budget tables {low_ratio ""}} {
    if {$low_ratio eq ""} {
        set low_ratio [dict get $budget bias_low_ratio]
    }
    set branch [expr {max([dict get $budget branch_current], \
        [dict get $budget branch_min] * [dict get $budget branch_margin] / $low_ratio)}]
    set top [source $budget p $branch 2]
    set current [expr {[dict get $top nf] * [dict get $budget bias_current] * 1e-6 \
        / [dict get [family p] per_bias]}]
    set leg [dict get $budget gate_bias_current]
    set bias [expr {$leg * 1e-6}]

    set casc_p [cascode $tables pfet_01v8_lvt 0.35 $current 12]
    set casc_n [cascode $tables nfet_01v8_lvt 0.5 $current 12]
    set mirror_current [expr {$current + [dict get $budget tail_current] * 0.5e-6}]
    set mirror [dict create device nfet_01v8 w 5 l 1 count 2 \
        nf [expr {int(ceil($mirror_current * 1e6 / [density_for $tables tt nfet_01v8 1 12] / 5))}]]

    # Each cascode gate sits one source saturation voltage plus 0.1 V beyond the cascode's own
    set top_drop [expr {[vdsat $tables tt pfet_01v8_lvt 0.5 $current [width $top]] + 0.1}]
    set mirror_drop [expr {[vdsat $tables tt nfet_01v8 1 $mirror_current [width $mirror]] + 0.1}]
    set casc_p_gen [generator $tables pfet_01v8_lvt 2 $bias \
        [expr {[vgs $tables tt pfet_01v8_lvt 0.35 $current [width $casc_p]] + $top_drop}]]
    # the nfet generator drops about 0.9 V, which at the gate-bias current would need a
    # finger under the 0.42 um minimum, so it takes the bias current
    set casc_n_gen [generator $tables nfet_01v8_lvt 2 [expr {[dict get $budget bias_current] * 1e-6}] \
        [expr {[vgs $tables tt nfet_01v8_lvt 0.5 $current [width $casc_n]] + $mirror_drop}]]
    set track [expr {[dict get $budget tail_current] / 4.0 * 1e-6}]
    return [dict create \
        top_source $top \
        top_ref [source $budget p $leg] \
        top_ref_casc [scaled_cascode $casc_p $current $bias] \
        top_ref_sink [source $budget n $leg] \
        track_p_casc [scaled_cascode $casc_p $current $track] \
        casc_p [dict merge $casc_p {count 2}] \
        casc_n [dict merge $casc_n {count 2}] \
        mirror_n $mirror \
        casc_p_gen $casc_p_gen \
        casc_p_gen_sink [source $budget n $leg] \
        casc_n_gen $casc_n_gen \
        casc_n_gen_source [source $budget p [dict get $budget bias_current]]]
}

# A cascode at a given gm/ID in 5 um fingers
proc linamp::cascode {tables device length current gm_id} {
    set density [density_for $tables tt $device $length $gm_id]
    set nf [expr {max(1, int(round($current * 1e6 / $density / 5)))}]
    return [list device $device w 5 l $length nf $nf]
}

# A reference cascode at the summing cascode's density, for another current
proc linamp::scaled_cascode {cascode current other} {
    set total [expr {[width $cascode] * $other / $current}]
    set nf [expr {max(1, int(round($total / 5.0)))}]
    return [dict merge $cascode [list w [format %.2f [expr {$total / $nf}]] nf $nf count 1]]
}

# A diode of one finger that drops the given |VGS| at the bias current
proc linamp::generator {tables device length current vgs} {
    set density [density_at_vgs $tables tt $device $length $vgs]
    set w [expr {$current * 1e6 / $density}]
    if {$w < 0.42 || $w > 100} {
        error "linamp: a $device diode of L $length needs W [format %.2f $w] um for $vgs V"
    }
    return [fingers [list device $device w $w l $length nf 1 count 1]]
}

# The same total width in fingers of 10 um or less, the widest fet_array draws
proc linamp::fingers {entry} {
    set total [width $entry]
    set nf [expr {max([dict get $entry nf], int(ceil($total / 10.0 - 1e-9)))}]
    return [dict replace $entry w [format %.2f [expr {$total / $nf}]] nf $nf]
}

# Output devices: each is the narrowest whose 2 / (gm/ID) at the THD peak current stays
# within the 0.4 V it is left there, in forty fingers, so that a one-finger replica in the
# translinear loop at the loop current sets the quiescent current
proc linamp::size_output {budget tables} {
    variable load
    variable vdd
    set ratio [expr {int(round([dict get $budget output_quiescent] / [dict get $budget loop_current]))}]
    set peak [expr {[dict get $budget output_quiescent] * 1e-6 + [dict get $budget peak_swing] / $load}]
    set room [expr {$vdd / 2 - [dict get $budget peak_swing]}]
    set sizes {}
    foreach {name device length} {out_p pfet_01v8_lvt 0.35 out_n nfet_01v8 0.15} {
        for {set w 1.0} {$w <= 10.0} {set w [expr {$w + 0.25}]} {
            set total [expr {$w * $ratio}]
            if {[vdsat $tables tt $device $length $peak $total] <= $room} {
                break
            }
        }
        if {$w > 10.0} {
            error "linamp: no $device of 10 um fingers or less stays saturated at [expr {$peak * 1e3}] mA"
        }
        dict set sizes $name [list device $device w $w l $length nf $ratio count 1]
    }

    # The class-AB pair runs at half the branch in four fingers, with replicas of one finger.
    # Its drains sit about 0.6 V from its sources and the replicas' at their VGS, so L is 1 um
    # against drain-induced lowering; the nfet runs at gm/ID 16 so that the n loop (two VGS
    # and a pfet source) fits under VDD.
    set half [expr {[dict get $budget branch_current] * 0.5e-6}]
    foreach {name device length gm_id} {ab_n nfet_01v8_lvt 1 16 ab_p pfet_01v8_lvt 1 10} {
        set density [density_for $tables tt $device $length $gm_id]
        set replica [fingers [list device $device w [expr {$half * 1e6 / $density / 4}] \
            l $length nf 1 count 1]]
        dict set sizes loop_[string index $name end]_ab $replica
        dict set sizes $name [dict replace $replica nf [expr {4 * [dict get $replica nf]}]]
    }
    set loop [dict get $budget loop_current]
    dict set sizes float_n [dict get $sizes ab_n]
    dict set sizes float_p [dict get $sizes ab_p]
    dict set sizes loop_p_out [dict replace [dict get $sizes out_p] nf 1]
    dict set sizes loop_n_out [dict replace [dict get $sizes out_n] nf 1]
    dict set sizes loop_p_sink [source $budget n $loop]
    dict set sizes loop_n_source [source $budget p $loop]
    return $sizes
}

# Miller arrays of 2 x 2 units from the kit's card (C = ca (W + dw) (L + dw)); the gm control
# reference is a 16-segment divider of VDD drawing about 5 uA, tapped at mid-supply
proc linamp::size_passives {budget resistor cap_card} {
    variable vdd
    lassign $cap_card ca dw
    set each [expr {[dict get $budget miller_each] * 1e-12}]
    set unit [expr {sqrt($each / 4 / $ca) - $dw}]
    if {$unit < 4.0} {
        error "linamp: Miller unit of $unit um is below the 4 um unit of mimcap_array"
    }
    set unit [format %.2f $unit]
    set value [expr {4 * $ca * ($unit + $dw) ** 2}]
    set ladder [ladder_for $resistor [expr {$vdd / 5e-6}] 16]
    return [dict create \
        miller [list device cap_mim_m3_1 unit $unit rows 2 columns 2 count 2 \
            value_pf [format %.3f [expr {$value * 1e12}]]] \
        ref_ladder [dict merge $ladder {tap 8 count 1}]]
}

# The tables hold each fet at |VDS| 0.9 V, and in the reference a 10 mV error in either VSG
# moves the current by a tenth, so the resistor is set on an ngspice operating point of the
# reference at tt: two trial values, and R from the power law through them.
proc linamp::calibrate_bias {sizes budget resistor work} {
    set first [dict get $sizes bias_res target_ohm]
    set second [expr {1.25 * $first}]
    set text "* constant-gm reference at two resistor values\n[header tt]\n"
    foreach tag {a b} ohms [list $first $second] {
        set trial [dict replace $sizes bias_res [dict merge [dict get $sizes bias_res] [ladder_for $resistor $ohms 2]]]
        if {![regexp {\.subckt linamp_bias .*?\.ends} [netlist $trial] subckt]} {
            error "linamp: the deck template has no linamp_bias"
        }
        append text [string map [list linamp_bias linamp_bias_$tag] $subckt] \n
        append text "X$tag vdd 0 vbp_$tag vbn_$tag vcp_$tag vcn_$tag vref_$tag vbt_$tag linamp_bias_$tag\n"
    }
    append text "Vdd vdd 0 1.8\n.control\nset num_threads=1\nop\n"
    foreach tag {a b} {
        append text "let bias_$tag = @m.x$tag.xbp1.msky130_fd_pr__pfet_01v8_lvt\[id\]\nprint bias_$tag\n"
    }
    append text ".endc\n.end\n"
    set run [dict get [run_decks [list bias $text] $work] bias]
    set values [printed $run {bias_a bias_b}]
    set target [expr {[dict get $budget bias_current] * 1e-6}]
    set slope [expr {log($second / $first) / log([dict get $values bias_b] / [dict get $values bias_a])}]
    set ohms [expr {$first * ($target / [dict get $values bias_a]) ** $slope}]
    return [dict merge [ladder_for $resistor $ohms 2] [list count 1 target_ohm [format %.0f $ohms]]]
}

# The reference alone at every corner, with the resistor as set: gives its current there
proc linamp::bias_spread {sizes work} {
    variable corners
    if {![regexp {\.subckt linamp_bias .*?\.ends} [netlist $sizes] subckt]} {
        error "linamp: the deck template has no linamp_bias"
    }
    set jobs {}
    foreach corner [dict keys $corners] {
        set text "* constant-gm reference at $corner\n[header $corner]\n$subckt\n"
        append text "X1 vdd 0 vbp vbn vcp vcn vref vbt linamp_bias\nVdd vdd 0 1.8\n"
        append text ".control\nset num_threads=1\nop\n"
        append text "let bias = @m.x1.xbp1.msky130_fd_pr__pfet_01v8_lvt\[id\]\nprint bias\n.endc\n.end\n"
        lappend jobs spread_$corner $text
    }
    set runs [run_decks $jobs $work]
    set currents {}
    foreach corner [dict keys $corners] {
        dict set currents $corner [dict get [printed [dict get $runs spread_$corner] bias] bias]
    }
    return $currents
}

# The translinear loops copy replicas at |VDS| = |VGS| onto output devices at 0.9 V, which
# the tables cannot see, so both output replicas are scaled on an ngspice operating point of
# the output stage at tt until the quiescent current is the budget's and the class-AB pair
# splits the branch evenly. In weak inversion each loop holds (output current) x (pair device
# current) fixed, so each replica is scaled by that product over its target.
proc linamp::calibrate_quiescent {sizes budget tables work} {
    set target [expr {[dict get $budget output_quiescent] * 1e-6}]
    for {set pass 1} {$pass <= 2} {incr pass} {
        set text [deck output.sp tt $sizes [output_fields $sizes $tables tt]]
        set run [dict get [run_decks [list quiescent_$pass $text] $work] quiescent_$pass]
        set values [printed $run [output_names]]
        set current [dict get $values ip_0p9]
        set half [expr {([dict get $values iabn_0p9] + [dict get $values iabp_0p9]) / 2}]
        foreach {name pair} {loop_p_out iabp_0p9 loop_n_out iabn_0p9} {
            set scale [expr {$current * [dict get $values $pair] / ($target * $half)}]
            set replica [dict get $sizes $name]
            set total [expr {max(0.42, [width $replica] * $scale)}]
            dict set sizes $name [fingers [dict replace $replica w $total nf 1]]
        }
    }
    return $sizes
}

# The least Miller unit whose predicted phase margin holds the sizing margin at every corner
proc linamp::choose_miller {sizes budget predictions} {
    variable corners
    set target [dict get $budget phase_margin_sizing]
    set miller [dict get $sizes miller]
    set units [expr {[dict get $miller rows] * [dict get $miller columns]}]
    for {set unit 4.0} {$unit <= 30.0} {set unit [expr {$unit + 0.05}]} {
        set least ""
        foreach corner [dict keys $corners] {
            lassign [cap_card $corner] ca dw
            set cc [expr {[dict get $miller count] * $units * $ca * ($unit + $dw) ** 2}]
            lassign [dict get $predictions $corner pm_inputs] gm gm2 c1 fold gmab
            set margin [phase_margin [loop_model $gm $gm2 $cc $c1 $fold $gmab]]
            if {$least eq "" || $margin < $least} {
                set least $margin
            }
        }
        if {$least >= $target} {
            break
        }
    }
    set unit [format %.2f [expr {min($unit, 30.0)}]]
    lassign [cap_card tt] ca dw
    dict set miller unit $unit
    dict set miller value_pf [format %.3f [expr {$units * $ca * ($unit + $dw) ** 2 * 1e12}]]
    return [dict replace $sizes miller $miller]
}

proc linamp::size_all {budget tables resistor cap_card} {
    set sizes [size_bias $budget $tables $resistor]
    set sizes [dict merge $sizes [size_input $budget $tables]]
    set sizes [dict merge $sizes [size_summing $budget $tables]]
    set sizes [dict merge $sizes [size_output $budget $tables]]
    set sizes [dict merge $sizes [size_passives $budget $resistor $cap_card]]
    dict set sizes branch_sink [source $budget n [expr {[branch_design $sizes] * 1e6}]]
    return $sizes
}

# The kit's MIM card at tt: area capacitance in F/um2 and the edge growth dw in um
proc linamp::cap_card {{corner tt}} {
    global env
    variable corners
    set level [lindex [dict get $corners $corner] 2]
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$level.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp "\\.param $name = \\{(\[-+.0-9eE\]+)\\+corner_factor\\*(\[-+.0-9eE\]+)\\}" \
                $text -> base step]} {
            error "linamp: no $name in $path"
        }
        lappend values [expr {$base + $step}]
    }
    lassign $values ca dw
    return [list $ca [expr {$dw * 1e6}]]
}

proc linamp::write_sizes {sizes path} {
    variable command
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts $handle "# Generated by sizing/linamp.tcl ($command); edit the sizing, not this file"
    puts $handle "# w is one finger's width in um and nf the finger count: netlists write nf one-finger"
    puts $handle "# devices (m = nf), and count is how many such devices the amplifier holds."
    puts $handle "set sizes {"
    foreach name [lsort [dict keys $sizes]] {
        puts $handle "    [list $name [dict get $sizes $name]]"
    }
    puts $handle "}"
    close $handle
    file rename -force $path.tmp $path
}

# Decks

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

# The kit scales mismatch by its mult parameter, not by m, so both carry the finger count
proc linamp::device_text {entry} {
    dict with entry {}
    return "sky130_fd_pr__$device W=$w L=$l nf=1 mult=$nf m=$nf"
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
        lappend lines "X${prefix}$k $upper $lower vss sky130_fd_pr__res_high_po_0p69 L=[dict get $entry length] mult=1"
        set upper $lower
    }
    return [join $lines \n]
}

proc linamp::template {name} {
    variable here
    set path [file join $here decks $name]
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

proc linamp::device_map {sizes} {
    set map {}
    dict for {name entry} $sizes {
        if {[string match *fet* [dict get $entry device]]} {
            lappend map @$name@ [device_text $entry]
        }
    }
    return $map
}

proc linamp::netlist {sizes} {
    set map [device_map $sizes]
    lappend map @bias_res@ [ladder_text RB vdd bs [dict get $sizes bias_res]]
    lappend map @ref_ladder@ [ladder_text RR vdd vss [dict get $sizes ref_ladder] vref]
    return [fill [template linamp.sp] $map]
}

proc linamp::deck {template corner sizes {fields {}} {mismatch 0}} {
    variable vdd
    set map [list @header@ [header $corner $mismatch] @netlist@ [netlist $sizes] @vdd@ $vdd]
    return [fill [template $template] [concat $map $fields [device_map $sizes]]]
}

# Runs: gmid's runner, each deck in its own folder, which the readers below use afterwards
proc linamp::run_decks {jobs work} {
    variable workers
    return [gmid::run_decks linamp $jobs $work $workers linamp::finish_run]
}

proc linamp::finish_run {name folder output} {
    return [list output $output folder $folder]
}

# Every 'name = value' line of a run; each expected name must appear exactly once
proc linamp::printed {run names} {
    variable number
    set output [dict get $run output]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            if {![regexp $number $value]} {
                error "linamp: [dict get $run folder]: '$line' holds no number"
            }
            if {[dict exists $values $key]} {
                error "linamp: [dict get $run folder]: $key printed twice"
            }
            dict set values $key [expr {double($value)}]
        }
    }
    foreach key $names {
        if {![dict exists $values $key]} {
            error "linamp: [dict get $run folder]: no value of $key"
        }
    }
    return $values
}

# A wrdata file with vector names: gives a list of rows of numbers
proc linamp::columns {run file names} {
    variable number
    set path [file join [dict get $run folder] $file]
    if {![file readable $path]} {
        error "linamp: no data file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set heading [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $heading] != [llength $names] + 1} {
        error "linamp: $path: columns '$heading', expected the sweep and $names"
    }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $heading]} {
            error "linamp: $path line $line_number: [llength $fields] values, expected [llength $heading]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "linamp: $path line $line_number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "linamp: $path holds [llength $rows] rows"
    }
    return $rows
}

# From the kit at tt: res_high_po_0p69 against segment length, as head + per_um x length,
# and each fet's drain junction and overlap capacitance per um of width, which the tables do
# not hold, for a 5 um finger with the diffusion of a single finger at |VDS| 0.9 V
proc linamp::kit_constants {work} {
    variable devices
    set text "* res_high_po_0p69 at two lengths, and drain capacitance of each fet\n[header tt]\n"
    append text "V1 a 0 1\nX1 a 0 0 sky130_fd_pr__res_high_po_0p69 L=5 mult=1\n"
    append text "V2 b 0 1\nX2 b 0 0 sky130_fd_pr__res_high_po_0p69 L=40 mult=1\n"
    append text "Vdd vdd 0 1.8\nVn gn 0 0.6\nVp gp 0 1.2\nVm m 0 0.9\n"
    set lines ".control\nset num_threads=1\nop\nlet r_short = 1 / abs(i(v1))\nprint r_short\n"
    append lines "let r_long = 1 / abs(i(v2))\nprint r_long\n"
    foreach device $devices {
        set length [expr {$device eq "pfet_01v8_lvt" ? 0.35 : 0.5}]
        set pins [expr {[string match p* $device] ? "m gp vdd vdd" : "m gn 0 0"}]
        append text "X$device $pins sky130_fd_pr__$device W=5 L=$length nf=1 ad=1.45 as=1.45\
            pd=10.58 ps=10.58 mult=1 m=1\n"
        set instance "@m.x$device.msky130_fd_pr__$device"
        append lines "let drain_$device = (${instance}\[capbd\] + ${instance}\[cgdo\]) / 5\n"
        append lines "print drain_$device\n"
    }
    append text $lines ".endc\n.end\n"
    return [kit_constants_from [dict get [run_decks [list kit $text] $work] kit]]
}

proc linamp::kit_constants_from {run} {
    variable devices
    set names {r_short r_long}
    foreach device $devices {
        lappend names drain_$device
    }
    set values [printed $run $names]
    set per_um [expr {([dict get $values r_long] - [dict get $values r_short]) / 35.0}]
    set head [expr {[dict get $values r_short] - 5 * $per_um}]
    set drain {}
    foreach device $devices {
        dict set drain $device [dict get $values drain_$device]
    }
    return [list [list $head $per_um] $drain]
}

# Deck contents

proc linamp::instance {sizes name} {
    set device [dict get $sizes $name device]
    set path [dict get {out_p xback.xop out_n xback.xon ab_n xback.xan ab_p xback.xap} $name]
    return "@m.$path.msky130_fd_pr__$device"
}

proc linamp::level_tag {level} {
    return [string map {. p} $level]
}

proc linamp::output_fields {sizes tables corner} {
    variable drive_step
    set lines {}
    foreach level {0.3 0.9 1.5} {
        set tag [level_tag $level]
        lappend lines "alter vlevel dc = $level" "op" \
            "let gm2_$tag = [instance $sizes out_p]\[gm\] + [instance $sizes out_n]\[gm\]" \
            "let ip_$tag = abs([instance $sizes out_p]\[id\])" \
            "let in_$tag = abs([instance $sizes out_n]\[id\])" \
            "let gmab_$tag = [instance $sizes ab_n]\[gm\] + [instance $sizes ab_p]\[gm\]" \
            "let iabn_$tag = abs([instance $sizes ab_n]\[id\])" \
            "let iabp_$tag = abs([instance $sizes ab_p]\[id\])" \
            "let gp_$tag = v(gp)" "let gn_$tag = v(gn)" "let out_$tag = v(out)" \
            "let supply_$tag = -i(vdd)"
        foreach name {gm2 ip in gmab iabn iabp gp gn out supply} {
            lappend lines "print ${name}_$tag"
        }
    }
    return [list @levels@ [join $lines \n] @drive_step@ $drive_step \
        @drive@ [format %.3f [quiet_gate $sizes $tables $corner]] \
        @drive_max@ [format %.3f [gate_top $sizes $tables $corner]]]
}

proc linamp::output_names {} {
    set names {short_supply}
    foreach level {0.3 0.9 1.5} {
        foreach name {gm2 ip in gmab iabn iabp gp gn out supply} {
            lappend names ${name}_[level_tag $level]
        }
    }
    return $names
}

# gp at the quiescent current, to start the operating point
proc linamp::quiet_gate {sizes tables corner} {
    variable vdd
    set out_p [dict get $sizes out_p]
    return [expr {$vdd - [vgs $tables $corner [dict get $out_p device] [dict get $out_p l] \
        [quiescent_design $sizes] [width $out_p]]}]
}

# The highest gp the summing stage can hold, the top source's and cascode's saturation
# voltages below VDD: where the loop drives the gates with the output shorted to VDD
proc linamp::gate_top {sizes tables corner} {
    variable vdd
    set branch [branch_design $sizes]
    return [expr {$vdd - [sat $sizes $tables $corner top_source $branch] \
        - [sat $sizes $tables $corner casc_p $branch]}]
}

proc linamp::sat {sizes tables corner name current} {
    set entry [dict get $sizes $name]
    return [vdsat $tables $corner [dict get $entry device] [dict get $entry l] $current [width $entry]]
}

# Design currents in A, from the finger counts at the bias current
proc linamp::finger_current {sizes} {
    return [expr {[dict get $sizes bias_p_diode current_ua] * 1e-6 / [dict get $sizes bias_p_diode nf]}]
}

proc linamp::quiescent_design {sizes} {
    set loop [expr {[dict get $sizes loop_n_source nf] * [finger_current $sizes]}]
    return [expr {$loop * [width [dict get $sizes out_p]] / [width [dict get $sizes loop_p_out]]}]
}

proc linamp::tail_design {sizes} {
    return [expr {[dict get $sizes tail_p nf] * [finger_current $sizes]}]
}

proc linamp::branch_design {sizes} {
    return [expr {[dict get $sizes top_source nf] * [finger_current $sizes]}]
}

proc linamp::offset_fields {sizes tables corner} {
    variable samples
    variable vdd
    set copies {}
    set zero {}
    set step {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend copies "Xf$k vdd 0 inp cm vbp vbn vcp vcn vref vbt vbp_ab vbn_ab gp$k gn$k l$k l$k m$k m$k linamp_front" \
            "Vgp$k gp$k gp 0" "Vgn$k gn gn$k 0"
        lappend zero "let zero_$k = i(vgp$k) - i(vgn$k)" "print zero_$k"
        lappend step "let step_$k = i(vgp$k) - i(vgn$k)" "print step_$k"
    }
    set out_n [dict get $sizes out_n]
    set gn [vgs $tables $corner [dict get $out_n device] [dict get $out_n l] \
        [quiescent_design $sizes] [width $out_n]]
    return [list @samples@ $samples @copies@ [join $copies \n] @zero@ [join $zero \n] \
        @step@ [join $step \n] @gp@ [format %.3f [quiet_gate $sizes $tables $corner]] \
        @gn@ [format %.3f $gn]]
}

proc linamp::jobs {sizes half tables} {
    variable corners
    variable sweep_step
    set jobs {}
    foreach corner [dict keys $corners] {
        lappend jobs input_$corner [deck input.sp $corner $sizes [list @step@ $sweep_step]]
        lappend jobs half_input_$corner [deck input.sp $corner $half [list @step@ $sweep_step]]
        lappend jobs output_$corner [deck output.sp $corner $sizes \
            [output_fields $sizes $tables $corner]]
        lappend jobs half_$corner [deck output.sp $corner $half \
            [output_fields $half $tables $corner]]
        lappend jobs offset_$corner [deck offset.sp $corner $sizes \
            [offset_fields $sizes $tables $corner] 1]
    }
    return $jobs
}

# Input stage from the tables

# The tail divides between the pfet pair (both gates at vcm) and the switch (gate at vref)
# where their |VGS| meet; the switch's share is mirrored 1:1 into the nfet pair
proc linamp::input_gm {sizes tables corner tail vref vcm} {
    set pair [dict get $sizes input_p]
    set switch [dict get $sizes switch]
    dict with pair {}
    set low [expr {min($vcm, $vref)}]
    set high 1.8
    for {set i 0} {$i < 60} {incr i} {
        set node [expr {($low + $high) / 2}]
        set pair_current [expr {2 * [width $pair] * [density_at_vgs $tables $corner $device $l [expr {$node - $vcm}]] * 1e-6}]
        set switch_current [expr {[width $switch] * [density_at_vgs $tables $corner $device $l [expr {$node - $vref}]] * 1e-6}]
        if {$pair_current + $switch_current > $tail} {
            set high $node
        } else {
            set low $node
        }
    }
    set p_current [expr {$tail * $pair_current / ($pair_current + $switch_current)}]
    set n_current [expr {$tail - $p_current}]
    set gm 0.0
    foreach {name current} [list input_p $p_current input_n $n_current] {
        set entry [dict get $sizes $name]
        if {$current > 0} {
            set gm [expr {$gm + [gm $tables $corner [dict get $entry device] [dict get $entry l] \
                [expr {$current / 2}] [width $entry]]}]
        }
    }
    return $gm
}

# Common-mode overlap: the nfet pair needs VGS + VDS,sat of its tail, the pfet pair VSG +
# VSD,sat of its tail below VDD, each with the whole tail. The tables hold VSB = 0, so the
# nfet pair's VGS leaves out the body effect of its source sitting one VDS,sat up.
proc linamp::overlap {sizes tables corner tail} {
    variable vdd
    set half [expr {$tail / 2}]
    set input_n [dict get $sizes input_n]
    set input_p [dict get $sizes input_p]
    set low [expr {[vgs $tables $corner nfet_01v8_lvt [dict get $input_n l] $half [width $input_n]] \
        + [sat $sizes $tables $corner tail_n $tail]}]
    set high [expr {$vdd - [vgs $tables $corner pfet_01v8_lvt [dict get $input_p l] $half [width $input_p]] \
        - [sat $sizes $tables $corner tail_p $tail]}]
    return [list [expr {$high - $low}] $low $high]
}

# Loop model: dominant pole by the formula, then poles and a right-half-plane zero, in Hz

proc linamp::loop_at {model frequency} {
    set magnitude [expr {[dict get $model ugf] / $frequency}]
    set phase [expr {-acos(-1) / 2}]
    set zero [dict get $model zero]
    set magnitude [expr {$magnitude * sqrt(1 + ($frequency / $zero) ** 2)}]
    set phase [expr {$phase - atan($frequency / $zero)}]
    foreach pole [dict get $model poles] {
        set magnitude [expr {$magnitude / sqrt(1 + ($frequency / $pole) ** 2)}]
        set phase [expr {$phase - atan($frequency / $pole)}]
    }
    return [list $magnitude $phase]
}

proc linamp::phase_margin {model} {
    set low 1e3
    set high 1e12
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [loop_at $model $middle] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {180 + [lindex [loop_at $model $low] 1] * 180 / acos(-1)}]
}

proc linamp::closed_loop {model frequency} {
    lassign [loop_at $model $frequency] magnitude phase
    return [expr {$magnitude / sqrt(1 + 2 * $magnitude * cos($phase) + $magnitude ** 2)}]
}

proc linamp::bandwidth {model} {
    set edge [expr {sqrt(0.5)}]
    set low 1e5
    set high $low
    while {[closed_loop $model $high] >= $edge} {
        set low $high
        set high [expr {$high * 1.05}]
        if {$high > 1e12} {
            error "linamp: closed loop never falls 3 dB"
        }
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[closed_loop $model $middle] >= $edge} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Distortion of a DC transfer: the drive moves sinusoidally about the point where the output
# sits at the level, with the amplitude that gives the wanted fundamental. Gives {thd_dbc
# fundamental}, or {{} reached} where no amplitude within the sweep gives the fundamental.
proc linamp::transfer_thd {rows level amplitude} {
    lassign [uniform $rows] xs ys
    set start [lindex $xs 0]
    set step [expr {([lindex $xs end] - $start) / ([llength $xs] - 1)}]
    set centre ""
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set a [lindex $ys $i]
        set b [lindex $ys $i+1]
        if {($a - $level) * ($b - $level) <= 0 && $a != $b} {
            set centre [expr {[lindex $xs $i] + $step * ($level - $a) / ($b - $a)}]
            break
        }
    }
    if {$centre eq ""} {
        return [list {} 0.0]
    }
    set reach [expr {min($centre - $start, [lindex $xs end] - $centre) * 0.999}]
    set most [lindex [harmonics $xs $ys $centre $reach] 0]
    if {$most < $amplitude} {
        return [list {} $most]
    }
    set low 0.0
    set high $reach
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [harmonics $xs $ys $centre $middle] 0] < $amplitude} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set spectrum [harmonics $xs $ys $centre $high]
    set fundamental [lindex $spectrum 0]
    set power 0.0
    foreach value [lrange $spectrum 1 end] {
        set power [expr {$power + $value ** 2}]
    }
    return [list [expr {10 * log10($power) - 20 * log10($fundamental)}] $fundamental]
}

# The transfer on an even grid of its drive, which must rise along the sweep
proc linamp::uniform {rows} {
    set xs [lmap row $rows {lindex $row 0}]
    set ys [lmap row $rows {lindex $row 1}]
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs $i-1]} {
            error "linamp: the drive does not rise along the transfer at [lindex $xs $i]"
        }
    }
    set start [lindex $xs 0]
    set step [expr {([lindex $xs end] - $start) / ($count - 1)}]
    set grid {}
    set values {}
    set k 0
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$start + $i * $step}]
        while {$k < $count - 2 && [lindex $xs $k+1] < $x} {
            incr k
        }
        set t [expr {($x - [lindex $xs $k]) / ([lindex $xs $k+1] - [lindex $xs $k])}]
        lappend grid $x
        lappend values [expr {[lindex $ys $k] + $t * ([lindex $ys $k+1] - [lindex $ys $k])}]
    }
    return [list $grid $values]
}

# The summing stage feeds both Miller arrays, and the sum of their charges follows its signal
# current, so the stage's drive is the mean of the two gate voltages
proc linamp::gate_transfer {run file} {
    set rows [columns $run $file {v(out) v(gn)}]
    return [lmap row $rows {
        lassign $row gp out gn
        list [expr {($gp + $gn) / 2}] $out
    }]
}

# Amplitudes of harmonics 1 to 10 of the output for a drive of centre + swing sin(theta)
proc linamp::harmonics {xs ys centre swing} {
    set points 256
    set start [lindex $xs 0]
    set step [expr {([lindex $xs end] - $start) / ([llength $xs] - 1)}]
    set last [expr {[llength $xs] - 2}]
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        set x [expr {$centre + $swing * sin(2 * acos(-1) * $n / $points)}]
        set index [expr {min($last, max(0, int(($x - $start) / $step)))}]
        set t [expr {($x - [lindex $xs $index]) / $step}]
        lappend samples [expr {[lindex $ys $index] + $t * ([lindex $ys $index+1] - [lindex $ys $index])}]
    }
    set spectrum {}
    for {set k 1} {$k <= 10} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach y $samples {
            set angle [expr {2 * acos(-1) * $k * $n / $points}]
            set re [expr {$re + $y * cos($angle)}]
            set im [expr {$im + $y * sin($angle)}]
            incr n
        }
        lappend spectrum [expr {2.0 / $points * hypot($re, $im)}]
    }
    return $spectrum
}

# Prediction at one corner

proc linamp::miller_total {sizes corner} {
    lassign [cap_card $corner] ca dw
    set miller [dict get $sizes miller]
    set units [expr {[dict get $miller rows] * [dict get $miller columns]}]
    return [expr {[dict get $miller count] * $units * $ca * ([dict get $miller unit] + $dw) ** 2}]
}

# Capacitance at the output gates from the tables, at each output device's current
proc linamp::gate_cap {sizes tables corner ip in} {
    set total 0.0
    foreach {name current} [list out_p $ip out_n $in] {
        set entry [dict get $sizes $name]
        set total [expr {$total + [cgg $tables $corner [dict get $entry device] [dict get $entry l] \
            $current [width $entry]]}]
    }
    return $total
}

proc linamp::node_pole {sizes tables corner name current cap_names {gate_copies 1}} {
    variable drain_cap
    set entry [dict get $sizes $name]
    dict with entry {}
    set cap [expr {$gate_copies * [cgg $tables $corner $device $l $current [width $entry]]}]
    foreach other $cap_names {
        set entry [dict get $sizes $other]
        set cap [expr {$cap + [dict get $drain_cap [dict get $entry device]] * [width $entry]}]
    }
    return [expr {[gm $tables $corner $device $l $current [width $entry]] / (2 * acos(-1) * $cap)}]
}

# The folding nodes and the summing mirror's gate, the least of the three
proc linamp::folding_pole {sizes tables corner branch tail} {
    set mirror_current [expr {$branch + $tail / 2}]
    set top [node_pole $sizes $tables $corner casc_p $branch {input_n top_source track_p casc_p}]
    set bottom [node_pole $sizes $tables $corner casc_n $branch {input_p mirror_n casc_n}]
    set mirror [node_pole $sizes $tables $corner mirror_n $mirror_current {casc_n float_n float_p} 2]
    return [expr {min($top, $bottom, $mirror)}]
}

proc linamp::loop_model {gm gm2 cc c1 fold gmab} {
    variable load
    variable cload
    set gl [expr {1 / $load}]
    set two_pi [expr {2 * acos(-1)}]
    set ugf [expr {$gm * $gm2 / ($two_pi * ($cc * ($gm2 + $gl) + $gl * $c1))}]
    set output_pole [expr {($gm2 + $gl) * $cc / ($two_pi * ($c1 * $cload + $cc * ($c1 + $cload)))}]
    set gate_pole [expr {$gmab / ($two_pi * $c1)}]
    return [dict create ugf $ugf zero [expr {$gm2 / ($two_pi * $cc)}] \
        poles [list $output_pole $fold $gate_pole] output_pole $output_pole gate_pole $gate_pole]
}

proc linamp::offset_sigma {run} {
    variable samples
    set names {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend names zero_$k step_$k
    }
    set values [printed $run $names]
    set offsets {}
    for {set k 1} {$k <= $samples} {incr k} {
        set zero [dict get $values zero_$k]
        set slope [expr {([dict get $values step_$k] - $zero) / 1e-3}]
        if {$slope == 0} {
            error "linamp: [dict get $run folder]: copy $k does not respond to its input"
        }
        lappend offsets [expr {-$zero / $slope}]
    }
    set mean [expr {[tcl::mathop::+ {*}$offsets] / $samples}]
    set sum 0.0
    foreach value $offsets {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list [expr {sqrt($sum / ($samples - 1))}] $mean]
}

# Least branch current over 0.4 V to 1.4 V input, left and right, each the lesser of its
# top and bottom cascode
proc linamp::branch_least {run} {
    set rows [columns $run branches.txt {i(vtop_left) i(vbottom_left) i(vtop_right) i(vbottom_right) v(out)}]
    set left ""
    set right ""
    foreach row $rows {
        lassign $row vcm top_left bottom_left top_right bottom_right
        if {$vcm < 0.4 - 1e-6 || $vcm > 1.4 + 1e-6} {
            continue
        }
        set l [expr {min($top_left, $bottom_left)}]
        set r [expr {min($top_right, $bottom_right)}]
        if {$left eq "" || $l < $left} { set left $l }
        if {$right eq "" || $r < $right} { set right $r }
    }
    if {$left eq ""} {
        error "linamp: [dict get $run folder]: the sweep holds no point from 0.4 V to 1.4 V"
    }
    return [list $left $right]
}

# The output stage's figures at its three levels; a level the gates cannot reach is marked
proc linamp::output_levels {run} {
    set values [printed $run [output_names]]
    set levels {}
    foreach level {0.3 0.9 1.5} {
        set tag [level_tag $level]
        set entry {}
        foreach name {gm2 ip in gmab gp gn out supply} {
            dict set entry $name [dict get $values ${name}_$tag]
        }
        dict set levels $level $entry
    }
    return [list $levels [dict get $values short_supply]]
}

# Where the follower's output stands at each level of its input, from the sweep
proc linamp::follower_levels {run} {
    set rows [columns $run branches.txt {i(vtop_left) i(vbottom_left) i(vtop_right) i(vbottom_right) v(out)}]
    set levels {}
    foreach level {0.3 0.9 1.5} {
        foreach row $rows {
            if {abs([lindex $row 0] - $level) < 1e-6} {
                dict set levels $level [lindex $row end]
            }
        }
        if {![dict exists $levels $level]} {
            error "linamp: [dict get $run folder]: the sweep has no point at $level V"
        }
    }
    return $levels
}

proc linamp::predict_corner {corner sizes tables budget runs} {
    set p [predict_input $corner $sizes $tables $budget $runs]
    set p [predict_levels $p $sizes $tables $runs]
    set p [predict_figures $p $sizes $tables $budget $runs]
    return [predict_faults $p $budget $runs]
}

# Reference, tails and input Gm at the corner: currents scale with the simulated reference
proc linamp::predict_input {corner sizes tables budget runs} {
    set input [printed [dict get $runs input_$corner] {supply bias vref out_level output_current}]
    set scale [expr {[dict get $input bias] / ([dict get $budget bias_current] * 1e-6)}]
    set tail [expr {[tail_design $sizes] * $scale}]
    set branch [expr {[branch_design $sizes] * $scale}]
    set vref [dict get $input vref]
    set gm {}
    foreach vcm {0.3 0.4 0.9 1.4 1.5} {
        dict set gm $vcm [input_gm $sizes $tables $corner $tail $vref $vcm]
    }
    set scan {}
    for {set vcm 0.4} {$vcm <= 1.4001} {set vcm [expr {$vcm + 0.05}]} {
        lappend scan [input_gm $sizes $tables $corner $tail $vref $vcm]
    }
    return [dict create corner $corner supply [dict get $input supply] bias [dict get $input bias] \
        vref $vref tail $tail branch $branch gm $gm \
        gm_0p4 [dict get $gm 0.4] gm_0p9 [dict get $gm 0.9] gm_1p4 [dict get $gm 1.4] \
        gm_ratio [expr {[tcl::mathfunc::max {*}$scan] / [tcl::mathfunc::min {*}$scan]}] \
        cc [miller_total $sizes $corner] \
        fold_pole [folding_pole $sizes $tables $corner $branch $tail]]
}

# Loop model at each output level, intact and with the output pfet halved. A level counts as
# reached where the follower's output and the output stage's stand within 10 mV of it, as
# the closed-loop bench requires.
proc linamp::predict_levels {p sizes tables runs} {
    variable load
    variable thd_frequency
    set corner [dict get $p corner]
    foreach {kind name sweep kind_sizes} [list intact output input $sizes half half half_input [half_pfet $sizes]] {
        set follower [follower_levels [dict get $runs ${sweep}_$corner]]
        lassign [output_levels [dict get $runs ${name}_$corner]] levels short_supply
        dict set p ${kind}_short_supply $short_supply
        dict for {level entry} $levels {
            set c1 [gate_cap $kind_sizes $tables $corner [dict get $entry ip] [dict get $entry in]]
            set model [loop_model [dict get $p gm $level] [dict get $entry gm2] [dict get $p cc] $c1 \
                [dict get $p fold_pole] [dict get $entry gmab]]
            dict set levels $level model $model
            dict set levels $level c1 $c1
            set reached [expr {abs([dict get $follower $level] - $level) <= 0.01
                && abs([dict get $entry out] - $level) <= 0.01}]
            dict set p ${kind}_out_[level_tag $level] [dict get $follower $level]
            dict set p ${kind}_bw_[level_tag $level] [expr {$reached ? [bandwidth $model] : 0.0}]
        }
        dict set p ${kind}_levels $levels
    }

    set quiet [dict get $p intact_levels 0.9]
    set model [dict get $quiet model]
    set gm2 [dict get $quiet gm2]
    foreach level {0.3 0.9 1.5} {
        dict set p bw_[level_tag $level] [dict get $p intact_bw_[level_tag $level]]
    }
    return [dict merge $p [dict create gm2 $gm2 quiescent [dict get $quiet ip] \
        a2 [expr {$gm2 * $load}] load_factor [expr {$gm2 / ($gm2 + 1 / $load)}] \
        c1 [dict get $quiet c1] ugf [dict get $model ugf] \
        output_pole [dict get $model output_pole] gate_pole [dict get $model gate_pole] \
        zero [dict get $model zero] phase_margin [phase_margin $model] \
        pm_inputs [list [dict get $p gm 0.9] $gm2 [dict get $quiet c1] [dict get $p fold_pole] \
            [dict get $quiet gmab]] \
        loop_gain [expr {20 * log10([lindex [loop_at $model $thd_frequency] 0])}]]]
}

proc linamp::predict_figures {p sizes tables budget runs} {
    set corner [dict get $p corner]
    set quiet [dict get $p intact_levels 0.9]
    lassign [transfer_thd [gate_transfer [dict get $runs output_$corner] transfer.txt] 0.9 \
        [dict get $budget peak_swing]] open
    dict set p thd_open $open
    dict set p thd [expr {$open eq "" ? "" : $open - [dict get $p loop_gain]}]
    dict set p slew [expr {min([dict get $p tail], [dict get $p branch]) / [dict get $p cc] / 1e6}]
    lassign [offset_sigma [dict get $runs offset_$corner]] sigma mean
    dict set p offset $sigma
    dict set p offset_mean $mean
    dict set p area [area $sizes]
    dict set p follower_error [expr {[dict get $p intact_out_0p9] - 0.9}]
    lassign [overlap $sizes $tables $corner [dict get $p tail]] window low high
    dict set p overlap $window
    dict set p overlap_low $low
    dict set p overlap_high $high
    lassign [headroom $sizes $tables $corner [dict get $quiet ip] [dict get $quiet in] \
        [dict get $p branch]] left need
    dict set p headroom $left
    dict set p headroom_need $need
    lassign [branch_least [dict get $runs input_$corner]] left right
    dict set p branch_left $left
    dict set p branch_right $right
    return $p
}

# Planted faults: the halved pfet from its own runs, one Miller array open as half the
# capacitance in the loop model, and the shorted output from the output stage with its
# gates at the top of their range
proc linamp::predict_faults {p budget runs} {
    variable thd_frequency
    set corner [dict get $p corner]
    set swing [dict get $budget peak_swing]
    set half [dict get $p half_levels 0.9]
    set half_loop [expr {20 * log10([lindex [loop_at [dict get $half model] $thd_frequency] 0])}]
    lassign [transfer_thd [gate_transfer [dict get $runs half_$corner] transfer.txt] 0.9 $swing] open
    dict set p half_thd [expr {$open eq "" ? "" : $open - $half_loop}]

    set quiet [dict get $p intact_levels 0.9]
    set open_model [loop_model [dict get $p gm 0.9] [dict get $quiet gm2] [expr {[dict get $p cc] / 2}] \
        [dict get $quiet c1] [dict get $p fold_pole] [dict get $quiet gmab]]
    dict set p miller_open_pm [phase_margin $open_model]

    dict set p short_supply [expr {[dict get $p supply] + [dict get $p intact_short_supply] \
        - [dict get $quiet supply]}]
    lassign [transfer_thd [gate_transfer [dict get $runs output_$corner] transfer_short.txt] 0.9 \
        $swing] open fundamental
    dict set p short_thd $open
    dict set p short_fundamental $fundamental
    return $p
}

proc linamp::predict_all {sizes tables budget runs} {
    variable corners
    set predictions {}
    foreach corner [dict keys $corners] {
        dict set predictions $corner [predict_corner $corner $sizes $tables $budget $runs]
    }
    dict for {corner p} $predictions {
        dict set predictions $corner bias_ratio [expr {[dict get $p bias] / [dict get $predictions tt bias]}]
    }
    return $predictions
}

proc linamp::half_pfet {sizes} {
    set out_p [dict get $sizes out_p]
    return [dict replace $sizes out_p [dict replace $out_p nf [expr {[dict get $out_p nf] / 2}]]]
}

# What VDD leaves the class-AB pair beside the output devices' VGS at the quiescent point,
# against the larger saturation voltage of the pair at half the branch
proc linamp::headroom {sizes tables corner ip in branch} {
    variable vdd
    set out_p [dict get $sizes out_p]
    set out_n [dict get $sizes out_n]
    set left [expr {$vdd - [vgs $tables $corner [dict get $out_p device] [dict get $out_p l] $ip [width $out_p]] \
        - [vgs $tables $corner [dict get $out_n device] [dict get $out_n l] $in [width $out_n]]}]
    set need [expr {max([sat $sizes $tables $corner ab_n [expr {$branch / 2}]], \
        [sat $sizes $tables $corner ab_p [expr {$branch / 2}]])}]
    return [list $left $need]
}

# Area estimate: a fet finger takes (w + 1.0 um)(l + 0.65 um), which gives pair_pl_in's
# 138.5 um2 from its 20 fingers; matched groups add four dummy fingers, a MIM unit takes
# (unit + 3.56 um) squared as in mim_miller, and wiring and rings add 30 %
proc linamp::area {sizes} {
    set matched {input_p input_n mirror_n}
    set total 0.0
    dict for {name entry} $sizes {
        dict with entry {}
        if {[string match *fet* $device]} {
            set fingers [expr {$nf + ($name in $matched ? 4 : 0)}]
            set total [expr {$total + $count * $fingers * ($w + 1.0) * ($l + 0.65)}]
        } elseif {$device eq "cap_mim_m3_1"} {
            set total [expr {$total + $count * $rows * $columns * ($unit + 3.56) ** 2}]
        } else {
            set total [expr {$total + $count * (($segments + 2) * 1.17 + 2.5) * ($length + 4)}]
        }
    }
    return [expr {1.3 * $total}]
}

# Rows and verdicts

# The worst corner of a row: the least value under a lower bound, the greatest under an upper
# one; a missing figure is worst of all. Ties keep the first corner given.
proc linamp::worst {values op} {
    set pick ""
    dict for {corner value} $values {
        if {$value eq ""} {
            return [list $corner ""]
        }
        if {$pick eq "" || ($op eq ">=" && $value < [lindex $pick 1])
                || ($op eq "<=" && $value > [lindex $pick 1])} {
            set pick [list $corner $value]
        }
    }
    return $pick
}

proc linamp::meets {value op bar} {
    if {$value eq ""} {
        return 0
    }
    switch -- $op {
        >= { return [expr {$value >= $bar}] }
        <= { return [expr {$value <= $bar}] }
        between { return [expr {$value >= [lindex $bar 0] && $value <= [lindex $bar 1]}] }
    }
    return 1
}

# key label unit scale format op bar scope (all or tt) and where the bar comes from
proc linamp::row_list {budget limits} {
    return [list \
        [list supply "supply current at 0.9 V" mA 1e3 %.3f <= [dict get $limits quiescent_current max] all "spec quiescent_current; budget [dict get $budget supply_current] mA"] \
        [list bias_ratio "bias reference over tt" "" 1 %.3f between [list [dict get $budget bias_low_ratio] [expr {2 - [dict get $budget bias_low_ratio]}]] all budget] \
        [list bias "bias reference" uA 1e6 %.2f info "" all "budget [dict get $budget bias_current] uA"] \
        [list quiescent "output quiescent current" uA 1e6 %.0f info "" all "budget [dict get $budget output_quiescent] uA"] \
        [list gm_0p4 "input Gm at 0.4 V" mS 1e3 %.3f >= [dict get $budget input_gm] tt budget] \
        [list gm_0p9 "input Gm at 0.9 V" mS 1e3 %.3f >= [dict get $budget input_gm] tt budget] \
        [list gm_1p4 "input Gm at 1.4 V" mS 1e3 %.3f >= [dict get $budget input_gm] tt budget] \
        [list gm_ratio "Gm max over min, 0.4 V to 1.4 V" "" 1 %.3f <= [dict get $budget gm_ratio_max] all budget] \
        [list gm2 "gm2 = gm_on + gm_op" mS 1e3 %.2f >= [dict get $budget gm2] tt budget] \
        [list a2 "A2 = gm2 / G_L" "" 1 %.2f info "" all "budget 1.5"] \
        [list load_factor "load factor gm2 / (gm2 + G_L)" "" 1 %.3f info "" all "budget 0.6"] \
        [list c1 "C1 at the output gates" pF 1e12 %.3f info "" all "plan about 0.5"] \
        [list cc "Miller capacitance, both arrays" pF 1e12 %.3f info "" all "budget 2 x [dict get $budget miller_each]"] \
        [list ugf "UGF by the formula" MHz 1e-6 %.1f >= [dict get $budget ugf_min] all "budget; [dict get $budget ugf_target] at tt"] \
        [list output_pole "output pole" MHz 1e-6 %.0f info "" all "pole splitting"] \
        [list fold_pole "folding-node poles, least" MHz 1e-6 %.0f >= [dict get $budget pole_min] all budget] \
        [list gate_pole "output-gate pole" MHz 1e-6 %.0f >= [dict get $budget pole_min] all budget] \
        [list zero "Miller zero (right half plane)" MHz 1e-6 %.0f info "" all ""] \
        [list phase_margin "phase margin" deg 1 %.1f >= [dict get $limits phase_margin min] all "spec; [dict get $budget phase_margin_target] target"] \
        [list bw_0p3 "closed-loop bandwidth at 0.3 V" MHz 1e-6 %.1f >= [dict get $limits bandwidth min] all spec] \
        [list bw_0p9 "closed-loop bandwidth at 0.9 V" MHz 1e-6 %.1f >= [dict get $limits bandwidth min] all spec] \
        [list bw_1p5 "closed-loop bandwidth at 1.5 V" MHz 1e-6 %.1f >= [dict get $limits bandwidth min] all spec] \
        [list loop_gain "loop gain at 5 MHz" dB 1 %.1f >= [dict get $budget loop_gain_min] all "budget; [dict get $budget loop_gain_target] at tt"] \
        [list thd_open "output stage open-loop THD" dBc 1 %.1f info "" all ""] \
        [list thd "THD at 5 MHz, 1 Vpp" dBc 1 %.1f <= [dict get $budget thd_before_layout] all "before layout; spec [dict get $limits thd max]"] \
        [list slew "slew rate" V/us 1 %.1f >= [dict get $limits slew_rate min] all "spec, stretch; budget [dict get $budget slew_target]"] \
        [list offset "offset sigma, 30 samples" mV 1e3 %.3f <= [dict get $limits offset_sigma max] all "spec; [dict get $budget offset_target] target"] \
        [list follower_error "follower OUT - INP at 0.9 V" mV 1e3 %.1f info "" all "ngspice sweep"] \
        [list area "area estimate" um2 1 %.0f <= [dict get $limits area max] all "spec; budget [dict get $budget area_target]"] \
        [list overlap "input common-mode overlap" mV 1e3 %.0f >= [dict get $budget overlap_min] all budget] \
        [list headroom "output-stage headroom" V 1 %.3f >=need "" all "class-AB pair VDS,sat"] \
        [list branch_left "least left branch, 0.4 V to 1.4 V" uA 1e6 %.1f >= [dict get $budget branch_min] all "budget; ngspice sweep"] \
        [list branch_right "least right branch, 0.4 V to 1.4 V" uA 1e6 %.1f >= [dict get $budget branch_min] all "budget; ngspice sweep"]]
}

proc linamp::scaled {value scale} {
    return [expr {$value eq "" ? "" : $value * $scale}]
}

proc linamp::cell {value scale format} {
    if {$value eq ""} {
        return "none"
    }
    return [format $format [expr {$value * $scale}]]
}

proc linamp::bar_text {op bar scale format scope} {
    switch -- $op {
        info { return "" }
        between { return "[lindex $bar 0] to [lindex $bar 1]" }
        >=need { return ">= VDS,sat" }
    }
    set text "$op [format %g $bar]"
    if {$scope eq "tt"} {
        append text " at tt"
    }
    return $text
}

# One line per row: the value at each corner, '!' on a miss, the worst corner and the verdict
proc linamp::report_rows {rows predictions} {
    variable corners
    set lines {}
    set misses {}
    lappend lines [format "%-36s %-5s %-13s %9s %9s %9s %9s %9s %17s  %s" row unit bar \
        {*}[dict keys $corners] worst verdict]
    foreach row $rows {
        lassign $row key label unit scale format op bar scope source
        set cells {}
        set values {}
        set missed {}
        foreach corner [dict keys $corners] {
            set p [dict get $predictions $corner]
            set value [dict get $p $key]
            dict set values $corner $value
            set judged [expr {$op ni {info} && ($scope eq "all" || $corner eq "tt")}]
            set limit [expr {$op eq ">=need" ? [dict get $p headroom_need] * $scale : $bar}]
            set test [expr {$op eq ">=need" ? ">=" : $op}]
            set ok [expr {!$judged || [meets [scaled $value $scale] $test $limit]}]
            set text [cell $value $scale $format]
            if {!$ok} {
                append text !
                lappend missed "$corner [cell $value $scale $format]"
            }
            lappend cells $text
        }
        set worst ""
        if {$op ni {info between >=need}} {
            lassign [worst $values $op] corner value
            set worst "[cell $value $scale $format] $corner"
        } elseif {$op eq ">=need"} {
            lassign [worst [dict map {corner value} $values {
                expr {$value - [dict get $predictions $corner headroom_need]}
            }] >=] corner
            set worst "[cell [dict get $values $corner] $scale $format] $corner"
        }
        if {$op eq "info"} {
            set verdict "-"
        } elseif {[llength $missed]} {
            set verdict "MISS at [join $missed {, }]"
            lappend misses "$label: [join $missed {, }] $unit against [bar_text $op $bar $scale $format $scope]"
        } else {
            set verdict met
        }
        lappend lines [format "%-36s %-5s %-13s %9s %9s %9s %9s %9s %17s  %s" $label $unit \
            [bar_text $op $bar $scale $format $scope] {*}$cells $worst $verdict]
    }
    return [list $lines $misses]
}

# The planted faults: each row it must fail, its figure at each corner, and whether it fails
proc linamp::fault_rows {predictions limits} {
    variable corners
    set bw [dict get $limits bandwidth min]
    set pm [dict get $limits phase_margin min]
    set thd [dict get $limits thd max]
    set supply [dict get $limits quiescent_current max]
    set list [list \
        [list "output pfet halved" "bandwidth at 0.3 V" half_bw_0p3 MHz 1e-6 %.1f >= $bw] \
        [list "output pfet halved" "bandwidth at 0.9 V" half_bw_0p9 MHz 1e-6 %.1f >= $bw] \
        [list "output pfet halved" "bandwidth at 1.5 V" half_bw_1p5 MHz 1e-6 %.1f >= $bw] \
        [list "output pfet halved" "thd" half_thd dBc 1 %.1f <= $thd] \
        [list "one Miller array open" "phase_margin" miller_open_pm deg 1 %.1f >= $pm] \
        [list "output shorted to VDD" "quiescent_current" short_supply mA 1e3 %.2f <= $supply] \
        [list "output shorted to VDD" "thd" short_thd dBc 1 %.1f <= $thd]]
    set lines {}
    set passes {}
    lappend lines [format "%-22s %-18s %-5s %9s %9s %9s %9s %9s  %s" fault "row it must fail" unit \
        {*}[dict keys $corners] verdict]
    foreach fault $list {
        lassign $fault name row key unit scale format op bar
        set cells {}
        set failing {}
        foreach corner [dict keys $corners] {
            set p [dict get $predictions $corner]
            set value [dict get $p $key]
            if {$value eq "" && $key eq "short_thd"} {
                set text "no fund."
            } else {
                set text [cell $value $scale $format]
            }
            if {![meets [scaled $value $scale] $op $bar]} {
                lappend failing $corner
                append text !
            }
            lappend cells $text
        }
        if {[llength $failing]} {
            set verdict "fails at [join $failing {, }]"
        } else {
            set verdict "passes at every corner: not caught"
            lappend passes "$name, $row"
        }
        lappend lines [format "%-22s %-18s %-5s %9s %9s %9s %9s %9s  %s" $name $row $unit {*}$cells $verdict]
    }
    return [list $lines $passes]
}

proc linamp::report {sizes budget limits predictions} {
    variable command
    lassign [report_rows [row_list $budget $limits] $predictions] lines misses
    lassign [fault_rows $predictions $limits] fault_lines passes
    set text [list "# Generated by sizing/linamp.tcl ($command); '!' marks a miss" ""]
    lappend text "Budget rows at the five corners" {*}$lines "" \
        "Planted faults ('!' marks the row failing, as it must)" {*}$fault_lines ""
    set tt [dict get $predictions tt]
    lappend text [format "Miller arrays: 2 x %s units of %s um, %s pF each at tt" \
        [expr {[dict get $sizes miller rows] * [dict get $sizes miller columns]}] \
        [dict get $sizes miller unit] [dict get $sizes miller value_pf]]
    lappend text [format "Bias resistor: %s segments of %s um of res_high_po_0p69, %s ohm at tt" \
        [dict get $sizes bias_res segments] [dict get $sizes bias_res length] [dict get $sizes bias_res value_ohm]]
    lappend text [format "Reference divider: %s segments of %s um, tap %s from VSS, vref %.3f V at tt" \
        [dict get $sizes ref_ladder segments] [dict get $sizes ref_ladder length] \
        [dict get $sizes ref_ladder tap] [dict get $tt vref]]
    lappend text "" "Misses: [llength $misses]" {*}[lmap miss $misses {string cat "  " $miss}]
    lappend text "Faults not caught: [llength $passes]" {*}[lmap pass $passes {string cat "  " $pass}]
    return [join $text \n]
}

proc linamp::main {arguments} {
    global env
    variable root
    variable drain_cap
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "linamp: PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    set options [dict create \
        -tables [file join $root sizing tables] \
        -budget [file join $root sizing linamp_budget.txt] \
        -limits [file join $root signoff linamp.limits.toml] \
        -sizes [file join $root blocks linamp sizes.tcl] \
        -prediction [file join $root sizing linamp_prediction.txt] \
        -work [file join $root build sizing]]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "linamp: unknown option '$key'; known: [join [dict keys $options] {, }]"
        }
        dict set options $key [file normalize $value]
    }
    set start [clock milliseconds]
    set budget [read_budget [dict get $options -budget]]
    set limits [read_limits [dict get $options -limits]]
    set tables [load_tables [dict get $options -tables]]
    set work [dict get $options -work]
    file mkdir $work

    # sizes from the tables, then the reference and the loops set on operating points
    lassign [kit_constants $work] resistor drain_cap
    set sizes [size_all $budget $tables $resistor [cap_card tt]]
    dict set sizes bias_res [calibrate_bias $sizes $budget $resistor $work]
    set spread [bias_spread $sizes $work]
    set low [expr {[tcl::mathfunc::min {*}[dict values $spread]] / [dict get $spread tt]}]
    set sizes [dict merge $sizes [size_summing $budget $tables $low]]
    dict set sizes branch_sink [source $budget n [expr {[branch_design $sizes] * 1e6}]]
    set sizes [calibrate_quiescent $sizes $budget $tables $work]

    # corner runs, Miller arrays and prediction
    set runs [run_decks [jobs $sizes [half_pfet $sizes] $tables] $work]
    set predictions [predict_all $sizes $tables $budget $runs]
    set sizes [choose_miller $sizes $budget $predictions]
    set predictions [predict_all $sizes $tables $budget $runs]
    write_sizes $sizes [dict get $options -sizes]

    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [report $sizes $budget $limits $predictions]
    set path [dict get $options -prediction]
    set handle [open $path.tmp w]
    puts $handle $text
    close $handle
    file rename -force $path.tmp $path
    puts $text
    puts [format "linamp: sized and predicted in %.1f s" $seconds]
    return $predictions
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {linamp::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
