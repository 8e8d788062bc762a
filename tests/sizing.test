# linamp sizing: worst-corner picks, verdicts, refused inputs, the THD and loop arithmetic, and
# the tt prediction against a hand calculation and a separate operating point

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root sizing linamp.tcl]

set work [tcltest::temporaryDirectory]
set cases [file join $root tests cases sizing]
set budget_file [file join $root sizing linamp_budget.txt]
set limits_file [file join $root signoff linamp.limits.toml]
set tables_folder [file join $root sizing tables]
set prediction_file [file join $root sizing linamp_prediction.txt]
set sizes_file [file join $root blocks linamp sizes.tcl]

proc copy_lines {from to drop} {
    set handle [open $from]
    set lines [split [read $handle] \n]
    close $handle
    set handle [open $to w]
    foreach line $lines {
        if {![regexp $drop $line]} {
            puts $handle $line
        }
    }
    close $handle
    return $to
}

# The committed tables in a scratch folder, one of them replaced by a case file
proc tables_with {name replacement} {
    global work tables_folder
    set folder [file join $work tables_$name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $tables_folder *.txt] {
        file copy $path $folder
    }
    if {$replacement ne ""} {
        file copy -force $replacement [file join $folder nfet_01v8_lvt_ss_cold.txt]
    }
    return $folder
}

# Worst corner

test sizing-worst-lower-first "under a lower bound the least value is worst, given first" -body {
    linamp::worst {tt 41 ss_cold 39 ff_hot 45} >=
} -result {ss_cold 39}

test sizing-worst-lower-second "under a lower bound the least value is worst, given last" -body {
    linamp::worst {tt 39 ss_cold 41 ff_hot 45} >=
} -result {tt 39}

test sizing-worst-upper-first "under an upper bound the greatest value is worst, given first" -body {
    linamp::worst {tt -38 ss_cold -44 ff_hot -41} <=
} -result {tt -38}

test sizing-worst-upper-second "under an upper bound the greatest value is worst, given last" -body {
    linamp::worst {tt -44 ss_cold -41 ff_hot -38} <=
} -result {ff_hot -38}

test sizing-worst-missing "a corner without a figure is worst of all" -body {
    linamp::worst {tt 60 ss_cold {} ff_hot 10} >=
} -result {ss_cold {}}

# Verdicts each side of a bar

test sizing-meets-edges "a value on the bar meets it and one just past it does not" -body {
    list [linamp::meets 40.0 >= 40] [linamp::meets 39.999 >= 40] \
        [linamp::meets -40.0 <= -40] [linamp::meets -39.999 <= -40] \
        [linamp::meets 0.7399 between {0.74 1.26}] [linamp::meets 1.2601 between {0.74 1.26}] \
        [linamp::meets 1.0 between {0.74 1.26}] [linamp::meets "" >= 40]
} -result {1 0 1 0 0 0 1 0}

test sizing-report-miss "a miss at one corner is printed with its figure, never dropped" -body {
    set rows [list [list bw "closed-loop bandwidth" MHz 1e-6 %.1f >= 40 all spec]]
    set predictions {}
    foreach {corner value} {tt 86e6 ss_hot 40.0e6 ss_cold 39.9e6 ff_hot 120e6 ff_cold 118e6} {
        dict set predictions $corner [dict create bw $value]
    }
    lassign [linamp::report_rows $rows $predictions] lines misses
    list [regexp {39\.9!} [lindex $lines 1]] [regexp {40\.0!} [lindex $lines 1]] \
        [regexp {39\.9 ss_cold} [lindex $lines 1]] $misses
} -result {1 0 1 {{closed-loop bandwidth: ss_cold 39.9 MHz against >= 40}}}

# Refused inputs

test sizing-budget-missing "a missing budget file is refused" -body {
    refusal {linamp::read_budget [file join $work no_budget.txt]}
} -match glob -result "linamp: no budget file *no_budget.txt"

