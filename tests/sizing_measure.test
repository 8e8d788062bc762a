# linamp measurement library against closed forms and hand values

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root sizing linamp_measure.tcl]

set cases [file join $root tests cases sizing measure]
set pi [expr {acos(-1)}]

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc within_share {value expected share} {
    return [within $value $expected [expr {abs($expected) * $share}]]
}

# Loop of real poles
proc pole_loop {gain poles {start 1e3} {stop 1e10}} {
    global pi
    set steps [expr {round(log10($stop / $start) * 50)}]
    set rows {}
    for {set i 0} {$i <= $steps} {incr i} {
        set f [expr {$start * 10 ** ($i / 50.0)}]
        set mag [expr {20 * log10($gain)}]
        set phase 0.0
        foreach pole $poles {
            set mag [expr {$mag - 10 * log10(1 + ($f / $pole) ** 2)}]
            set phase [expr {$phase - atan($f / $pole) * 180 / $pi}]
        }
        lappend rows [list $f $mag $phase]
    }
    return $rows
}

# Straight line through points
proc piecewise {points x} {
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous x0 y0
        lassign $point x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($x - $x0) / double($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    return [lindex $points end 1]
}

# Made-up piecewise loop
proc broken_loop {mag_points phase_points} {
    set rows {}
    for {set i 0} {$i <= 500} {incr i} {
        set decade [expr {3 + $i / 100.0}]
        lappend rows [list [expr {10 ** $decade}] [piecewise $mag_points $decade] \
            [piecewise $phase_points $decade]]
    }
    return $rows
}

# Closed-loop responses
proc response {mag_of} {
    set rows {}
    for {set i 0} {$i <= 1400} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 200.0)}]
        lappend rows [list $f [apply $mag_of $f]]
    }
    return $rows
}

proc one_pole {pole {gain_db 0.0}} {
    return [response [list f "expr {$gain_db - 10 * log10(1 + (\$f / $pole) ** 2)}"]]
}

# Sum of sine terms, sampled
proc sampled {count periods dc terms} {
    global pi
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set y $dc
        foreach term $terms {
            lassign $term k amplitude phase
            set y [expr {$y + $amplitude * sin(2 * $pi * $k * $periods * $n / $count + $phase)}]
        }
        lappend samples $y
    }
    return $samples
}

proc ramp {low high begin slope {step 0.37e-9} {stop 60e-9}} {
    set rows {}
    set sign [expr {$high > $low ? 1 : -1}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        set v [expr {$low + $sign * $slope * max(0.0, $t - $begin)}]
        set v [expr {$sign > 0 ? min($v, $high) : max($v, $high)}]
        lappend rows [list $t $v]
    }
    return $rows
}

# Crossing found by scanning rows
proc scan_crossing {rows level start rising} {
    set index 0
    foreach row $rows {
        lassign $row t v
        if {$t >= $start && ($rising ? $v >= $level : $v <= $level)} {
            lassign [lindex $rows $index-1] t0 v0
            return [expr {$t0 + ($level - $v0) / ($v - $v0) * ($t - $t0)}]
        }
        incr index
    }
    return ""
}

# Tables

test measure-table-good "a wrdata table reads as rows of numbers, scale first" -body {
    linamp::read_table [file join $cases good.txt] {mag ph}
} -result {{1000.0 60.0 -0.5729576} {1000000.0 39.956786 -84.670951} {100000000.0 -3.982747 -125.7764}}

test measure-table-missing "a missing table fails with its path" -body {
    refusal {linamp::read_table [file join $cases none.txt] {mag ph}}
} -result "linamp::read_table: no readable file [file join $cases none.txt]"

test measure-table-empty "an empty table fails with its path" -body {
    refusal {linamp::read_table [file join $cases empty.txt] {mag ph}}
} -result "linamp::read_table: [file join $cases empty.txt] is empty"

test measure-table-heading "vectors other than those asked for fail" -body {
    refusal {linamp::read_table [file join $cases heading.txt] {mag ph}}
} -result "linamp::read_table: [file join $cases heading.txt]: vectors 'mag phase', expected 'mag ph'"

