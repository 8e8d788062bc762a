# linamp sizing steps: the budget, the specification table, and every device's size

namespace eval linamp {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable budget_units {
        bias_current uA  tail_current uA  top_fixed_current uA  generator_current uA
        loop_current uA  comp_top pF  comp_bottom pF  damper_cap pF  damper_res ohm
        casc_n_cap pF  ref_cap pF  ref_divider kohm
        supply_current mA  bias_ratio_low 1  bias_ratio_high 1  thd dBc  residual dBc
        phase_margin deg  level_phase_margin deg  level_gain_margin dB  level_crossings 1
        bandwidth MHz  out_error mV  dc_loop_gain dB  saturation_margin mV  held_cost dB
        offset_sigma mV  area um2
    }
    variable spec_rows {bandwidth phase_margin quiescent_current thd offset_sigma area slew_rate}

    # Each device by its size entry. A fixed entry gives its fingers; a source gives the budget
    # current it carries and the mirror family it copies, and the sizing counts its fingers.
    #   family p: pfet_01v8_lvt 10/1 on vbp, a quarter of the bias current a finger
    #   family n: nfet_01v8 5/1 on vbn, half of it a finger
    #   family t: pfet_01v8_lvt 10/1 on vbt, whose reference carries the generator current in two
    variable design {
        ref_core            {device nfet_01v8 w 1.6 l 2 nf 1}
        ref_follower        {device nfet_01v8_lvt w 10 l 1 nf 1}
        bias_p_diode        {current bias_current family p}
        bias_p_copy         {current bias_current family p}
        start_pullup        {device pfet_01v8 w 0.42 l 10 nf 1}
        start_sense         {device nfet_01v8 w 5 l 0.5 nf 1}
        start_kick          {device nfet_01v8 w 0.42 l 1 nf 1}
        bias_n_feed         {current bias_current family p}
        bias_n_diode        {current bias_current family n}
        casc_p_gen          {device pfet_01v8_lvt w 9 l 2 nf 3}
        casc_p_gen_sink     {current generator_current family n}
        casc_n_gen          {device nfet_01v8_lvt w 1 l 2 nf 1}
        casc_n_gen_source   {current bias_current family p}
        tail_casc_gen       {device pfet_01v8_lvt w 6.37 l 2 nf 2}
        tail_casc_gen_sink  {current generator_current family n}
        top_ref             {device pfet_01v8_lvt w 10 l 1 nf 2}
        top_ref_casc        {device pfet_01v8_lvt w 4.6 l 0.35 nf 2}
        top_ref_sink        {current generator_current family n}
        loop_p_out          {device pfet_01v8_lvt w 4.76 l 0.5 nf 1}
        loop_p_ab           {device pfet_01v8_lvt w 6.72 l 0.5 nf 2}
        loop_p_sink         {current loop_current family n}
        loop_n_out          {device nfet_01v8 w 1.13 l 0.15 nf 1}
        loop_n_ab           {device nfet_01v8_lvt w 7.76 l 1 nf 1}
        loop_n_source       {current loop_current family t}
        tail_p              {current tail_current family p}
        tail_p_casc         {device pfet_01v8_lvt w 5 l 0.35 nf 96}
        input_p             {device pfet_01v8_lvt w 10 l 0.35 nf 32}
        switch              {device pfet_01v8_lvt w 10 l 0.35 nf 32}
        gm_diode            {device nfet_01v8 w 2.5 l 0.5 nf 20}
        tail_n              {device nfet_01v8 w 2.5 l 0.5 nf 20}
        input_n             {device nfet_01v8_lvt w 5 l 1 nf 16}
        track_n             {device nfet_01v8 w 2.5 l 0.5 nf 5}
        track_p_diode       {device pfet_01v8_lvt w 5 l 0.5 nf 10}
        track_p_casc        {device pfet_01v8_lvt w 5.26 l 0.35 nf 9}
        track_p             {device pfet_01v8_lvt w 5 l 0.5 nf 20}
        top_source          {current top_fixed_current family t}
        casc_p              {device pfet_01v8_lvt w 5 l 0.35 nf 36}
        casc_n              {device nfet_01v8_lvt w 5 l 0.5 nf 3}
        mirror_n            {device nfet_01v8 w 5 l 1 nf 16}
        ab_n                {device nfet_01v8_lvt w 7.76 l 1 nf 4}
        ab_p                {device pfet_01v8_lvt w 6.72 l 0.5 nf 8}
        out_p               {device pfet_01v8_lvt w 6.25 l 0.42 nf 19}
        out_n               {device nfet_01v8 w 1 l 0.15 nf 40}
    }
    variable families {
        p {device pfet_01v8_lvt w 10 l 1 per bias_current fingers 4}
        n {device nfet_01v8 w 5 l 1 per bias_current fingers 2}
        t {device pfet_01v8_lvt w 10 l 1 per generator_current fingers 2}
    }
    # res_high_po classes: the damper's 761 ohm is under two 0.51 um segments of 0p69, the
    # shortest res_ladder draws, so it takes the wider class
    variable ladder_classes {res_high_po_0p69 res_high_po_1p41}
    variable ladder_least 0.51
    variable ladder_most 50.0
    variable mim_least 4.0
    variable mim_most 30.0
}

# Inputs