test sizing-budget-empty "an empty budget is refused" -body {
    refusal {linamp::read_budget [file join $cases linamp_budget_empty.txt]}
} -match glob -result "linamp: *linamp_budget_empty.txt holds no budget entries"

test sizing-budget-garbled "a budget value that is not a number is refused with its line" -body {
    refusal {linamp::read_budget [file join $cases linamp_budget_garbled.txt]}
} -match glob -result "linamp: *linamp_budget_garbled.txt line 3: '2OO' is not a number"

test sizing-budget-unit "a budget entry in the wrong unit is refused" -body {
    refusal {linamp::read_budget [file join $cases linamp_budget_unit.txt]}
} -match glob -result "linamp: *line 2: tail_current is in uA, not 'mA'"

test sizing-budget-lacking "a budget without one of its entries is refused" -body {
    set path [copy_lines $budget_file [file join $work budget_lacking.txt] {^loop_gain_min }]
    refusal {linamp::read_budget $path}
} -match glob -result "linamp: *budget_lacking.txt lacks loop_gain_min"

test sizing-budget-good "the committed budget reads, with its tail current" -body {
    dict get [linamp::read_budget $budget_file] tail_current
} -result 200.0

test sizing-limits-missing "a missing specification table is refused" -body {
    refusal {linamp::read_limits [file join $work no_limits.toml]}
} -match glob -result "linamp: no specification table *no_limits.toml"

test sizing-limits-garbled "a limit that is not a number is refused with its line" -body {
    refusal {linamp::read_limits [file join $cases linamp_limits_garbled.toml]}
} -match glob -result "linamp: *linamp_limits_garbled.toml line 7: min 'forty' is not a number"

test sizing-limits-short "a specification table without a row that sizing judges is refused" -body {
    refusal {linamp::read_limits [file join $cases linamp_limits_short.toml]}
} -match glob -result "linamp: *linamp_limits_short.toml has no spec row 'phase_margin'"

test sizing-limits-good "the locked specification table reads, with the THD limit" -body {
    dict get [linamp::read_limits $limits_file] thd max
} -result -40.0

test sizing-tables-missing "a missing table folder is refused" -body {
    refusal {linamp::load_tables [file join $work no_tables]}
} -match glob -result "linamp: tables: gmid::load: no table *no_tables/nfet_01v8_tt.txt*"

test sizing-tables-empty "an empty table is refused" -body {
    refusal {linamp::load_tables [tables_with empty [file join $cases linamp_table_empty.txt]]}
} -match glob -result "linamp: tables: gmid::load: *nfet_01v8_lvt_ss_cold.txt is empty"

test sizing-tables-garbled "a table value that is not a number is refused" -body {
    refusal {linamp::load_tables [tables_with garbled [file join $cases linamp_table_garbled.txt]]}
} -match glob -result "linamp: tables: gmid::load: *nfet_01v8_lvt_ss_cold.txt line 4: 'twenty' is not a number"

test sizing-run-garbled "a printed figure that is not a number fails the run's reading" -body {
    set handle [open [file join $cases linamp_run_garbled.txt]]
    set output [read $handle]
    close $handle
    refusal {linamp::printed [list output $output folder garbled] {supply bias}}
} -result "linamp: garbled: 'supply = 9.5e-4mA' holds no number"

test sizing-run-missing "a figure the run did not print fails the run's reading" -body {
    refusal {linamp::printed [list output "bias = 1e-05\n" folder short] {supply bias}}
} -result "linamp: short: no value of supply"

# THD arithmetic on made-up transfers

proc transfer {expression} {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set x [expr {$i * 0.002}]
        lappend rows [list $x [expr $expression]]
    }
    return $rows
}

test sizing-thd-linear "a straight transfer has no distortion and the wanted fundamental" -body {
    lassign [linamp::transfer_thd [transfer {0.9 + ($x - 1)}] 0.9 0.5] thd fundamental
    list [expr {$thd < -100}] [format %.4f $fundamental]
} -result {1 0.5000}

