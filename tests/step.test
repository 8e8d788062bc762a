# linamp step and crosscheck benches

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root sizing linamp.tcl]
source [file join $root benches linamp transform.tcl]

set work [tcltest::temporaryDirectory]
set pi [expr {acos(-1)}]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A run folder of written texts (TARGET TEXT)
proc run_folder {name texts} {
    global work
    set folder [file join $work runs $name]
    file delete -force $folder
    file mkdir $folder
    foreach {target text} $texts {
        write_file [file join $folder $target] $text
    }
    return $folder
}

# A post script as signoff runs it: exit status, standard output and standard error
proc post {script folder} {
    global env root work
    if {$folder eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    set errors [file join $work post_errors.txt]
    set channel [open |[list tclsh [file join $root benches linamp $script] 2> $errors] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    unset -nocomplain env(SIGNOFF_DIR)
    return [list $status [string trim $output] [string trim [read_file $errors]]]
}

# The figures of a run that passed, each name with its values; a failed run gives its message
proc figures {result} {
    lassign $result status output errors
    if {$status != 0} {
        return "exit $status: $errors"
    }
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            return "unread line '$line'"
        }
        dict lappend values $name $value
    }
    return $values
}

# Each figure against its expected values, within a tolerance
proc near {values expected tolerance} {
    if {[catch {dict size $values}]} {
        return $values
    }
    set wrong {}
    foreach {name want} $expected {
        if {![dict exists $values $name]} {
            lappend wrong "$name missing"
            continue
        }
        set got [dict get $values $name]
        if {[llength $got] != [llength $want]} {
            lappend wrong "$name: $got, expected $want"
            continue
        }
        foreach one $got other $want {
            if {abs($one - $other) > $tolerance} {
                lappend wrong "$name: $got, expected $want"
                break
            }
        }
    }
    return [expr {[llength $wrong] ? $wrong : "ok"}]
}

# Limits of a project row of signoff/linamp.toml
proc row_limits {name} {
    global root
    set text [read_file [file join $root signoff linamp.toml]]
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp -line "^name = \"$name\"$" $block]} {
            continue
        }
        set limits {}
        foreach bound {min max} {
            if {[regexp -line "^$bound = (\\S+)$" $block -> value]} {
                dict set limits $bound $value
            }
        }
        return $limits
    }
    error "row_limits: no row $name in signoff/linamp.toml"
}

proc holds {value limits} {
    if {[dict exists $limits min] && $value < [dict get $limits min]} {
        return 0
    }
    if {[dict exists $limits max] && $value > [dict get $limits max]} {
        return 0
    }
    return 1
}

# Two-pole responses

# Unit step of wn^2 / (s^2 + 2 zeta wn s + wn^2), zeta below 1
proc two_pole_step {zeta wn t} {
    set damped [expr {$wn * sqrt(1 - $zeta ** 2)}]
    return [expr {1 - exp(-$zeta * $wn * $t) * (cos($damped * $t) \
        + $zeta / sqrt(1 - $zeta ** 2) * sin($damped * $t))}]
}

proc two_pole_overshoot {zeta} {
    global pi
    return [expr {100 * exp(-$pi * $zeta / sqrt(1 - $zeta ** 2))}]
}

proc two_pole_zeta {overshoot_pct} {
    global pi
    set log [expr {log($overshoot_pct / 100.0)}]
    return [expr {-$log / sqrt($pi ** 2 + $log ** 2)}]
}

