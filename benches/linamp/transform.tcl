# Step responses from sampled frequency responses, and the figures of a step

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    sizing linamp_measure.tcl]

namespace eval transform {
    variable pi [expr {acos(-1)}]
}

# Sine integral

# Si(x) by its power series up to 4, the continued fraction of E1(ix) up to 40 (modified
# Lentz), and the asymptotic series beyond, each good to about 1e-12 in its range.
proc transform::sine_integral {x} {
    variable pi
    if {$x < 0} {
        return [expr {-[sine_integral [expr {-$x}]]}]
    }

    # Power series
    if {$x <= 4.0} {
        set sum 0.0
        set power $x
        set k 0
        while {1} {
            set term [expr {$power / (2 * $k + 1)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < 1e-17} {
                break
            }
            incr k
            set power [expr {-$power * $x * $x / ((2.0 * $k) * (2.0 * $k + 1))}]
        }
        return $sum
    }

    # Asymptotic series of the auxiliary functions f and g
    if {$x >= 40.0} {
        set u [expr {1.0 / ($x * $x)}]
        set f [expr {(1 - $u * (2 - $u * (24 - $u * (720 - $u * (40320 - $u * 3628800))))) / $x}]
        set g [expr {$u * (1 - $u * (6 - $u * (120 - $u * (5040 - $u * (362880 - $u * 39916800)))))}]
        return [expr {$pi / 2 - $f * cos($x) - $g * sin($x)}]
    }

    # Continued fraction: E1(ix) = 1/(1 + ix - 1/(3 + ix - 4/(5 + ix - ...))) e^(-ix), and
    # Si(x) = pi/2 + Im E1(ix). Complex numbers are pairs (re, im).
    set br 1.0
    set bi $x
    set cr 1e150
    set ci 0.0
    set denominator [expr {$br * $br + $bi * $bi}]
    set dr [expr {$br / $denominator}]
    set di [expr {-$bi / $denominator}]
    set hr $dr
    set hi $di
    for {set n 1} {$n < 1000} {incr n} {
        set a [expr {-double($n * $n)}]
        set br [expr {$br + 2.0}]
        set er [expr {$a * $dr + $br}]
        set ei [expr {$a * $di + $bi}]
        set denominator [expr {$er * $er + $ei * $ei}]
        set dr [expr {$er / $denominator}]
        set di [expr {-$ei / $denominator}]
        set denominator [expr {$cr * $cr + $ci * $ci}]
        set cr [expr {$br + $a * $cr / $denominator}]
        set ci [expr {$bi - $a * $ci / $denominator}]
        set deltar [expr {$cr * $dr - $ci * $di}]
        set deltai [expr {$cr * $di + $ci * $dr}]
        set next [expr {$hr * $deltar - $hi * $deltai}]
        set hi [expr {$hr * $deltai + $hi * $deltar}]
        set hr $next
        if {abs($deltar - 1.0) + abs($deltai) < 1e-15} {
            return [expr {$pi / 2 - sin($x) * $hr + cos($x) * $hi}]
        }
    }
    error "transform::sine_integral: no convergence at $x"
}

# Responses as rows of frequency, real and imaginary part

proc transform::polar {rows what} {
    set rows [linamp::sweep_rows $rows 3 $what]
    set result {}
    foreach row $rows {
        lassign $row frequency magnitude phase
        set gain [expr {10 ** ($magnitude / 20.0)}]
        set angle [expr {$phase * acos(-1) / 180.0}]
        lappend result [list $frequency [expr {$gain * cos($angle)}] [expr {$gain * sin($angle)}]]
    }
    return $result
}

# T / (1 + T) from the loop gain, as a follower closes it
proc transform::closed_from_loop {rows what} {
    set result {}
    foreach row [polar $rows $what] {
        lassign $row frequency re im
        set denominator [expr {(1 + $re) ** 2 + $im ** 2}]
        if {$denominator == 0} {
            error "$what: the loop gain is -1 at $frequency Hz"
        }
        lappend result [list $frequency [expr {($re * (1 + $re) + $im * $im) / $denominator}] \
            [expr {$im / $denominator}]]
    }
    return $result
}

# Step response

# For a causal, stable, real h(t), h(t) = (2/pi) integral of Re H(w) cos(w t) dw over w > 0
# for t > 0: Re H is the transform of the even part of h, which is h / 2 for t > 0 since h
# is zero before 0. Integrating from 0 to t gives s(t) = (2/pi) integral of
# Re H(w) sin(w t) / w dw, with no derivative or phase of H needed. Re H is taken as
# linear in w between samples, so that each segment integrates exactly to sine integrals and
# cosines however fast sin(w t) turns on it; below the first sample Re H is held at its first
# value, and above the last at its last value, which continues a feedthrough floor. The
# interpolation's error falls as the square of the spacing, so the sums over every sample and
# over every other one are combined as (4 s_h - s_2h) / 3.
proc transform::step_response {rows times} {
    set what transform::step_response
    set rows [linamp::sweep_rows $rows 3 $what]
    set times [lmap t $times {linamp::as_number $t "$what: time"}]
    foreach t $times {
        if {$t < 0} {
            error "$what: time $t is negative"
        }
    }
    set fine [integral $rows $times]
    if {[llength $rows] < 5} {
        return $fine
    }
    set sparse {}
    foreach {row skipped} $rows {
        lappend sparse $row
    }
    if {[lindex $sparse end] ne [lindex $rows end]} {
        lappend sparse [lindex $rows end]
    }
    set coarse [integral $sparse $times]
    return [lmap one $fine other $coarse {
        list [lindex $one 0] [expr {(4 * [lindex $one 1] - [lindex $other 1]) / 3.0}]
    }]
}

proc transform::integral {rows times} {
    variable pi
    set omegas [lmap row $rows {expr {2 * $pi * [lindex $row 0]}}]
    set reals [lmap row $rows {lindex $row 1}]

    # Segments: Re H = a + b w
    set slopes {}
    set offsets {}
    foreach w0 [lrange $omegas 0 end-1] w1 [lrange $omegas 1 end] \
            g0 [lrange $reals 0 end-1] g1 [lrange $reals 1 end] {
        set b [expr {($g1 - $g0) / ($w1 - $w0)}]
        lappend slopes $b
        lappend offsets [expr {$g0 - $b * $w0}]
    }
    set first [lindex $reals 0]
    set last [lindex $reals end]

    set result {}
    foreach t $times {
        if {$t == 0} {
            lappend result [list 0.0 0.0]
            continue
        }
        set sines [lmap w $omegas {sine_integral [expr {$w * $t}]}]
        set cosines [lmap w $omegas {expr {cos($w * $t)}}]
        set sum [expr {$first * [lindex $sines 0] + $last * ($pi / 2 - [lindex $sines end])}]
        foreach a $offsets b $slopes s0 [lrange $sines 0 end-1] s1 [lrange $sines 1 end] \
                c0 [lrange $cosines 0 end-1] c1 [lrange $cosines 1 end] {
            set sum [expr {$sum + $a * ($s1 - $s0) + $b * ($c0 - $c1) / $t}]
        }
        lappend result [list $t [expr {2 * $sum / $pi}]]
    }
    return $result
}

# Times from 0: a fine step up to fine_stop, then a coarse one up to stop
proc transform::time_grid {fine_step fine_stop coarse_step stop} {
    set times {}
    set count [expr {int(round($fine_stop / $fine_step))}]
    for {set n 0} {$n <= $count} {incr n} {
        lappend times [expr {$n * $fine_step}]
    }
    set count [expr {int(round(($stop - $fine_stop) / $coarse_step))}]
    for {set n 1} {$n <= $count} {incr n} {
        lappend times [expr {$fine_stop + $n * $coarse_step}]
    }
    return $times
}

# The step that a response implies, held for hold seconds, with its figures. Two checks bound
# the integration error. Where the lowest sample's w t is 0.01 the transform must give that
# sample's Re H, the DC gain, within dc_tolerance. The part above the last sample is at most
# (2/pi) |Re H| / (w t) there while |Re H| does not grow, and at the 10 % crossing it may be
# at most tail_tolerance of the final value.
proc transform::implied_step {rows hold window {fine_step 2e-11} {fine_stop 20e-9} {coarse_step 1e-9} \
        {dc_tolerance 1e-3} {tail_tolerance 0.01}} {
    variable pi
    set what transform::implied_step
    set rows [linamp::sweep_rows $rows 3 $what]

    # DC gain
    set dc [lindex $rows 0 1]
    set late [expr {0.01 / (2 * $pi * [lindex $rows 0 0])}]
    set reached [lindex [step_response $rows [list $late]] 0 1]
    if {abs($reached - $dc) > $dc_tolerance * abs($dc)} {
        error [format "%s: the transform reaches %.6g at %.3g s against the DC gain %.6g" \
            $what $reached $late $dc]
    }

    set samples [step_response $rows [time_grid $fine_step $fine_stop $coarse_step $hold]]
    set figures [step_figures $samples 0.0 0.0 $hold $window]

    # Above the sweep
    set top [expr {2 * $pi * [lindex $rows end 0]}]
    set tail [expr {2 / $pi * abs([lindex $rows end 1]) / ($top * [dict get $figures t10])}]
    if {$tail > $tail_tolerance * abs([dict get $figures final])} {
        error [format "%s: the response above %.3g Hz may move the 10 %% crossing by %.3g of the step" \
            $what [lindex $rows end 0] [expr {$tail / abs([dict get $figures final])}]]
    }
    return $figures
}

# Figures of a step

# Mean over [from, to] by trapezoids, with the ends interpolated
proc transform::mean {rows from to} {
    set what transform::mean
    if {$to <= $from} {
        error "$what: empty window $from to $to s"
    }
    if {[lindex $rows 0 0] > $from || [lindex $rows end 0] < $to} {
        error "$what: samples from [lindex $rows 0 0] to [lindex $rows end 0] s do not cover $from to $to s"
    }
    set area 0.0
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        lassign $previous t0 v0
        lassign $row t1 v1
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Least and greatest sample in [from, to], which the samples must cover with two or more
proc transform::extremes {rows from to} {
    if {[lindex $rows 0 0] > $from || [lindex $rows end 0] < $to} {
        error "transform::extremes: samples from [lindex $rows 0 0] to [lindex $rows end 0] s do not cover $from to $to s"
    }
    set values {}
    foreach row $rows {
        if {[lindex $row 0] >= $from && [lindex $row 0] <= $to} {
            lappend values [lindex $row 1]
        }
    }
    if {[llength $values] < 2} {
        error "transform::extremes: [llength $values] samples from $from to $to s"
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc transform::crossing {rows level after sign what} {
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        lassign $previous t0 v0
        lassign $row t1 v1
        if {$t1 < $after || $sign * $v0 >= $sign * $level || $sign * $v1 < $sign * $level} {
            continue
        }
        set time [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        if {$time >= $after} {
            return $time
        }
    }
    error "$what: $level is never crossed after $after s"
}

# A step at start from initial, held to stop: the final value is the mean over the last
# window, the rise runs from 10 % to 90 % of the swing, and the overshoot is the peak past
# the final value over the swing, in percent.
proc transform::step_figures {rows initial start stop window} {
    set what transform::step_figures
    set rows [linamp::sweep_rows $rows 2 $what 0]
    foreach name {initial start stop window} {
        set $name [linamp::as_number [set $name] "$what: $name"]
    }
    if {[lindex $rows end 0] < $stop} {
        error "$what: the samples stop at [lindex $rows end 0] s, before $stop s"
    }
    set final [mean $rows [expr {$stop - $window}] $stop]
    set swing [expr {$final - $initial}]
    if {$swing == 0} {
        error "$what: the step does not move from $initial"
    }
    set sign [expr {$swing > 0 ? 1 : -1}]

    set t10 [crossing $rows [expr {$initial + 0.1 * $swing}] $start $sign "$what: 10 %"]
    set t90 [crossing $rows [expr {$initial + 0.9 * $swing}] $t10 $sign "$what: 90 %"]
    lassign [extremes $rows $start $stop] least greatest
    set peak [expr {$sign > 0 ? $greatest : $least}]

    return [dict create initial $initial final $final t10 $t10 t90 $t90 \
        rise_s [expr {$t90 - $t10}] overshoot_pct [expr {100.0 * ($peak - $final) / $swing}]]
}
