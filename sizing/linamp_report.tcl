# linamp prediction report: one line a figure, one column a corner, targets and misses

# The target of a row: op is >=, <=, between, within (|value| <= bar) or info
proc linamp::meets {value op bar} {
    if {$value eq ""} {
        return 0
    }
    switch -- $op {
        >= { return [expr {$value >= $bar}] }
        <= { return [expr {$value <= $bar}] }
        between { return [expr {$value >= [lindex $bar 0] && $value <= [lindex $bar 1]}] }
        within { return [expr {abs($value) <= $bar}] }
        info { return 1 }
    }
    error "linamp: unknown target '$op'"
}

# key label unit scale format op bar corners tagged kind limit. A tagged figure is {tag value}.
# kind is target, stretch (printed, a miss listed apart) or info; limit is the specification's.
proc linamp::row_list {budget limits} {
    set b $budget
    set all {tt ss_hot ss_cold ff_hot ff_cold}
    set spec_bw "[format %g [dict get $limits bandwidth min]] MHz"
    return [list \
        [list iq_ma "supply current at 0.9 V" mA 1 %.3f <= [dict get $b supply_current] $all 0 target "<= [dict get $limits quiescent_current max] mA"] \
        [list ref_ratio "reference current over tt" "" 1 %.3f between [list [dict get $b bias_ratio_low] [dict get $b bias_ratio_high]] $all 0 target ""] \
        [list ref_ua "reference current" uA 1 %.2f info "" $all 0 info ""] \
        [list signal_margin "least saturation margin, signal path" mV 1e3 %.1f >= [dict get $b saturation_margin] $all 1 target ""] \
        [list bias_margin "least saturation margin, bias-side cascodes" mV 1e3 %.1f info "" $all 1 info ""] \
        [list ugf "UGF at 0.9 V" MHz 1e-6 %.1f info "" $all 0 info ""] \
        [list phase_margin "phase margin at 0.9 V" deg 1 %.1f >= [dict get $b phase_margin] $all 0 target ">= [dict get $limits phase_margin min] deg"] \
        [list gain_margin "gain margin at 0.9 V" dB 1 %.2f info "" $all 0 info ""] \
        [list dc_loop_gain "DC loop gain at 0.9 V" dB 1 %.1f >= [dict get $b dc_loop_gain] $all 0 target ""] \
        [list loop_gain_5m "loop gain at 5 MHz, 0.9 V" dB 1 %.1f info "" $all 0 info ""] \
        [list level_pm "least phase margin, 0.3 V to 1.5 V" deg 1 %.1f >= [dict get $b level_phase_margin] $all 1 target ""] \
        [list level_gm "least gain margin, 0.3 V to 1.5 V" dB 1 %.2f >= [dict get $b level_gain_margin] $all 1 target ""] \
        [list level_crossings "most 0 dB crossings, 0.3 V to 1.5 V" "" 1 %d <= [dict get $b level_crossings] $all 1 target ""] \
        [list bw_0p3 "closed-loop bandwidth at 0.3 V" MHz 1e-6 %.1f >= [dict get $b bandwidth] $all 0 target ">= $spec_bw"] \
        [list bw_0p9 "closed-loop bandwidth at 0.9 V" MHz 1e-6 %.1f >= [dict get $b bandwidth] $all 0 target ">= $spec_bw"] \
        [list bw_1p5 "closed-loop bandwidth at 1.5 V" MHz 1e-6 %.1f >= [dict get $b bandwidth] $all 0 target ">= $spec_bw"] \
        [list out_error_0p3 "OUT - level at 0.3 V" mV 1e3 %.1f within [dict get $b out_error] $all 0 target ""] \
        [list out_error_0p9 "OUT - level at 0.9 V" mV 1e3 %.1f within [dict get $b out_error] $all 0 target ""] \
        [list out_error_1p5 "OUT - level at 1.5 V" mV 1e3 %.1f within [dict get $b out_error] $all 0 target ""] \
        [list peaking "closed-loop peaking, most of the levels" dB 1 %.2f <= 3.0 $all 1 target ""] \
        [list thd "THD at 5 MHz, 1 Vpp, bench rules" dBc 1 %.1f <= [dict get $b thd] $all 0 target "<= [dict get $limits thd max] dBc"] \
        [list residual "residual past ten harmonics" dBc 1 %.1f <= [dict get $b residual] $all 0 target ""] \
        [list fund "fundamental, OUT over input" dB 1 %.3f info "" $all 0 info ""] \
        [list held_thd_raw "THD, pairs held at 0.9 V common mode" dBc 1 %.1f info "" $all 0 info ""] \
        [list held_cost "THD cost of the common-mode swing" dB 1 %.2f <= [dict get $b held_cost] $all 0 target ""] \
        [list offset_sigma "offset sigma, 30 samples" mV 1 %.3f <= [dict get $b offset_sigma] {tt ss_cold} 0 target "<= [dict get $limits offset_sigma max] mV"] \
        [list offset_mean "offset mean, 30 samples" mV 1 %.3f info "" {tt ss_cold} 0 info ""] \
        [list slew_rise "slew rate, rising edge" V/us 1 %.1f >= [dict get $limits slew_rate min] $all 0 stretch ""] \
        [list slew_fall "slew rate, falling edge" V/us 1 %.1f >= [dict get $limits slew_rate min] $all 0 stretch ""]]
}