# 10 % to 90 % rise by bisection on the closed form; the first 10 % crossing lies before the
# first peak at pi / wd
proc two_pole_rise {zeta wn} {
    global pi
    set peak [expr {$pi / ($wn * sqrt(1 - $zeta ** 2))}]
    set times {}
    foreach level {0.1 0.9} {
        set low 0.0
        set high $peak
        for {set n 0} {$n < 200} {incr n} {
            set middle [expr {($low + $high) / 2}]
            if {[two_pole_step $zeta $wn $middle] < $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend times $low
    }
    return [expr {[lindex $times 1] - [lindex $times 0]}]
}

# Closed loop as frequency, real and imaginary part, 40 points a decade
proc two_pole_rows {zeta fn {low 100} {high 10e9} {gain 1.0}} {
    global pi
    set wn [expr {2 * $pi * $fn}]
    set rows {}
    set count [expr {int(round(40 * log10($high / $low)))}]
    for {set k 0} {$k <= $count} {incr k} {
        set w [expr {2 * $pi * $low * 10 ** ($k / 40.0)}]
        set real [expr {$wn ** 2 - $w ** 2}]
        set imaginary [expr {2 * $zeta * $wn * $w}]
        set size [expr {$real ** 2 + $imaginary ** 2}]
        lappend rows [list [expr {$w / (2 * $pi)}] [expr {$gain * $wn ** 2 * $real / $size}] \
            [expr {-$gain * $wn ** 2 * $imaginary / $size}]]
    }
    return $rows
}

# As wrdata writes them: the closed loop, or the loop gain wn^2 / (s (s + 2 zeta wn)) whose
# follower closes to the same two poles, in dB and degrees
proc polar_text {zeta fn kind} {
    global pi
    set wn [expr {2 * $pi * $fn}]
    set lines [list " frequency        mag              phase"]
    for {set k 0} {$k <= 320} {incr k} {
        set f [expr {100 * 10 ** ($k / 40.0)}]
        set w [expr {2 * $pi * $f}]
        if {$kind eq "loop"} {
            set magnitude [expr {$wn ** 2 / ($w * hypot($w, 2 * $zeta * $wn))}]
            set phase [expr {-90.0 - atan2($w, 2 * $zeta * $wn) * 180 / $pi}]
        } else {
            set magnitude [expr {$wn ** 2 / hypot($wn ** 2 - $w ** 2, 2 * $zeta * $wn * $w)}]
            set phase [expr {-atan2(2 * $zeta * $wn * $w, $wn ** 2 - $w ** 2) * 180 / $pi}]
        }
        lappend lines [format " %.9e  %.9e  %.9e" $f [expr {20 * log10($magnitude)}] $phase]
    }
    return [join $lines \n]\n
}

# Samples as wrdata writes them, from a waveform script of the printed t
proc wave_text {stop step body} {
    set lines [list " time             v(out)"]
    set count [expr {int(round($stop / $step))}]
    set waveform [list t $body]
    for {set n 0} {$n <= $count} {incr n} {
        set t [format %.9e [expr {$n * $step}]]
        lappend lines [format " %s  %.9e" $t [apply $waveform $t]]
    }
    return [join $lines \n]\n
}

# The 20 mV step at 20 ns from 0.89 V, held to 320 ns
proc small_text {zeta wn} {
    return [wave_text 320e-9 1e-11 [format {
        expr {$t <= 20e-9 ? 0.89 : 0.89 + 0.02 * [two_pole_step %s %s [expr {$t - 20e-9}]]}
    } $zeta $wn]]
}

# 0.4 V to 1.4 V at 100 ns and back at 500 ns, each edge at its own slew in V/us
proc large_text {rising falling} {
    return [wave_text 900e-9 5e-11 [format {
        set up [expr {%s * 1e6}]
        set down [expr {%s * 1e6}]
        if {$t <= 100e-9} {
            return 0.4
        } elseif {$t <= 500e-9} {
            return [expr {min(1.4, 0.4 + $up * ($t - 100e-9))}]
        }
        return [expr {max(0.4, 1.4 - $down * ($t - 500e-9))}]
    } $rising $falling]]
}

# Steps to 0.42 V at 100 ns and to 0.62 V at 1000 ns, each settling in 5 ns, with a 500 MHz
# ripple of the given peak-to-peak in mV through the hold and OUT offset by 3 mV
proc held_text {first second} {
    return [wave_text 1600e-9 5e-11 [format {
        global pi
        set offset 0.003
        if {$t <= 100e-9} {
            return [expr {0.4 + $offset}]
        } elseif {$t <= 700e-9} {
            set s [expr {$t - 100e-9}]
            return [expr {0.42 + $offset - 0.02 * exp(-$s / 5e-9) + %s * 0.5e-3 * sin(2 * $pi * 500e6 * $s)}]
        } elseif {$t <= 1000e-9} {
            return [expr {0.6 + $offset}]
        }
        set s [expr {$t - 1000e-9}]
        return [expr {0.62 + $offset - 0.02 * exp(-$s / 5e-9) + %s * 0.5e-3 * sin(2 * $pi * 500e6 * $s)}]
    } $first $second]]
}

set wn [expr {2 * $pi * 200e6}]
set small_good [small_text 0.5 $wn]
set large_good [large_text 50 80]
set held_good [held_text 0.6 0.4]

proc step_files {{small ""} {large ""} {held ""}} {
    global small_good large_good held_good
    foreach name {small large held} {
        if {[set $name] eq ""} {
            set $name [set ${name}_good]
        }
    }
    return [list small_step.txt $small large_step.txt $large held_steps.txt $held]
}

# Sine integral

test step-sine-integral "Si at known values, each side of the series' and asymptote's ranges, and odd" -body {
    set wrong {}
    foreach {x want} {
        0.5 0.4931074180430667 1 0.9460830703671830 4 1.758203138949053 10 1.658347594218874
        100 1.562225466889056 1000 1.570233121968771 -1 -0.9460830703671830
    } {
        set got [transform::sine_integral $x]
        if {abs($got - $want) > 1e-12} {
            lappend wrong "Si($x) = $got, expected $want"
        }
    }
    foreach edge {4 40} {
        set below [transform::sine_integral [expr {$edge - 1e-9}]]
        set above [transform::sine_integral [expr {$edge + 1e-9}]]
        set slope [expr {2e-9 * sin($edge) / $edge}]
        if {abs($above - $below - $slope) > 1e-12} {
            lappend wrong "Si jumps by [expr {$above - $below - $slope}] at $edge"
        }
    }
    set wrong
} -result {}

# The transform on known two-pole responses

test step-transform-two-pole "the transform of two-pole responses gives their closed-form overshoot within 0.01 points, rise within 0.1 % and final value within 1e-5" -body {
    set wrong {}
    foreach {zeta fn gain} {0.5 200e6 1.0 0.3 100e6 1.0 0.7 300e6 0.98} {
        set figures [transform::implied_step [two_pole_rows $zeta $fn 100 10e9 $gain] 300e-9 100e-9]
        set overshoot [two_pole_overshoot $zeta]
        set rise [two_pole_rise $zeta [expr {2 * $pi * $fn}]]
        if {abs([dict get $figures overshoot_pct] - $overshoot) > 0.01} {
            lappend wrong "zeta $zeta: overshoot [dict get $figures overshoot_pct], expected $overshoot"
        }
        if {abs([dict get $figures rise_s] / $rise - 1) > 1e-3} {
            lappend wrong "zeta $zeta: rise [dict get $figures rise_s], expected $rise"
        }
        if {abs([dict get $figures final] - $gain) > 1e-5} {
            lappend wrong "zeta $zeta: final [dict get $figures final], expected $gain"
        }
    }
    set wrong
} -result {}

test step-transform-loop "T / (1 + T) of the loop gain wn^2 / (s (s + 2 zeta wn)) transforms to the two-pole step" -body {
    set path [file join $work loop_two_pole.txt]
    write_file $path [polar_text 0.5 200e6 loop]
    set closed [transform::closed_from_loop [linamp::read_table $path {mag phase}] loop]
    set figures [transform::implied_step $closed 300e-9 100e-9]
    list [expr {abs([dict get $figures overshoot_pct] - [two_pole_overshoot 0.5]) <= 0.01}] \
        [expr {abs([dict get $figures rise_s] / [two_pole_rise 0.5 $wn] - 1) <= 1e-3}]
} -result {1 1}

test step-transform-dc "a sweep that starts above the response's bandwidth fails the DC check" -body {
    refusal {transform::implied_step [two_pole_rows 0.5 200e6 2e9 10e9] 300e-9 100e-9}
} -match glob -result {transform::implied_step: the transform reaches * against the DC gain *}

test step-transform-top "a sweep that stops at 300 MHz fails the check on the response above it" -body {
    refusal {transform::implied_step [two_pole_rows 0.5 200e6 100 300e6] 300e-9 100e-9}
} -match glob -result {transform::implied_step: the response above * Hz may move the 10 % crossing by *}

test step-transform-garbled "a response row with a word or a descending frequency fails" -body {
    set rows [two_pole_rows 0.5 200e6]
    list [refusal {transform::step_response [lreplace $rows 5 5 {1e3 nan 0}] {1e-9}}] \
        [refusal {transform::step_response [lreplace $rows 5 5 {10 1 0}] {1e-9}}]
} -match glob -result {{transform::step_response: row 6: 'nan' is not a number} {transform::step_response: 10.0 follows *; the sweep must ascend}}

# Crosscheck on made-up runs. The loop and closed-loop files are a two-pole loop at
# zeta 0.5 and 200 MHz, whose step overshoots by 16.30 %; the transient is a two-pole step
# whose zeta sets its overshoot a given number of points away and whose wn sets the rise
# ratio.

proc crosscheck_case {name points ratio} {
    global pi wn
    set overshoot [expr {[two_pole_overshoot 0.5] + $points}]
    set zeta [two_pole_zeta $overshoot]
    set step_wn [expr {$ratio * $wn * [two_pole_rise $zeta 1.0] / [two_pole_rise 0.5 1.0]}]
    set folder [run_folder crosscheck_$name [list loop_0p9.txt [polar_text 0.5 200e6 loop] \
        closed_0p9.txt [polar_text 0.5 200e6 closed] small_step.txt [small_text $zeta $step_wn]]]
    set values [figures [post post_crosscheck.tcl $folder]]
    set check [near $values [list overshoot_step_pct $overshoot overshoot_loop_pct [two_pole_overshoot 0.5] \
        bw_ratio $ratio] 2e-3]
    if {$check ne "ok"} {
        return $check
    }
    return [list pm_agreement [dict get $values pm_agreement] \
        bw_row [holds [dict get $values bw_ratio] [row_limits crosscheck_bandwidth]] \
        pm_row [holds [dict get $values pm_agreement] [row_limits crosscheck_phase_margin]]]
}

test step-crosscheck-inside-high "overshoot 2.9 points over the implied one agrees; rise ratio 0.89 fails the row" -body {
    crosscheck_case inside_high 2.9 0.89
} -result {pm_agreement 1 bw_row 0 pm_row 1}

test step-crosscheck-inside-low "overshoot 2.9 points under the implied one agrees; rise ratio 1.11 fails the row" -body {
    crosscheck_case inside_low -2.9 1.11
} -result {pm_agreement 1 bw_row 0 pm_row 1}

test step-crosscheck-past-high "overshoot 3.1 points over disagrees; rise ratio 0.91 holds" -body {
    crosscheck_case past_high 3.1 0.91
} -result {pm_agreement 0 bw_row 1 pm_row 0}

test step-crosscheck-past-low "overshoot 3.1 points under disagrees; rise ratio 1.09 holds" -body {
    crosscheck_case past_low -3.1 1.09
} -result {pm_agreement 0 bw_row 1 pm_row 0}

test step-crosscheck-missing "crosscheck: a run without its loop file, or without SIGNOFF_DIR, fails" -body {
    set folder [run_folder crosscheck_missing [list closed_0p9.txt [polar_text 0.5 200e6 closed] \
        small_step.txt $small_good]]
    list [post post_crosscheck.tcl $folder] [post post_crosscheck.tcl ""]
} -match glob -result {{1 {} {post_crosscheck.tcl: linamp::read_table: no readable file */loop_0p9.txt}} {1 {} {post_crosscheck.tcl: SIGNOFF_DIR is not set}}}

test step-crosscheck-garbled "crosscheck: a word in the closed loop, a transient of another vector or an empty one fails" -body {
    set closed [string map {"e+01 " "e+O1 "} [polar_text 0.5 200e6 closed]]
    set loop [polar_text 0.5 200e6 loop]
    set results {}
    foreach {name closed_text step_text} [list \
            word $closed $small_good \
            vector [polar_text 0.5 200e6 closed] [string map {v(out) v(inp)} $small_good] \
            empty [polar_text 0.5 200e6 closed] ""] {
        set folder [run_folder crosscheck_$name [list loop_0p9.txt $loop closed_0p9.txt $closed_text \
            small_step.txt $step_text]]
        lappend results [post post_crosscheck.tcl $folder]
    }
    set results
} -match glob -result {{1 {} {post_crosscheck.tcl: linamp::read_table: *closed_0p9.txt line *: '*e+O1' is not a number}} {1 {} {post_crosscheck.tcl: linamp::read_table: *small_step.txt: vectors 'v(inp)', expected 'v(out)'}} {1 {} {post_crosscheck.tcl: linamp::read_table: *small_step.txt is empty}}}

# Step bench on made-up runs

test step-post-good "step: small step, slew, ripple and hold error of a made-up run against their closed forms" -body {
    near [figures [post post_step.tcl [run_folder step_good [step_files]]]] [list \
        rise_ns [expr {[two_pole_rise 0.5 $wn] * 1e9}] overshoot_pct [two_pole_overshoot 0.5] \
        slew_vus 50 slew_rise_vus 50 slew_fall_vus 80 ripple_mv {0.6 0.4} hold_error_mv {3 3}] 1e-3
} -result ok

test step-slew-orders "step: the slower edge is the slew, rising slower and falling slower" -body {
    set results {}
    foreach {name rising falling} {rising_slower 50 80 falling_slower 80 50} {
        set values [figures [post post_step.tcl [run_folder step_$name [step_files "" [large_text $rising $falling]]]]]
        lappend results $name [format %.4f [dict get $values slew_vus]]
    }
    set results
} -result {rising_slower 50.0000 falling_slower 50.0000}

test step-ripple-limit "step: ripple of 0.99 and 1.01 mV pp printed once a hold, in both orders, and judged by the row" -body {
    set limits [row_limits ripple]
    set results {}
    foreach {name first second} {low_first 0.99 1.01 high_first 1.01 0.99} {
        set values [figures [post post_step.tcl [run_folder step_ripple_$name [step_files "" "" [held_text $first $second]]]]]
        set ripple [dict get $values ripple_mv]
        lappend results $name [lmap value $ripple {format %.4f $value}] [lmap value $ripple {holds $value $limits}]
    }
    set results
} -result {low_first {0.9900 1.0100} {1 0} high_first {1.0100 0.9900} {0 1}}

test step-post-missing "step: a run without one of its three files, or without SIGNOFF_DIR, fails" -body {
    set results {}
    foreach file {small_step.txt large_step.txt held_steps.txt} {
        set folder [run_folder step_missing [step_files]]
        file delete [file join $folder $file]
        lappend results [post post_step.tcl $folder]
    }
    lappend results [post post_step.tcl ""]
} -match glob -result {{1 {} {post_step.tcl: linamp::read_table: no readable file */small_step.txt}} {1 {} {post_step.tcl: linamp::read_table: no readable file */large_step.txt}} {1 {} {post_step.tcl: linamp::read_table: no readable file */held_steps.txt}} {1 {} {post_step.tcl: SIGNOFF_DIR is not set}}}

test step-post-garbled "step: a word in a sample, a run stopped short and an edge that never falls fail" -body {
    set lines [split [string trimright $held_good \n] \n]
    set short [join [lrange $lines 0 30000] \n]\n
    set garbled [string map {" 4.000000000e-01\n" " 4.0000O0000e-01\n"} $large_good]
    list [post post_step.tcl [run_folder step_word [step_files "" $garbled]]] \
        [post post_step.tcl [run_folder step_short [step_files "" "" $short]]] \
        [post post_step.tcl [run_folder step_stuck [step_files "" [large_text 50 0]]]]
} -match glob -result {{1 {} {post_step.tcl: linamp::read_table: *large_step.txt line 2: '4.0000O0000e-01' is not a number}} {1 {} {post_step.tcl: transform::extremes: samples from 0.0 to * s do not cover * to * s}} {1 {} {post_step.tcl: linamp::edge_slew: 20 % of the swing, 0.6 V, is never crossed after 5e-7 s}}}

# Slew at tt against the current that charges the compensation. The rising edge slews on the
# p tail into both compensation capacitors, each tail finger carrying a quarter of the
# reference current. That charge balance is an upper bound: the tail node's capacitance and
# the gm control's hand-over to the n pair take part of the current, and the edge reaches
# 0.56 of it at tt. The window 0.45 to 0.70 fails the bound halved or doubled (0.28, 1.12)
# and the falling edge in the rising one's place (0.86).

set built [catch {exec make -s -C $root linamp 2>@1} make_output]

test step-decks "both decks carry a title line, one ngspice thread, the follower and its load, no models of their own, and the tian bench's probe" -body {
    if {$built} {
        error "make linamp: $make_output"
    }
    set wrong {}
    foreach {bench inn} {step OUT crosscheck INN} {
        set text [read_file [file join $root build benches linamp $bench.spice]]
        if {![regexp "^\\*\\* sch_path: \[^\n\]*/benches/linamp/$bench.sch\n" $text]} {
            lappend wrong "$bench: no title line"
        }
        if {![regexp {\n\.control\nset num_threads=1\n} $text]} {
            lappend wrong "$bench: no single thread"
        }
        if {[regexp -nocase -line {^\s*\.(include|inc|lib)\M.*$} $text line]} {
            lappend wrong "$bench: $line"
        }
        foreach line [list "xdut VDD 0 INP $inn OUT linamp" "Vdd VDD 0 {vdd}" "Vmid MID 0 0.9" \
                "Rload OUT MID 200 m=1" "Cload OUT 0 10p m=1"] {
            if {[string first \n$line\n $text] < 0} {
                lappend wrong "$bench: no '$line'"
            }
        }
    }

    # The probe as the tian bench has it
    set tian [read_file [file join $root build benches linamp tian.spice]]
    set crosscheck [read_file [file join $root build benches linamp crosscheck.spice]]
    foreach name {Vprobe Iprobe} {
        if {![regexp -line "^$name .*$" $tian line] || [string first \n$line\n $crosscheck] < 0} {
            lappend wrong "crosscheck: $name differs from the tian bench's"
        }
    }
    set wrong
} -result {}

proc prediction_reference_ua {} {
    global root
    set text [read_file [file join $root sizing linamp_prediction.txt]]
    if {![regexp -line {^reference current\s+uA\s+(\S+)\s} $text -> value]} {
        error "no reference current row in sizing/linamp_prediction.txt"
    }
    return [linamp::as_number $value "prediction: reference current at tt"]
}

proc tt_step_deck {} {
    global root
    set lines {}
    set inside 0
    foreach line [split [read_file [file join $root build benches linamp step.spice]] \n] {
        if {[regexp -nocase {^\.subckt } $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {!$inside && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    return [join [list "* linamp step bench at tt" [linamp::header tt] ".param vdd=1.8" \
        ".include [file join $root build spice linamp.spice]" {*}$lines] \n]\n
}

test step-slew-charge "the rising slew at tt lies within 0.45 to 0.70 of the p tail's current over both compensation capacitors, and below the falling slew" -body {
    if {$built} {
        error "make linamp: $make_output"
    }
    source [file join $root blocks linamp sizes.tcl]
    set tail_ua [expr {[dict get $sizes tail_p nf] * [prediction_reference_ua] / 4.0}]
    set capacitance_pf [expr {[dict get $sizes comp_top value_pf] + [dict get $sizes comp_bottom value_pf]}]
    set bound [expr {$tail_ua / $capacitance_pf}]

    set runs [linamp::run_decks [list step [tt_step_deck]] [file join $work tt]]
    set values [figures [post post_step.tcl [dict get $runs step folder]]]
    set rising [dict get $values slew_rise_vus]
    set falling [dict get $values slew_fall_vus]
    set ratio [expr {$rising / $bound}]
    puts [format "slew at tt: tail %.1f uA, compensation %.3f pF, bound %.2f V/us; rising %.2f V/us (%.3f of it), falling %.2f V/us (%.3f)" \
        $tail_ua $capacitance_pf $bound $rising $ratio $falling [expr {$falling / $bound}]]
    list [expr {$ratio >= 0.45 && $ratio <= 0.70}] [expr {$falling > $rising}] [format %.3f $ratio]
} -match glob -result {1 1 *}

cleanupTests