test measure-table-fewer-vectors "asking for one vector of a table of two fails" -body {
    refusal {linamp::read_table [file join $cases good.txt] {mag}}
} -result "linamp::read_table: [file join $cases good.txt]: vectors 'mag ph', expected 'mag'"

test measure-table-short "a row of two fields fails with its line" -body {
    refusal {linamp::read_table [file join $cases short.txt] {mag ph}}
} -result "linamp::read_table: [file join $cases short.txt] line 3: 2 fields, expected 3"

test measure-table-nan "a nan field fails with its line" -body {
    refusal {linamp::read_table [file join $cases nan.txt] {mag ph}}
} -result "linamp::read_table: [file join $cases nan.txt] line 3: 'nan' is not a number"

test measure-table-inf "an inf field fails with its line" -body {
    refusal {linamp::read_table [file join $cases inf.txt] {mag ph}}
} -result "linamp::read_table: [file join $cases inf.txt] line 4: '-inf' is not a number"

test measure-table-one-row "a table of one row fails" -body {
    refusal {linamp::read_table [file join $cases one_row.txt] {mag ph}}
} -result "linamp::read_table: [file join $cases one_row.txt]: 1 rows, at least 2 needed"

test measure-standalone "the library sources in plain tclsh" -body {
    exec tclsh << "source [file join $root sizing linamp_measure.tcl]; puts \[linamp::sigma {1 3}\]"
} -result {1.4142135623730951 2.0}

# Printed values

set run_text {Circuit: * linamp follower, tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 7
iq_ma = 1.234567e+00
mode = follower
offset_mv = -2.500000e-01
tdelay               =  1.500000e-09
Note: Simulation executed from .control section}

test measure-printed-good "the names asked for, in their order; other lines are passed over" -body {
    linamp::printed $run_text {offset_mv tdelay iq_ma}
} -result {offset_mv -0.25 tdelay 1.5e-9 iq_ma 1.234567}

test measure-printed-missing "a name that was not printed fails" -body {
    refusal {linamp::printed $run_text {iq_ma gain_db}}
} -result "linamp::printed: no value of gain_db"

test measure-printed-twice "a name printed twice fails" -body {
    refusal {linamp::printed "$run_text\niq_ma = 1.3e+00" {iq_ma}}
} -result "linamp::printed: iq_ma printed twice, again at line 9"

test measure-printed-garbled "a value with a unit stuck to it fails" -body {
    refusal {linamp::printed "iq_ma = 1.2e+00mA" {iq_ma}}
} -result "linamp::printed: line 1, iq_ma: '1.2e+00mA' is not a number"

test measure-printed-nan "a nan value fails" -body {
    refusal {linamp::printed "iq_ma = nan" {iq_ma}}
} -result "linamp::printed: line 1, iq_ma: 'nan' is not a number"

# Loop gain

# Two poles: with x = f^2, |T| = 1 is x^2 / (f1^2 f2^2) + x (1/f1^2 + 1/f2^2) + 1 - A0^2 = 0
test measure-loop-two-pole "two poles: UGF and phase margin against the closed form" -body {
    set a0 1000.0
    set f1 100e3
    set f2 150e6
    set qa [expr {1 / ($f1 ** 2 * $f2 ** 2)}]
    set qb [expr {1 / $f1 ** 2 + 1 / $f2 ** 2}]
    set qc [expr {1 - $a0 ** 2}]
    set ugf [expr {sqrt((-$qb + sqrt($qb ** 2 - 4 * $qa * $qc)) / (2 * $qa))}]
    set pm [expr {180 - (atan($ugf / $f1) + atan($ugf / $f2)) * 180 / $pi}]
    set gain_1k [expr {60 - 10 * log10(1 + (1e3 / $f1) ** 2) - 10 * log10(1 + (1e3 / $f2) ** 2)}]
    set gain_5m [expr {60 - 10 * log10(1 + (5e6 / $f1) ** 2) - 10 * log10(1 + (5e6 / $f2) ** 2)}]
    set figures [linamp::loop_figures [pole_loop $a0 [list $f1 $f2]]]
    list [within_share [dict get $figures ugf_hz] $ugf 0.005] \
        [within [dict get $figures pm_deg] $pm 0.2] \
        [dict get $figures crossings] [dict get $figures gain_margin_db] \
        [within [dict get $figures dc_gain_db] $gain_1k 1e-9] \
        [within [dict get $figures loop_gain_at_db] $gain_5m 0.01]
} -result {ok ok 1 {} ok ok}

