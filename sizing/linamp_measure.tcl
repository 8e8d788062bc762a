# linamp figures measured from transistor-level ngspice runs of the whole amplifier

namespace eval linamp {}

# Numbers and rows

# Decimal or exponent form only: ngspice prints nan and inf for failed points, and an
# exponent past the double range reads as Inf, so both are refused here.
proc linamp::as_number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what: '$value' is not a number"
    }
    set number [expr {double($value)}]
    if {abs($number) > 1.7976931348623157e308} {
        error "$what: '$value' is out of range"
    }
    return $number
}

proc linamp::count_of {value what} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what: '$value' is not a whole number of at least 1"
    }
    return [expr {int($value)}]
}

# Sweep rows as numbers
proc linamp::sweep_rows {rows width what {logarithmic 1}} {
    if {[llength $rows] < 2} {
        error "$what: [llength $rows] rows, at least 2 needed"
    }
    set checked {}
    foreach row $rows {
        set index [expr {[llength $checked] + 1}]
        if {[llength $row] != $width} {
            error "$what: row $index holds [llength $row] values, expected $width"
        }
        set row [lmap value $row {as_number $value "$what: row $index"}]
        set scale [lindex $row 0]
        if {$index == 1 && $logarithmic && $scale <= 0} {
            error "$what: frequency $scale is not positive"
        }
        if {$index > 1 && $scale <= [lindex $checked end 0]} {
            error "$what: $scale follows [lindex $checked end 0]; the sweep must ascend"
        }
        lappend checked $row
    }
    return $checked
}

proc linamp::log_between {low high fraction} {
    return [expr {10 ** (log10($low) + $fraction * (log10($high) - log10($low)))}]
}

proc linamp::decibels {ratio what} {
    if {$ratio <= 0} {
        error "$what: ratio $ratio has no decibel value"
    }
    return [expr {20 * log10($ratio)}]
}

proc linamp::unique_dict {named what} {
    if {[catch {dict size $named} size] || $size * 2 != [llength $named]} {
        error "$what: '$named' is not a list of distinct names and values"
    }
    if {$size == 0} {
        error "$what: no values given"
    }
}

# Run output

proc linamp::read_table {path names} {
    set what "linamp::read_table: $path"
    if {![file isfile $path] || ![file readable $path]} {
        error "linamp::read_table: no readable file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "$what is empty"
    }

    # Heading
    set lines [split [string trimright $text] \n]
    set heading [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $heading 1 end] ne [lrange $names 0 end]} {
        error "$what: vectors '[lrange $heading 1 end]', expected '[lrange $names 0 end]'"
    }

    # Rows
    set width [llength $heading]
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$what line $line_number: [llength $fields] fields, expected $width"
        }
        lappend rows [lmap field $fields {as_number $field "$what line $line_number"}]
    }
    if {[llength $rows] < 2} {
        error "$what: [llength $rows] rows, at least 2 needed"
    }
    return $rows
}

# Only the names asked for are kept, in their order, so that a caller may take the dict's
# values as a sample; other 'NAME = VALUE' lines of the deck are left alone.
proc linamp::printed {output names} {
    set values {}
    set line_number 0
    foreach line [split $output \n] {
        incr line_number
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "linamp::printed: $name printed twice, again at line $line_number"
        }
        dict set values $name [as_number $value "linamp::printed: line $line_number, $name"]
    }
    set ordered {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "linamp::printed: no value of $name"
        }
        dict set ordered $name [dict get $values $name]
    }
    return $ordered
}

# Loop gain