proc linamp::cell {value scale format} {
    if {$value eq ""} {
        return "none"
    }
    if {$format eq "%d"} {
        return [format %d [expr {round($value * $scale)}]]
    }
    return [format $format [expr {$value * $scale}]]
}

proc linamp::bar_text {op bar} {
    switch -- $op {
        info { return "" }
        between { return "[lindex $bar 0] to [lindex $bar 1]" }
        within { return "within [format %g $bar]" }
    }
    return "$op [format %g $bar]"
}

# One line a row: each corner's figure ('!' on a miss, '-' where the row is not run), the worst
# corner and the verdict; misses and stretch misses are collected with their figures
proc linamp::report_rows {rows predictions} {
    set corners [dict keys $predictions]
    set heading [format "%-42s %-5s %-12s %-13s" row unit target limit]
    foreach corner $corners {
        append heading [format " %9s" $corner]
    }
    set lines [list "$heading  worst"]
    set misses {}
    set stretch {}
    foreach row $rows {
        lassign $row key label unit scale format op bar judged tagged kind limit
        set line [format "%-42s %-5s %-12s %-13s" $label $unit [bar_text $op $bar] $limit]
        set values {}
        set missed {}
        foreach corner $corners {
            if {$corner ni $judged} {
                append line [format " %9s" -]
                continue
            }
            set value [dict get $predictions $corner $key]
            set tag ""
            if {$tagged} {
                lassign $value tag value
            }
            set text [cell $value $scale $format]
            if {$kind ne "info" && ![meets [expr {$value eq "" ? "" : $value * $scale}] $op $bar]} {
                append text !
                lappend missed [string trimright "$corner [cell $value $scale $format] $tag"]
            }
            append line [format " %9s" $text]
            dict set values $corner [list $value $tag]
        }
        set worst ""
        if {$op in {>= <= within} && [dict size $values]} {
            set plain [dict map {corner entry} $values {
                set value [lindex $entry 0]
                expr {$op eq "within" && $value ne "" ? abs($value) : $value}
            }]
            lassign [worst $plain [expr {$op eq "within" ? "<=" : $op}]] corner
            lassign [dict get $values $corner] value tag
            set worst [string trimright "[cell $value $scale $format] $corner $tag"]
        } elseif {$tagged} {
            set worst [join [lmap {corner entry} $values {string cat $corner " " [lindex $entry 1]}] ", "]
        }
        append line "  $worst"
        lappend lines [string trimright $line]
        if {[llength $missed]} {
            set entry "$label: [join $missed {, }] $unit against [bar_text $op $bar]"
            if {$kind eq "stretch"} {
                lappend stretch $entry
            } else {
                lappend misses $entry
            }
        }
    }
    return [list $lines $misses $stretch]
}