# Three poles: the phase is -180 deg where f^2 = f1 f2 + f2 f3 + f1 f3
test measure-loop-three-pole "three poles: gain margin against the closed form" -body {
    set poles {100e3 10e6 100e6}
    lassign $poles f1 f2 f3
    set f180 [expr {sqrt($f1 * $f2 + $f2 * $f3 + $f1 * $f3)}]
    set margin [expr {-40.0}]
    foreach pole $poles {
        set margin [expr {$margin + 10 * log10(1 + ($f180 / $pole) ** 2)}]
    }
    set figures [linamp::loop_figures [pole_loop 100.0 $poles]]
    list [within [dict get $figures gain_margin_db] $margin 0.05] [format %.2f $margin]
} -result {ok 20.92}

set three_crossings {{3 40} {6 -11} {7 8} {8 -31}}

test measure-loop-crossings-last "three 0 dB crossings, the least margin at the last" -body {
    set phase {{3 0} {8 -150}}
    set figures [linamp::loop_figures [broken_loop $three_crossings $phase]]
    list [dict get $figures crossings] \
        [within_share [dict get $figures ugf_hz] [expr {10 ** (3 + 120 / 51.0)}] 1e-6] \
        [within [dict get $figures pm_deg] [expr {180 + [piecewise $phase [expr {7 + 8 / 39.0}]]}] 1e-6] \
        [format %.2f [dict get $figures pm_deg]]
} -result {3 ok ok 53.85}

test measure-loop-crossings-first "three 0 dB crossings, the least margin at the first" -body {
    set phase {{3 0} {5.4 -102} {8 -50}}
    set figures [linamp::loop_figures [broken_loop $three_crossings $phase]]
    list [dict get $figures crossings] \
        [within [dict get $figures pm_deg] [expr {180 + [piecewise $phase [expr {3 + 120 / 51.0}]]}] 1e-6] \
        [format %.2f [dict get $figures pm_deg]]
} -result {3 ok 80.00}

test measure-loop-crossing-wrapped "a crossing at -400 deg is taken as -40 deg" -body {
    set figures [linamp::loop_figures [broken_loop {{3 40} {8 -60}} {{3 0} {5 -400} {8 -400}}]]
    format %.6f [dict get $figures pm_deg]
} -result 140.000000

test measure-loop-crossing-past "a crossing at -200 deg is a margin of -20 deg, not 340" -body {
    set figures [linamp::loop_figures [broken_loop {{3 40} {8 -60}} {{3 0} {5 -200} {8 -200}}]]
    format %.6f [dict get $figures pm_deg]
} -result -20.000000

test measure-loop-margin-later "three -180 deg crossings, the least gain margin at the last" -body {
    set phase {{3 0} {5.5 -170} {6 -190} {6.5 -170} {7 -190} {8 -200}}
    set figures [linamp::loop_figures [broken_loop $three_crossings $phase]]
    within [dict get $figures gain_margin_db] [expr {-[piecewise $three_crossings 6.75]}] 1e-6
} -result ok

test measure-loop-margin-first "-180 and -540 deg crossings, the least gain margin at the first" -body {
    set phase {{3 0} {5.5 -170} {6 -190} {8 -560}}
    set figures [linamp::loop_figures [broken_loop $three_crossings $phase]]
    set at_540 [expr {6 + 350 / 185.0}]
    list [within [dict get $figures gain_margin_db] [expr {-[piecewise $three_crossings 5.75]}] 1e-6] \
        [expr {-[piecewise $three_crossings $at_540] > [dict get $figures gain_margin_db]}]
} -result {ok 1}

# From 1e5 to 1e6 Hz the phase passes -180, -540 and -900 deg while the gain rises, so the
# least margin is at -900 deg: 30 - 20 x 890 / 990 dB
test measure-loop-margin-jump "a phase that jumps past -900 deg in one step takes the margin there" -body {
    set rows {{1e3 20 0} {1e4 -1 -10} {1e5 -30 -10} {1e6 -10 -1000} {1e7 -40 -1000}}
    format %.4f [dict get [linamp::loop_figures $rows 1e4] gain_margin_db]
} -result 12.0202