# y = 0.9 + u - 0.1 u^3 for u = A sin t: fundamental A - 0.075 A^3 = 0.5 gives A = 0.509947,
# third harmonic 0.025 A^3 = 0.0033153, so THD = 20 log10(0.0033153 / 0.5) = -43.57 dBc
test sizing-thd-cubic "a cubic transfer gives its third harmonic as worked by hand" -body {
    lassign [linamp::transfer_thd [transfer {0.9 + ($x - 1) - 0.1 * ($x - 1) ** 3}] 0.9 0.5] thd
    format %.2f $thd
} -result -43.57

test sizing-thd-clipped "a transfer clipped on one side still reaches the fundamental, badly distorted" -body {
    lassign [linamp::transfer_thd [transfer {min(0.9 + ($x - 1), 1.0)}] 0.9 0.5] thd fundamental
    list [expr {$thd ne "" && $thd > -20}] [format %.4f $fundamental]
} -result {1 0.5000}

test sizing-thd-boxed "a transfer clipped 0.1 V each side of its level has no THD figure" -body {
    lassign [linamp::transfer_thd [transfer {max(0.8, min(0.9 + ($x - 1), 1.0))}] 0.9 0.5] thd reached
    list $thd [expr {$reached < 0.5}]
} -result {{} 1}

# Loop arithmetic

test sizing-loop-single-pole "a loop with one pole has 90 deg of margin and its UGF as bandwidth" -body {
    set model [dict create ugf 50e6 zero 1e15 poles {1e15}]
    list [format %.2f [linamp::phase_margin $model]] [format %.3f [expr {[linamp::bandwidth $model] / 1e6}]]
} -result {90.00 50.000}

# UGF = Gm gm2 / (2 pi [Cc (gm2 + G_L) + G_L C1]) with Gm 1.6 mS, gm2 7.6 mS, G_L 5 mS,
# Cc 2.4 pF, C1 0.5 pF: 12.16e-6 / (2 pi x 32.74e-15) = 59.11 MHz
test sizing-ugf-formula "the UGF formula gives the plan's numbers as worked by hand" -body {
    set model [linamp::loop_model 1.6e-3 7.6e-3 2.4e-12 0.5e-12 1e15 1]
    format %.2f [expr {[dict get $model ugf] / 1e6}]
} -result 59.11

# Cross-checks at tt on the committed sizes and prediction

proc prediction_value {label} {
    global prediction_file
    if {![file readable $prediction_file]} {
        error "no prediction $prediction_file: run 'make sizing'"
    }
    set handle [open $prediction_file]
    set text [read $handle]
    close $handle
    # the tt column follows the 36-character row name, the unit and the bar
    foreach line [split $text \n] {
        if {[string match "$label *" $line]} {
            set value [string trimright [string trim [string range $line 57 65]] !]
            if {![string is double -strict $value]} {
                error "row '$label' of $prediction_file has '$value' for tt"
            }
            return $value
        }
    }
    error "no row '$label' in $prediction_file"
}

proc committed_sizes {} {
    global sizes_file
    if {![file readable $sizes_file]} {
        error "no sizes $sizes_file: run 'make sizing'"
    }
    set handle [open $sizes_file]
    set first [gets $handle]
    close $handle
    if {![string match "# Generated by sizing/linamp.tcl*" $first]} {
        error "$sizes_file line 1 does not name its generator: '$first'"
    }
    namespace eval ::committed [list source $sizes_file]
    return $::committed::sizes
}

test sizing-sizes-legal "every committed fet fits fet_array's finger range and its device's least L" -body {
    set bad {}
    dict for {name entry} [committed_sizes] {
        dict with entry {}
        if {![string match *fet* $device]} {
            continue
        }
        if {$w < 0.42 || $w > 10 || ![string is integer -strict $nf] || $nf < 1
                || ($device eq "pfet_01v8_lvt" && $l < 0.35) || $l < 0.15} {
            lappend bad "$name: $entry"
        }
        if {$name in {input_p input_n} && $w < 0.63} {
            lappend bad "$name: pair fingers of $w um"
        }
    }
    set bad
} -result {}