# The planted faults, each a [[fault]] entry that must fail one specification row: the
# figures that row judges at each corner, and whether any of them fails it
proc linamp::fault_rows {predictions limits} {
    set bw [dict get $limits bandwidth min]
    set thd [dict get $limits thd max]
    set list [list \
        [list pfet_half_bandwidth "output pfet halved" spec:bandwidth [list \
            [list "bandwidth at 0.3 V" half_bw_0p3 MHz 1e-6 %.1f >= $bw] \
            [list "bandwidth at 0.9 V" half_bw_0p9 MHz 1e-6 %.1f >= $bw] \
            [list "bandwidth at 1.5 V" half_bw_1p5 MHz 1e-6 %.1f >= $bw] \
            [list "OUT - 1.5 V" half_out_error_1p5 mV 1e3 %.1f info ""]]] \
        [list pfet_half_thd "output pfet halved" spec:thd [list [list thd half_thd dBc 1 %.1f <= $thd]]] \
        [list miller_open_phase_margin "top array open" spec:phase_margin [list \
            [list "phase margin" open_pm deg 1 %.1f >= [dict get $limits phase_margin min]]]] \
        [list out_short_current "output shorted to VDD" spec:quiescent_current [list \
            [list "supply current" short_iq mA 1 %.2f <= [dict get $limits quiescent_current max]]]] \
        [list out_short_thd "output shorted to VDD" spec:thd [list \
            [list thd short_thd dBc 1 %.1f <= $thd] [list fundamental short_fund dB 1 %.1f info ""]]]]
    set corners [dict keys $predictions]
    set heading [format "%-26s %-22s %-5s" fault figure unit]
    foreach corner $corners {
        append heading [format " %9s" $corner]
    }
    set lines [list $heading]
    set passes {}
    foreach fault $list {
        lassign $fault name what row figures
        set failing {}
        foreach figure $figures {
            lassign $figure label key unit scale format op bar
            set line [format "%-26s %-22s %-5s" $name $label $unit]
            foreach corner $corners {
                set value [dict get $predictions $corner $key]
                set text [cell $value $scale $format]
                if {$op ne "info" && ![meets [expr {$value eq "" ? "" : $value * $scale}] $op $bar]} {
                    lappend failing "$corner ($label)"
                    append text !
                }
                append line [format " %9s" $text]
            }
            lappend lines $line
        }
        if {[llength $failing]} {
            lappend lines "  $what: $row fails at [join $failing {, }]"
        } else {
            lappend lines "  $what: $row passes at every corner, so the fault is not caught"
            lappend passes "$name ($what): $row"
        }
    }
    return [list $lines $passes]
}

proc linamp::report {sizes budget limits predictions area command} {
    lassign [report_rows [row_list $budget $limits] $predictions] lines misses stretch
    lassign [fault_rows $predictions $limits] fault_lines passes
    set text [list "# Generated by sizing/linamp.tcl ($command); '!' marks a miss" "" \
        "Every figure is a transistor-level ngspice run of the whole amplifier, a follower into" \
        "200 ohm to 0.9 V and 10 pF, with the kit's MIM and res_high_po devices." ""]
    lappend text "Figures at the five corners" {*}$lines ""
    lappend text [format "Area estimate: %.0f um2 (devices and routing %.0f um2, MIM arrays %.0f um2 placed over them), target <= %g um2, limit <= %g um2%s" \
        [dict get $area area] [dict get $area devices] [dict get $area mim] [dict get $budget area] \
        [dict get $limits area max] [expr {[dict get $area area] > [dict get $budget area] ? " !" : ""}]] ""
    if {[dict get $area area] > [dict get $budget area]} {
        lappend misses [format "area estimate: %.0f um2 against <= %g" [dict get $area area] [dict get $budget area]]
    }
    lappend text "Planted faults ('!' marks a figure failing its row, as one must)" {*}$fault_lines ""
    foreach {name label} {ref_res "Reference resistor" damper_res "Damper resistor"} {
        set entry [dict get $sizes $name]
        lappend text [format "%s: %d segments of %s um of %s, %s ohm at tt" $label \
            [dict get $entry segments] [dict get $entry length] [dict get $entry device] [dict get $entry value_ohm]]
    }
    foreach {name label} {comp_top "Top compensation (OUT to fr)" comp_bottom "Bottom compensation (OUT to br)" \
            damper_cap "Damper capacitor" casc_n_cap "n cascode gate line to VSS" ref_cap "gm control reference to VSS"} {
        set entry [dict get $sizes $name]
        lappend text [format "%s: %d unit of %s um, %s pF at tt" $label [dict get $entry units] \
            [dict get $entry unit] [dict get $entry value_pf]]
    }
    lappend text "" "Misses: [llength $misses]" {*}[lmap miss $misses {string cat "  " $miss}]
    lappend text "Stretch misses: [llength $stretch]" {*}[lmap miss $stretch {string cat "  " $miss}]
    lappend text "Faults not caught: [llength $passes]" {*}[lmap pass $passes {string cat "  " $pass}]
    return [join $text \n]
}