test measure-loop-margin-plus-180 "a phase rising through +180 deg gives no gain margin" -body {
    set figures [linamp::loop_figures [broken_loop {{3 40} {8 -40}} {{3 0} {8 250}}]]
    dict get $figures gain_margin_db
} -result {}

test measure-loop-start-zero "a loop gain that starts at 0 dB fails" -body {
    refusal {linamp::loop_figures [broken_loop {{3 0} {8 -100}} {{3 0} {8 -90}}]}
} -result "linamp::loop_figures: loop gain starts at 0.0 dB, not above 0 dB"

test measure-loop-start-just-above "a loop gain that starts at 0.001 dB is measured" -body {
    format %.3f [dict get [linamp::loop_figures {{1e3 0.001 0} {1e4 -0.001 -10}} 2e3] ugf_hz]
} -result 3162.278

test measure-loop-start-below "a loop gain that starts below 0 dB fails" -body {
    refusal {linamp::loop_figures [broken_loop {{3 -1} {8 -100}} {{3 0} {8 -90}}]}
} -result "linamp::loop_figures: loop gain starts at -1.0 dB, not above 0 dB"

test measure-loop-never-crosses "a loop gain that never reaches 0 dB fails" -body {
    refusal {linamp::loop_figures [broken_loop {{3 80} {8 1}} {{3 0} {8 -90}}]}
} -result "linamp::loop_figures: loop gain never crosses 0 dB; it ends at 1.0 dB"

test measure-loop-outside "a frequency outside the sweep fails" -body {
    list [refusal {linamp::loop_figures {{1e3 20 0} {1e8 -20 -90}} 2e8}] \
        [refusal {linamp::loop_figures {{1e3 20 0} {1e8 -20 -90}} 999}]
} -result [list "linamp::loop_figures: 200000000.0 Hz is outside the sweep, 1000.0 to 100000000.0 Hz" \
    "linamp::loop_figures: 999.0 Hz is outside the sweep, 1000.0 to 100000000.0 Hz"]

test measure-loop-one-row "a sweep of one row fails" -body {
    refusal {linamp::loop_figures {{1e3 20 0}}}
} -result "linamp::loop_figures: 1 rows, at least 2 needed"

test measure-loop-garbled "a row holding a word fails" -body {
    refusal {linamp::loop_figures {{1e3 20 0} {1e6 high -90} {1e8 -20 -90}}}
} -result "linamp::loop_figures: row 2: 'high' is not a number"

test measure-loop-descending "a sweep that does not ascend fails" -body {
    refusal {linamp::loop_figures {{1e3 20 0} {1e6 0.5 -90} {1e5 -20 -90}}}
} -result "linamp::loop_figures: 100000.0 follows 1000000.0; the sweep must ascend"

# Closed loop

test measure-closed-reached "OUT 9.9 mV either side of the level is reached, and the bandwidth is the pole's" -body {
    set rows [one_pole 60e6]
    set lf [expr {-10 * log10(1 + (1e3 / 60e6) ** 2)}]
    set corner [expr {60e6 * sqrt(10 ** ((3 - $lf) / 10) - 1)}]
    lmap out {0.3099 0.2901} {
        set figures [linamp::closed_loop $rows 0.3 $out]
        list [dict get $figures reached] [within_share [dict get $figures bw_hz] 60e6 0.005] \
            [within_share [dict get $figures bw_hz] $corner 1e-4] \
            [format %.4f [dict get $figures out_error_v]]
    }
} -result {{1 ok ok 0.0099} {1 ok ok -0.0099}}

test measure-closed-short "OUT 10.1 mV either side of the level is not reached, and the bandwidth is 0" -body {
    set rows [one_pole 60e6]
    lmap out {0.3101 0.2899} {
        set figures [linamp::closed_loop $rows 0.3 $out]
        list [dict get $figures reached] [dict get $figures bw_hz]
    }
} -result {{0 0} {0 0}}