proc linamp::loop_figures {rows {at 5e6}} {
    set what linamp::loop_figures
    set rows [sweep_rows $rows 3 $what]
    set at [as_number $at "$what: frequency"]
    set dc_gain [lindex $rows 0 1]
    if {$dc_gain <= 0} {
        error "$what: loop gain starts at $dc_gain dB, not above 0 dB"
    }
    if {$at < [lindex $rows 0 0] || $at > [lindex $rows end 0]} {
        error "$what: $at Hz is outside the sweep, [lindex $rows 0 0] to [lindex $rows end 0] Hz"
    }

    set crossings 0
    set ugf ""
    set phase_margin ""
    set gain_margin ""
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        lassign $previous f0 m0 p0
        lassign $row f1 m1 p1

        # Gain at the given frequency
        if {$at >= $f0 && $at <= $f1} {
            set t [expr {(log10($at) - log10($f0)) / (log10($f1) - log10($f0))}]
            set gain_at [expr {$m0 + $t * ($m1 - $m0)}]
        }

        # 0 dB crossing
        if {($m0 > 0) != ($m1 > 0)} {
            incr crossings
            set t [expr {$m0 / ($m0 - $m1)}]
            if {$ugf eq ""} {
                set ugf [log_between $f0 $f1 $t]
            }
            # A phase past -180 deg is a negative margin, so the margin itself is brought
            # into (-180, 180] and not the phase
            set margin [expr {180.0 + $p0 + $t * ($p1 - $p0)}]
            set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
            if {$phase_margin eq "" || $margin < $phase_margin} {
                set phase_margin $margin
            }
        }

        # Phase at -180, -540, ...
        # The margin is linear in the level along a segment, so of the levels it passes only
        # the highest and lowest can hold the least, however far the phase jumps.
        set first [expr {max(0.0, floor((-180.0 - max($p0, $p1)) / 360.0) + 1)}]
        set last [expr {floor((-180.0 - min($p0, $p1)) / 360.0)}]
        if {$last >= $first} {
            foreach m [list $first $last] {
                set t [expr {(-180.0 - 360.0 * $m - $p0) / ($p1 - $p0)}]
                set margin [expr {-($m0 + $t * ($m1 - $m0))}]
                if {$gain_margin eq "" || $margin < $gain_margin} {
                    set gain_margin $margin
                }
            }
        }
    }
    if {$crossings == 0} {
        error "$what: loop gain never crosses 0 dB; it ends at [lindex $rows end 1] dB"
    }

    return [dict create dc_gain_db $dc_gain ugf_hz $ugf crossings $crossings \
        pm_deg $phase_margin gain_margin_db $gain_margin loop_gain_at_db $gain_at]
}

# Closed loop

proc linamp::closed_loop {rows level out} {
    set what linamp::closed_loop
    set rows [sweep_rows $rows 2 $what]
    set level [as_number $level "$what: level"]
    set out [as_number $out "$what: output"]

    # The 1e-12 allowance covers the rounding of a difference of two decimals, so that an
    # output printed exactly 10 mV from the level still counts as reached.
    set offset [expr {$out - $level}]
    set lf [lindex $rows 0 1]
    set reached [expr {abs($offset) <= 0.010 + 1e-12 && abs($lf) <= 0.5}]

    # -3 dB point
    set target [expr {$lf - 3.0}]
    set corner ""
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        lassign $previous f0 m0
        lassign $row f1 m1
        if {$m1 <= $target} {
            set corner [log_between $f0 $f1 [expr {($target - $m0) / ($m1 - $m0)}]]
            break
        }
    }
    if {$corner eq ""} {
        error "$what: the response never falls 3 dB below $lf dB"
    }

    # Peaking
    set peak [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]]

    return [dict create out_error_v $offset lf_db $lf reached $reached \
        bw_hz [expr {$reached ? $corner : 0}] peaking_db [expr {max(0.0, $peak - $lf)}]]
}

# Spectra

# Harmonic k lies in bin k x periods. Phases are those of sines, so that a drive of
# A sin(w t) reads phase 0 at the first sample.
proc linamp::spectrum {samples periods harmonics} {
    set what linamp::spectrum
    set periods [count_of $periods "$what: periods"]
    set harmonics [count_of $harmonics "$what: harmonics"]
    set count [llength $samples]
    if {$count % $periods != 0} {
        error "$what: $count samples do not divide into $periods periods"
    }
    if {$count / $periods < 2 * ($harmonics + 1)} {
        error "$what: [expr {$count / $periods}] samples a period cannot resolve $harmonics harmonics"
    }
    set values [lmap sample $samples {as_number $sample "$what: sample"}]

    set step [expr {2 * acos(-1) / $count}]
    set dc [expr {[tcl::mathop::+ {*}$values] / $count}]

    # Harmonics
    set terms {}
    set amplitude {}
    set phase {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set bin [expr {$k * $periods}]
        set in_phase 0.0
        set quadrature 0.0
        set n 0
        foreach y $values {
            set angle [expr {$step * ($bin * $n % $count)}]
            set in_phase [expr {$in_phase + $y * sin($angle)}]
            set quadrature [expr {$quadrature + $y * cos($angle)}]
            incr n
        }
        set a [expr {2.0 * $in_phase / $count}]
        set b [expr {2.0 * $quadrature / $count}]
        lappend terms [list $bin $a $b]
        lappend amplitude [expr {hypot($a, $b)}]
        lappend phase [expr {atan2($b, $a)}]
    }

    # Residual from the rebuilt waveform
    set sum 0.0
    set n 0
    foreach y $values {
        set rest [expr {$y - $dc}]
        foreach term $terms {
            lassign $term bin a b
            set angle [expr {$step * ($bin * $n % $count)}]
            set rest [expr {$rest - $a * sin($angle) - $b * cos($angle)}]
        }
        set sum [expr {$sum + $rest * $rest}]
        incr n
    }

    return [dict create dc $dc amplitude $amplitude phase $phase \
        residual_rms [expr {sqrt($sum / $count)}]]
}