# Cc from the sizes and the kit's tt card (2.0 fF/um2, 0.15 um edge growth), then the UGF from
# the tt figures of the prediction, each by hand
test sizing-ugf-tt "the predicted UGF at tt equals the formula worked from the sizes' numbers" -body {
    set miller [dict get [committed_sizes] miller]
    set units [expr {[dict get $miller rows] * [dict get $miller columns]}]
    set cc [expr {[dict get $miller count] * $units * 2.0e-15 * ([dict get $miller unit] + 0.15) ** 2}]
    set gm [expr {[prediction_value "input Gm at 0.9 V"] * 1e-3}]
    set gm2 [expr {[prediction_value "gm2 = gm_on + gm_op"] * 1e-3}]
    set c1 [expr {[prediction_value "C1 at the output gates"] * 1e-12}]
    set gl [expr {1 / 200.0}]
    set ugf [expr {$gm * $gm2 / (2 * acos(-1) * ($cc * ($gm2 + $gl) + $gl * $c1)) / 1e6}]
    set printed_cc [prediction_value "Miller capacitance, both arrays"]
    set printed [prediction_value "UGF by the formula"]
    puts [format "UGF at tt: by hand %.2f MHz (Cc %.3f pF), predicted %s MHz (Cc %s pF)" \
        $ugf [expr {$cc * 1e12}] $printed $printed_cc]
    list [expr {abs($cc * 1e12 / $printed_cc - 1) < 0.002}] [expr {abs($ugf / $printed - 1) < 0.005}]
} -result {1 1}

# A separate operating point of the output stage alone, from its own netlist of the committed
# sizes. OUT is brought to 0.9 V by sweeping gp and reading the crossing, not by the
# prediction deck's feedback source.
proc fet {name pins entry} {
    dict with entry {}
    return "$name $pins sky130_fd_pr__$device W=$w L=$l nf=1 mult=$nf m=$nf"
}

proc ladder {prefix from to entry} {
    set lines {}
    set segments [dict get $entry segments]
    for {set k 1} {$k <= $segments} {incr k} {
        set lower [expr {$k == $segments ? $to : "${prefix}$k"}]
        lappend lines "X$prefix$k $from $lower 0 sky130_fd_pr__res_high_po_0p69 L=[dict get $entry length] mult=1"
        set from $lower
    }
    return $lines
}