test measure-closed-gain "a low-frequency gain 0.49 dB off unity is reached, 0.51 dB is not" -body {
    lmap gain {0.49 -0.49 0.51 -0.51} {
        dict get [linamp::closed_loop [one_pole 60e6 $gain] 0.3 0.3] reached
    }
} -result {1 1 0 0}

# Second order with a 2 dB peak: 1 / (2 z sqrt(1 - z^2)) = 10^(2/20)
test measure-closed-peaking "2 dB of peaking reads 2 dB" -body {
    set peak [expr {10 ** (2 / 20.0)}]
    set damping [expr {sqrt((1 - sqrt(1 - 1 / $peak ** 2)) / 2)}]
    set rows [response [list f "expr {-10 * log10((1 - (\$f / 50e6) ** 2) ** 2 + (2 * $damping * \$f / 50e6) ** 2)}"]]
    within [dict get [linamp::closed_loop $rows 0.9 0.9] peaking_db] 2.0 0.01
} -result ok

test measure-closed-no-peaking "a one-pole response has no peaking" -body {
    dict get [linamp::closed_loop [one_pole 60e6] 0.9 0.9] peaking_db
} -result 0.0

test measure-closed-never-falls "a response that never falls 3 dB fails" -body {
    refusal {linamp::closed_loop {{1e3 0.0} {1e9 -2.9}} 0.9 0.9}
} -result "linamp::closed_loop: the response never falls 3 dB below 0.0 dB"

test measure-closed-one-row "a response of one row fails" -body {
    refusal {linamp::closed_loop {{1e3 0.0}} 0.9 0.9}
} -result "linamp::closed_loop: 1 rows, at least 2 needed"

test measure-closed-garbled-out "an OUT level that is not a number fails" -body {
    refusal {linamp::closed_loop [one_pole 60e6] 0.9 nan}
} -result "linamp::closed_loop: output: 'nan' is not a number"

# Spectra

test measure-spectrum-known "DC, amplitudes and sine phases of a made-up waveform" -body {
    set figures [linamp::spectrum [sampled 640 4 0.9 {{1 0.5 0} {2 0.005 0.4} {3 0.002 -0.7}}] 4 3]
    list [within [dict get $figures dc] 0.9 1e-12] \
        [lmap value [dict get $figures amplitude] expected {0.5 0.005 0.002} {within $value $expected 1e-12}] \
        [lmap value [dict get $figures phase] expected {0 0.4 -0.7} {within $value $expected 1e-9}] \
        [within [dict get $figures residual_rms] 0 1e-12]
} -result {ok {ok ok ok} {ok ok ok} ok}

test measure-spectrum-residual "the residual is what the harmonics leave, here a 7th" -body {
    set figures [linamp::spectrum [sampled 640 4 0.0 {{1 1.0 0} {7 0.03 1.0}}] 4 5]
    within [dict get $figures residual_rms] [expr {0.03 / sqrt(2)}] 1e-12
} -result ok

test measure-spectrum-per-period "22 samples a period resolve 10 harmonics, 21 do not" -body {
    list [llength [dict get [linamp::spectrum [sampled 88 4 0 {{1 1 0}}] 4 10] amplitude]] \
        [refusal {linamp::spectrum [sampled 84 4 0 {{1 1 0}}] 4 10}]
} -result {10 {linamp::spectrum: 21 samples a period cannot resolve 10 harmonics}}

test measure-spectrum-garbled "a sample that is not a number fails" -body {
    refusal {linamp::spectrum [lreplace [sampled 88 4 0 {{1 1 0}}] 5 5 nan] 4 10}
} -result "linamp::spectrum: sample: 'nan' is not a number"

# THD, 2nd and 3rd at -40 and -48 dBc: 20 log10(sqrt(0.005^2 + 0.002^2) / 0.5)
test measure-distortion-known "THD of a known 2nd and 3rd against the hand value" -body {
    set in [sampled 1024 4 0.9 {{1 0.5 0}}]
    set out [sampled 1024 4 0.9 {{1 0.5 0} {2 0.005 0.4} {3 0.002 -0.7}}]
    set figures [linamp::distortion $out $in 4]
    set hand [expr {20 * log10(sqrt(0.005 ** 2 + 0.002 ** 2) / 0.5)}]
    list [within [dict get $figures thd_dbc] $hand 0.01] [within [dict get $figures fund_db] 0 1e-9] \
        [dict get $figures rule] [format %.3f $hand]
} -result {ok ok {} -39.355}