# The lines of a readable file; what names it in the refusal
proc linamp::file_lines {path what} {
    if {![file readable $path]} {
        error "linamp: no $what $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

proc linamp::read_budget {path} {
    variable budget_units
    variable number
    set lines [file_lines $path "budget file"]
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
    set lines [file_lines $path "specification table"]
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

# Kit constants

# Each res_high_po class at tt as head + per_um x length, from two lengths in one run
proc linamp::resistor_deck {} {
    variable ladder_classes
    set text "* res_high_po classes at two lengths\n[header tt]\n"
    set lines ".control\nset num_threads=1\nop\n"
    set k 0
    foreach class $ladder_classes {
        foreach length {5 40} {
            incr k
            append text "V$k n$k 0 1\nX$k n$k 0 0 sky130_fd_pr__$class L=$length mult=1\n"
            append lines "let r_$k = 1 / abs(i(v$k))\nprint r_$k\n"
        }
    }
    return "$text$lines.endc\n.end\n"
}

proc linamp::resistor_from {output} {
    variable ladder_classes
    set names {}
    for {set k 1} {$k <= 2 * [llength $ladder_classes]} {incr k} {
        lappend names r_$k
    }
    set values [printed $output $names]
    set constants {}
    set k 0
    foreach class $ladder_classes {
        set short [dict get $values r_[incr k]]
        set long [dict get $values r_[incr k]]
        set per_um [expr {($long - $short) / 35.0}]
        set head [expr {$short - 5 * $per_um}]
        if {$per_um <= 0 || $head < 0} {
            error "linamp: $class run gives head $head ohm and $per_um ohm/um"
        }
        dict set constants $class [list $head $per_um]
    }
    return $constants
}

# The kit's MIM card at tt: area capacitance in F/um2 and the edge growth dw in um
proc linamp::cap_card {} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
    if {![file readable $path]} {
        error "linamp: no MIM card $path"
    }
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

# Passives

# The fewest segments of at most 50 um that give the resistance, each at least 0.51 um long,
# which is the shortest that res_ladder draws
proc linamp::ladder_for {resistor class ohms least {extra {}}} {
    variable ladder_least
    variable ladder_most
    lassign [dict get $resistor $class] head per_um
    for {set segments $least} {$segments <= 16} {incr segments} {
        set length [expr {max($ladder_least, ($ohms / $segments - $head) / $per_um)}]
        if {$length <= $ladder_most} {
            set length [format %.2f $length]
            return [dict merge [list device $class segments $segments length $length \
                value_ohm [format %.0f [expr {$segments * ($head + $per_um * $length)}]]] $extra]
        }
    }
    error "linamp: $ohms ohm does not fit 16 segments of $ladder_most um"
}

# Square cap_mim_m3_1 units: C = ca (side + dw)^2 a unit
proc linamp::mim_for {card farads units} {
    variable mim_least
    variable mim_most
    lassign $card ca dw
    set side [format %.2f [expr {sqrt($farads / $units / $ca) - $dw}]]
    if {$side < $mim_least || $side > $mim_most} {
        error "linamp: [format %.3g $farads] F in $units units needs $side um units, outside $mim_least to $mim_most um"
    }
    return [list device cap_mim_m3_1 unit $side units $units \
        value_pf [format %.3f [expr {$units * $ca * ($side + $dw) ** 2 * 1e12}]]]
}

# Devices

proc linamp::fingers {budget family current_key} {
    variable families
    set entry [dict get $families $family]
    set per_finger [expr {[dict get $budget [dict get $entry per]] / double([dict get $entry fingers])}]
    set current [dict get $budget $current_key]
    set count [expr {round($current / $per_finger)}]
    if {$count < 1 || abs($count * $per_finger - $current) > 0.05 * $count * $per_finger} {
        error "linamp: $current_key of $current uA is no whole number of $per_finger uA fingers of family $family"
    }
    return [dict merge [dict remove $entry per fingers] [list nf $count]]
}

# The Vgs/R reference: the core's VGS at the bias current, from its table at tt, over that
# current gives the resistor, in four segments. Simulation then finds the current it sets.
proc linamp::reference_ohms {budget tables} {
    variable design
    set core [dict get $design ref_core]
    set current [expr {[dict get $budget bias_current] * 1e-6}]
    set table [dict get $tables [dict get $core device] tt]
    set density [expr {$current * 1e6 / ([dict get $core w] * [dict get $core nf])}]
    set vgs [dict get [gmid::at_current $table [dict get $core l] $density] vgs]
    return [expr {$vgs / $current}]
}

proc linamp::size_all {budget tables resistor card} {
    variable design
    set sizes {}
    dict for {name rule} $design {
        if {[dict exists $rule current]} {
            dict set sizes $name [fingers $budget [dict get $rule family] [dict get $rule current]]
        } else {
            dict set sizes $name $rule
        }
    }
    dict set sizes ref_res [ladder_for $resistor res_high_po_0p69 [reference_ohms $budget $tables] 4]
    dict set sizes ref_ladder [ladder_for $resistor res_high_po_0p69 \
        [expr {[dict get $budget ref_divider] * 1e3}] 16 {tap 8}]
    dict set sizes damper_res [ladder_for $resistor res_high_po_1p41 [dict get $budget damper_res] 2]
    foreach {name units} {comp_top 1 comp_bottom 1 damper_cap 1 casc_n_cap 1 ref_cap 2} {
        dict set sizes $name [mim_for $card [expr {[dict get $budget $name] * 1e-12}] $units]
    }
    return $sizes
}

proc linamp::write_sizes {sizes path command} {
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts $handle "# Generated by sizing/linamp.tcl ($command); edit the sizing, not this file"
    puts $handle "# w is one finger's width in um and nf the finger count: netlists write nf one-finger"
    puts $handle "# devices (m = nf). Ladders give segments of length um, MIM arrays units of unit um."
    puts $handle "set sizes {"
    foreach name [lsort [dict keys $sizes]] {
        puts $handle "    [list $name [dict get $sizes $name]]"
    }
    puts $handle "}"
    close $handle
    file rename -force $path.tmp $path
}