proc output_stage_deck {sizes} {
    global env
    set s $sizes
    set lines [list "* output stage alone at tt, written from blocks/linamp/sizes.tcl" \
        ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" ".temp 27" \
        "Vdd vdd 0 1.8" "Vg gp 0 1.4" "Vmid mid 0 0.9" "Rload out mid 200"]
    lappend lines [fet XB1 "vbp vbp vdd vdd" [dict get $s bias_p_diode]] \
        [fet XB2 "vbn vbp bs bs" [dict get $s bias_p_wide]] \
        {*}[ladder RB vdd bs [dict get $s bias_res]] \
        [fet XB3 "vbp vbn 0 0" [dict get $s bias_n_mirror]] \
        [fet XB4 "vbn vbn 0 0" [dict get $s bias_n_diode]] \
        [fet XS1 "su 0 vdd vdd" [dict get $s start_pullup]] \
        [fet XS2 "su vbn 0 0" [dict get $s start_sense]] \
        [fet XS3 "vbp su 0 0" [dict get $s start_kick]] \
        [fet XC1 "vcp vcp vdd vdd" [dict get $s casc_p_gen]] \
        [fet XC2 "vcp vbn 0 0" [dict get $s casc_p_gen_sink]] \
        [fet XC3 "vcn vcn 0 0" [dict get $s casc_n_gen]] \
        [fet XC4 "vcn vbp vdd vdd" [dict get $s casc_n_gen_source]] \
        [fet XT1 "tr vbt vdd vdd" [dict get $s top_ref]] \
        [fet XT2 "vbt vcp tr tr" [dict get $s top_ref_casc]] \
        [fet XT3 "vbt vbn 0 0" [dict get $s top_ref_sink]] \
        [fet XL1 "lp lp vdd vdd" [dict get $s loop_p_out]] \
        [fet XL2 "pab pab lp lp" [dict get $s loop_p_ab]] \
        [fet XL3 "pab vbn 0 0" [dict get $s loop_p_sink]] \
        [fet XL4 "ln ln 0 0" [dict get $s loop_n_out]] \
        [fet XL5 "nab nab ln 0" [dict get $s loop_n_ab]] \
        [fet XL6 "nab vbt vdd vdd" [dict get $s loop_n_source]] \
        [fet XAN "gp nab gn 0" [dict get $s ab_n]] \
        [fet XAP "gn pab gp gp" [dict get $s ab_p]] \
        [fet XOP "out gp vdd vdd" [dict get $s out_p]] \
        [fet XON "out gn 0 0" [dict get $s out_n]] \
        [fet XK1 "gk vbn 0 0" [dict get $s branch_sink]] \
        [fet XK2 "gn vcn gk 0" [dict get $s casc_n]]
    set p "@m.xop.msky130_fd_pr__[dict get $s out_p device]"
    set n "@m.xon.msky130_fd_pr__[dict get $s out_n device]"
    lappend lines ".save v(out) $p\[gm\] $n\[gm\] $p\[id\]" ".dc Vg 1.0 1.7 0.0005" \
        ".control" "set num_threads=1" "run" "set wr_vecnames" "set wr_singlescale" \
        "option numdgt=7" "wrdata output_tt.txt v(out) $p\[gm\] $n\[gm\] $p\[id\]" ".endc" ".end"
    return [join $lines \n]\n
}

test sizing-output-op-tt "gm2 and the quiescent current at tt agree with a separate operating point within 5 %" -body {
    set deck [file join $work output_tt.sp]
    set handle [open $deck w]
    puts -nonewline $handle [output_stage_deck [committed_sizes]]
    close $handle
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b output_tt.sp </dev/null 2>@1} output]
    cd $here
    if {$status || [regexp -line {^\s*(Error|Fatal|ERROR)\M.*$} $output]} {
        error "ngspice failed on $deck: [string range $output end-400 end]"
    }
    set handle [open [file join $work output_tt.txt]]
    set rows [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set found ""
    set before ""
    foreach row $rows {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != 5} {
            error "output_tt.txt: row '$row' holds [llength $fields] values"
        }
        if {$before ne "" && ([lindex $before 1] - 0.9) * ([lindex $fields 1] - 0.9) <= 0} {
            set t [expr {(0.9 - [lindex $before 1]) / ([lindex $fields 1] - [lindex $before 1])}]
            set found [lmap a $before b $fields {expr {$a + $t * ($b - $a)}}]
            break
        }
        set before $fields
    }
    if {$found eq ""} {
        error "the gp sweep never brings OUT through 0.9 V"
    }
    lassign $found gp out gm_p gm_n current
    set gm2 [expr {($gm_p + $gm_n) * 1e3}]
    set quiescent [expr {abs($current) * 1e6}]
    set predicted_gm2 [prediction_value "gm2 = gm_on + gm_op"]
    set predicted_quiescent [prediction_value "output quiescent current"]
    puts [format "tt: gm2 %.2f mS and Iq %.0f uA at gp %.4f V; predicted %s mS and %s uA" \
        $gm2 $quiescent $gp $predicted_gm2 $predicted_quiescent]
    list [expr {abs($gm2 / $predicted_gm2 - 1) < 0.05}] [expr {abs($quiescent / $predicted_quiescent - 1) < 0.05}]
} -result {1 1}

cleanupTests