test measure-distortion-fundamental "a fundamental 0.99 dB off is kept, 1.01 dB off prints 0" -body {
    set in [sampled 1024 4 0.9 {{1 0.5 0}}]
    lmap off {0.99 -0.99 1.01 -1.01} {
        set amplitude [expr {0.5 * 10 ** ($off / 20.0)}]
        set out [sampled 1024 4 0.9 [list [list 1 $amplitude 0] [list 2 [expr {$amplitude / 100}] 0]]]
        set figures [linamp::distortion $out $in 4]
        list [format %.2f [dict get $figures fund_db]] [format %.2f [dict get $figures thd_raw_dbc]] \
            [format %.2f [dict get $figures thd_dbc]] [dict get $figures rule]
    }
} -result {{0.99 -40.00 -40.00 {}} {-0.99 -40.00 -40.00 {}} {1.01 -40.00 0.00 fundamental} {-1.01 -40.00 0.00 fundamental}}

# 5 MHz over 4 periods at 2.56 GS/s: the 500 MHz tone is harmonic 100, in bin 400, well
# below the 1024 of the Nyquist limit and far from the ten harmonics measured
test measure-distortion-residual "a 500 MHz tone 50.1 dB down is kept, 49.9 dB down prints 0" -body {
    set in [sampled 2048 4 0.9 {{1 0.5 0}}]
    lmap down {50.1 49.9} {
        set tone [expr {0.5 * 10 ** (-$down / 20)}]
        set out [sampled 2048 4 0.9 [list {1 0.5 0} {2 0.0005 0} [list 100 $tone 0.3]]]
        set figures [linamp::distortion $out $in 4]
        list [within [dict get $figures residual_dbc] -$down 0.05] \
            [format %.2f [dict get $figures thd_dbc]] [dict get $figures rule]
    }
} -result {{ok -60.00 {}} {ok 0.00 residual}}

test measure-distortion-both "a fundamental off and a large residual name the fundamental" -body {
    set in [sampled 1024 4 0 {{1 0.5 0}}]
    set out [sampled 1024 4 0 {{1 0.6 0} {2 0.006 0} {100 0.01 0}}]
    dict get [linamp::distortion $out $in 4] rule
} -result fundamental

test measure-distortion-count "a sample count that is not a multiple of the periods fails" -body {
    set in [sampled 1024 4 0.9 {{1 0.5 0}}]
    refusal {linamp::distortion [lrange $in 0 end-1] $in 4}
} -result "linamp::spectrum: 1023 samples do not divide into 4 periods"

test measure-distortion-no-drive "an IN of zeros fails" -body {
    set out [sampled 1024 4 0.9 {{1 0.5 0} {2 0.005 0}}]
    refusal {linamp::distortion $out [lrepeat 1024 0.0] 4}
} -result "linamp::distortion: no fundamental in IN"

# Edges

test measure-edge-ramp "a 50 V/us ramp, rising and falling, with a spike before the input moves" -body {
    set rising [ramp 0.4 1.4 12e-9 5e7]
    set falling [ramp 1.4 0.4 12e-9 5e7]
    lset rising 10 1 1.4
    lset falling 10 1 0.4
    list [within [linamp::edge_slew $rising 0.4 1.4 10e-9 1] 50 1e-6] \
        [within [linamp::edge_slew $falling 0.4 1.4 10e-9 0] 50 1e-6]
} -result {ok ok}

test measure-edge-scanned "an RC edge against its 20 % and 80 % times scanned from the rows" -body {
    set results {}
    foreach rising {1 0} {
        set rows {}
        for {set i 0} {$i <= 400} {incr i} {
            set t [expr {$i * 0.23e-9}]
            set settled [expr {$t < 5e-9 ? 0.0 : 1 - exp(-($t - 5e-9) / 8e-9)}]
            lappend rows [list $t [expr {$rising ? 0.4 + $settled : 1.4 - $settled}]]
        }
        set t20 [scan_crossing $rows 0.6 5e-9 $rising]
        set t80 [scan_crossing $rows 1.2 5e-9 $rising]
        set scanned [expr {0.6 / abs($t80 - $t20) * 1e-6}]
        set slew [linamp::edge_slew $rows 0.4 1.4 5e-9 $rising]
        lappend results [within_share $slew $scanned 1e-9] \
            [within_share $slew [expr {0.6 / (8e-9 * log(4)) * 1e-6}] 0.01]
    }
    return $results
} -result {ok ok ok ok}