proc linamp::distortion {out_samples in_samples periods {harmonics 10}} {
    set what linamp::distortion
    if {[count_of $harmonics "$what: harmonics"] < 2} {
        error "$what: harmonics $harmonics leaves no distortion to measure"
    }
    set out [spectrum $out_samples $periods $harmonics]
    set in [spectrum $in_samples $periods 1]
    set amplitudes [dict get $out amplitude]
    set fundamental [lindex $amplitudes 0]
    set drive [lindex [dict get $in amplitude] 0]
    if {$fundamental <= 0 || $drive <= 0} {
        error "$what: no fundamental in [expr {$drive <= 0 ? "IN" : "OUT"}]"
    }

    set power [tcl::mathop::+ {*}[lmap amplitude [lrange $amplitudes 1 end] {expr {$amplitude ** 2}}]]
    set fund_db [decibels [expr {$fundamental / $drive}] "$what: fundamental"]
    set thd_raw [decibels [expr {sqrt($power) / $fundamental}] "$what: harmonics"]
    set residual [decibels [expr {[dict get $out residual_rms] * sqrt(2) / $fundamental}] \
        "$what: residual"]

    # A gain off unity or a large residual means the run did not follow its drive, and THD
    # taken from it would mislead, so the figure is printed as 0.
    set rule ""
    if {abs($fund_db) > 1} {
        set rule fundamental
    } elseif {$residual > -50} {
        set rule residual
    }

    return [dict create fund_db $fund_db thd_raw_dbc $thd_raw residual_dbc $residual \
        thd_dbc [expr {$rule eq "" ? $thd_raw : 0}] rule $rule]
}

# Edges

proc linamp::edge_slew {rows low high start rising} {
    set what linamp::edge_slew
    set rows [sweep_rows $rows 2 $what 0]
    set low [as_number $low "$what: low"]
    set high [as_number $high "$what: high"]
    set start [as_number $start "$what: start"]
    if {$rising ni {0 1}} {
        error "$what: rising is '$rising', not 0 or 1"
    }
    if {$low == $high} {
        error "$what: no swing from $low to $high V"
    }

    # Crossings in the edge's direction
    set sign [expr {$rising ? 1 : -1}]
    set times {}
    foreach share {0.2 0.8} {
        set level [expr {$low + $share * ($high - $low)}]
        set time ""
        foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
            lassign $previous t0 v0
            lassign $row t1 v1
            if {$sign * $v0 >= $sign * $level || $sign * $v1 < $sign * $level} {
                continue
            }
            set crossing [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$crossing >= $start} {
                set time $crossing
                break
            }
        }
        if {$time eq ""} {
            error "$what: [expr {round($share * 100)}] % of the swing, $level V, is never crossed after $start s"
        }
        lappend times $time
    }

    lassign $times t20 t80
    return [expr {0.6 * abs($high - $low) / abs($t80 - $t20) * 1e-6}]
}

# Statistics and corner picks

proc linamp::sigma {values} {
    if {[llength $values] < 2} {
        error "linamp::sigma: [llength $values] values, at least 2 needed"
    }
    set values [lmap value $values {as_number $value linamp::sigma}]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum [tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]]
    return [list [expr {sqrt($sum / ([llength $values] - 1))}] $mean]
}

# Least of sign x value
proc linamp::pick_least {named sign what} {
    unique_dict $named $what
    set pick {}
    dict for {name value} $named {
        set number [expr {$sign * [as_number $value "$what: $name"]}]
        if {$pick eq "" || $number < [lindex $pick 2]} {
            set pick [list $name $value $number]
        }
    }
    return [lrange $pick 0 1]
}

proc linamp::least {named} {
    return [pick_least $named 1 linamp::least]
}

proc linamp::worst {values op} {
    if {$op ni {>= <=}} {
        error "linamp::worst: unknown bound '$op'; expected >= or <="
    }
    unique_dict $values linamp::worst
    set given [dict filter $values value ?*]
    if {[dict size $given] > 0} {
        set pick [pick_least $given [expr {$op eq ">=" ? 1 : -1}] linamp::worst]
    }
    dict for {corner value} $values {
        if {$value eq ""} {
            return [list $corner ""]
        }
    }
    return $pick
}