test measure-edge-short "an edge that stops at 79 % of the swing fails" -body {
    refusal {linamp::edge_slew [ramp 0.4 1.19 12e-9 5e7] 0.4 1.4 10e-9 1}
} -result "linamp::edge_slew: 80 % of the swing, 1.2 V, is never crossed after 1e-8 s"

test measure-edge-before-start "an edge that is over before the input moves fails" -body {
    refusal {linamp::edge_slew [ramp 0.4 1.4 2e-9 5e7] 0.4 1.4 30e-9 1}
} -result "linamp::edge_slew: 20 % of the swing, 0.6 V, is never crossed after 3e-8 s"

test measure-edge-direction "a direction other than 0 or 1 fails" -body {
    refusal {linamp::edge_slew [ramp 0.4 1.4 12e-9 5e7] 0.4 1.4 10e-9 up}
} -result "linamp::edge_slew: rising is 'up', not 0 or 1"

# Statistics and corner picks

test measure-sigma "sigma with n - 1, and the mean" -body {
    linamp::sigma {1 2 3 4 10}
} -result {3.5355339059327378 4.0}

test measure-sigma-refused "one value and a word fail" -body {
    list [refusal {linamp::sigma {2.5}}] [refusal {linamp::sigma {1 2 x}}]
} -result {{linamp::sigma: 1 values, at least 2 needed} {linamp::sigma: 'x' is not a number}}

test measure-least "the least value, given first and given last, and a tie" -body {
    list [linamp::least {tt 1.2 ss_cold 3 ff_hot 2}] [linamp::least {tt 3 ss_cold 2 ff_hot -1.2}] \
        [linamp::least {tt 2 ss_cold 2 ff_hot 5}]
} -result {{tt 1.2} {ff_hot -1.2} {tt 2}}

test measure-least-refused "an empty dict and a word fail" -body {
    list [refusal {linamp::least {}}] [refusal {linamp::least {tt 1 ss_cold low}}]
} -result {{linamp::least: no values given} {linamp::least: ss_cold: 'low' is not a number}}

test measure-worst-lower "under a lower bound the least is worst, in both orders" -body {
    list [linamp::worst {tt 41 ss_cold 39 ff_hot 45} >=] [linamp::worst {tt 39 ss_cold 41 ff_hot 45} >=] \
        [linamp::worst {tt 45 ss_cold 41 ff_hot 39} >=]
} -result {{ss_cold 39} {tt 39} {ff_hot 39}}

test measure-worst-upper "under an upper bound the greatest is worst, in both orders" -body {
    list [linamp::worst {tt -38 ss_cold -44 ff_hot -41} <=] [linamp::worst {tt -44 ss_cold -41 ff_hot -38} <=]
} -result {{tt -38} {ff_hot -38}}

test measure-worst-tie "a tie keeps the first corner given" -body {
    list [linamp::worst {tt 40 ss_cold 39 ff_hot 39} >=] [linamp::worst {tt 45 ss_cold 45 ff_hot 41} <=]
} -result {{ss_cold 39} {tt 45}}

test measure-worst-missing "an empty value is worst, wherever it stands" -body {
    list [linamp::worst {tt 41 ss_cold {} ff_hot 30} >=] [linamp::worst {tt {} ss_cold 2 ff_hot {}} <=]
} -result {{ss_cold {}} {tt {}}}

test measure-worst-refused "an unknown bound, an empty dict and a word fail" -body {
    list [refusal {linamp::worst {tt 1} <}] [refusal {linamp::worst {} >=}] \
        [refusal {linamp::worst {tt 1 ss_cold high} >=}]
} -result {{linamp::worst: unknown bound '<'; expected >= or <=} {linamp::worst: no values given} {linamp::worst: ss_cold: 'high' is not a number}}

cleanupTests
