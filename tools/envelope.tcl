# Shaped 20 MHz multitone envelope for the linamp envelope bench:
#     tclsh tools/envelope.tcl tests/cases/envelope/envelope.pwl

namespace eval envelope {
    variable command "tclsh tools/envelope.tcl tests/cases/envelope/envelope.pwl"

    # Tones and sampling
    variable tones 65
    variable bandwidth 20e6
    variable samples 1280
    variable seed 1
    variable draws 400

    # PAPR of the 20 MHz LTE tests in A Study on Envelope Tracking CMOS RF Power Amplifier
    # for Mobile Applications, section 2.4
    variable target_db 6.7
    variable search_db 0.005
    variable window_db 0.1
    variable stable_db 0.05

    # Shaping and levels. Alpha 0.2 puts the floor at a fifth of the top, as 0.3 V is of
    # 1.5 V, so the scaling is nearly beta alone (1.498) with 0.4 mV of offset.
    variable alpha 0.2
    variable low 0.3
    variable high 1.5
}

# Seeded numbers

# Park and Miller's minimal standard generator, in Tcl's exact integers, so that every
# machine draws the same phases from the same seed
proc envelope::uniforms {state count} {
    set modulus 2147483647
    if {![string is entier -strict $state] || $state < 1 || $state >= $modulus} {
        error "envelope::uniforms: seed '$state' is not a whole number from 1 to [expr {$modulus - 1}]"
    }
    set numbers {}
    for {set i 0} {$i < $count} {incr i} {
        set state [expr {(16807 * $state) % $modulus}]
        lappend numbers [expr {double($state) / $modulus}]
    }
    return [list $state $numbers]
}

# Tone plan

proc envelope::spacing {} {
    variable tones
    variable bandwidth
    return [expr {$bandwidth / ($tones - 1)}]
}

proc envelope::period {} {
    return [expr {1.0 / [spacing]}]
}

proc envelope::indices {} {
    variable tones
    if {$tones < 3 || $tones % 2 == 0} {
        error "envelope: $tones tones; an odd count of at least 3 is needed to centre them on 0 Hz"
    }
    set half [expr {($tones - 1) / 2}]
    set indices {}
    for {set k -$half} {$k <= $half} {incr k} {
        lappend indices $k
    }
    return $indices
}

# Complex baseband

# Equal tones at whole multiples of the spacing, sampled at count points a period, as
# {re im} pairs
proc envelope::baseband {indices phases count} {
    if {[llength $indices] != [llength $phases] || [llength $indices] == 0} {
        error "envelope::baseband: [llength $indices] tones and [llength $phases] phases"
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "envelope::baseband: '$count' samples a period; at least 2 are needed"
    }
    set pi [expr {acos(-1)}]
    set cosines {}
    set sines {}
    for {set m 0} {$m < $count} {incr m} {
        lappend cosines [expr {cos(2 * $pi * $m / $count)}]
        lappend sines [expr {sin(2 * $pi * $m / $count)}]
    }
    set real_parts [lmap phase $phases {expr {cos($phase)}}]
    set imaginary_parts [lmap phase $phases {expr {sin($phase)}}]

    set signal {}
    for {set n 0} {$n < $count} {incr n} {
        set re 0.0
        set im 0.0
        foreach k $indices a $real_parts b $imaginary_parts {
            set m [expr {($k * $n) % $count}]
            set c [lindex $cosines $m]
            set s [lindex $sines $m]
            set re [expr {$re + $a * $c - $b * $s}]
            set im [expr {$im + $a * $s + $b * $c}]
        }
        lappend signal [list $re $im]
    }
    return $signal
}

proc envelope::powers {signal} {
    return [lmap sample $signal {
        lassign $sample re im
        expr {$re * $re + $im * $im}
    }]
}

# Largest power over its mean, in dB
proc envelope::papr_db {powers} {
    if {[llength $powers] == 0} {
        error "envelope::papr_db: no samples"
    }
    set peak 0.0
    set sum 0.0
    foreach power $powers {
        if {![number $power] || $power < 0} {
            error "envelope::papr_db: '$power' is not a power"
        }
        set sum [expr {$sum + $power}]
        set peak [expr {max($peak, $power)}]
    }
    if {$sum <= 0} {
        error "envelope::papr_db: every sample is zero"
    }
    return [expr {10 * log10($peak * [llength $powers] / $sum)}]
}

proc envelope::check_papr {papr_db} {
    variable target_db
    variable window_db
    if {abs($papr_db - $target_db) > $window_db} {
        error [format "envelope: PAPR %.4f dB lies outside %g +/- %g dB" $papr_db $target_db $window_db]
    }
    return $papr_db
}

proc envelope::check_stable {papr_db doubled_db} {
    variable stable_db
    if {abs($doubled_db - $papr_db) > $stable_db} {
        error [format "envelope: PAPR %.4f dB at twice the sample rate against %.4f dB, more than %g dB apart" \
            $doubled_db $papr_db $stable_db]
    }
}

# Shaping

# Exponential detroughing of A Study on Envelope Tracking CMOS RF Power Amplifier for Mobile
# Applications, section 3.4, equation 8: V = beta (v + alpha exp(-v / alpha))
proc envelope::detrough {v alpha {beta 1.0}} {
    if {$alpha <= 0} {
        error "envelope::detrough: alpha $alpha is not positive"
    }
    return [expr {$beta * ($v + $alpha * exp(-$v / $alpha))}]
}

# Beta drops out here: the shaped range from v = 0 to v = 1 is mapped onto low to high
proc envelope::level {v alpha low high} {
    if {$v < 0 || $v > 1} {
        error "envelope::level: magnitude $v lies outside 0 to 1"
    }
    set floor [detrough 0 $alpha]
    set top [detrough 1 $alpha]
    return [expr {$low + ($high - $low) * ([detrough $v $alpha] - $floor) / ($top - $floor)}]
}

# The magnitude of a level, by bisection, since the shaping is flat at v = 0. A level past an
# end by more than the file's rounding is refused.
proc envelope::magnitude {level alpha low high} {
    set rounding 1e-9
    if {$level < $low - $rounding || $level > $high + $rounding} {
        error [format "envelope: level %.9f V lies outside %g V to %g V" $level $low $high]
    }
    set lower 0.0
    set upper 1.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($lower + $upper)}]
        if {[level $middle $alpha $low $high] < $level} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {0.5 * ($lower + $upper)}]
}

# PWL files

proc envelope::pwl_text {levels period header} {
    variable command
    set count [llength $levels]
    set step [expr {$period / $count}]
    set lines [list "* generated by $command"]
    foreach line $header {
        lappend lines "* $line"
    }
    set index 0
    foreach value [concat $levels [lrange $levels 0 0]] {
        lappend lines [format "%.6e %.9f" [expr {$index * $step}] $value]
        incr index
    }
    return [join $lines \n]\n
}

# Decimal or exponent form only, so that nan and inf are refused
proc envelope::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# A file's header and samples. The last sample closes the period and repeats the first.
proc envelope::parse_pwl {text what} {
    set shaping ""
    set times {}
    set levels {}
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        if {$line_number == 1 && ![string match "\\* generated by *" $line]} {
            error "$what: line 1 does not say that the file is generated"
        }
        if {[string index $line 0] eq "*"} {
            if {[regexp {^\* shaping alpha (\S+) low (\S+) high (\S+)$} $line -> alpha low high]} {
                set shaping [list alpha $alpha low $low high $high]
            }
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$what line $line_number: [llength $fields] fields, expected a time and a level"
        }
        foreach field $fields {
            if {![number $field]} {
                error "$what line $line_number: '$field' is not a number"
            }
        }
        lappend times [lindex $fields 0]
        lappend levels [lindex $fields 1]
    }
    if {$shaping eq ""} {
        error "$what: no '* shaping alpha A low L high H' line"
    }
    foreach {name value} $shaping {
        if {![number $value]} {
            error "$what: shaping $name '$value' is not a number"
        }
    }
    set count [expr {[llength $levels] - 1}]
    if {$count < 2} {
        error "$what: [llength $levels] samples, at least 3 needed"
    }

    # Uniform grid from 0, closed by the first level
    set step [expr {[lindex $times end] / $count}]
    if {$step <= 0} {
        error "$what: the last time [lindex $times end] s is not after the first"
    }
    set index 0
    foreach time $times {
        if {abs($time - $index * $step) > 1e-3 * $step} {
            error [format "%s: sample %d lies at %g s, off the grid of %g s" $what [expr {$index + 1}] $time $step]
        }
        incr index
    }
    if {[lindex $levels end] != [lindex $levels 0]} {
        error "$what: the last level [lindex $levels end] V does not close the period at [lindex $levels 0] V"
    }
    return [dict create step $step period [lindex $times end] levels $levels {*}$shaping]
}

proc envelope::read_pwl {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "envelope: no readable PWL file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse_pwl $text $path]
}

# The PAPR that a file's levels imply, through the inverse of the shaping and scaling. The
# top level must sit at the high end, since the magnitude was normalised to its peak.
proc envelope::pwl_papr_db {pwl} {
    dict with pwl {}
    set magnitudes [lmap value [lrange $levels 0 end-1] {magnitude $value $alpha $low $high}]
    set peak [tcl::mathfunc::max {*}$magnitudes]
    if {abs($peak - 1) > 1e-6} {
        error [format "envelope: the greatest level maps to magnitude %.7f, not 1; the file is not normalised to its peak" $peak]
    }
    return [papr_db [lmap v $magnitudes {expr {$v * $v}}]]
}

# Phase search

# Phase sets are drawn one after another from one seeded stream, and the first whose PAPR at
# the written rate lies within the search tolerance is kept.
proc envelope::search {} {
    variable seed
    variable draws
    variable samples
    variable tones
    variable target_db
    variable search_db
    set pi [expr {acos(-1)}]
    set indices [indices]
    set state $seed
    for {set draw 1} {$draw <= $draws} {incr draw} {
        lassign [uniforms $state $tones] state numbers
        set phases [lmap u $numbers {expr {2 * $pi * $u}}]
        set papr [papr_db [powers [baseband $indices $phases $samples]]]
        if {abs($papr - $target_db) <= $search_db} {
            return [dict create draw $draw phases $phases papr_db $papr]
        }
    }
    error "envelope: none of $draws draws from seed $seed lies within $search_db dB of $target_db dB"
}

# Levels of one period from the complex baseband, with the file text and its check
proc envelope::shaped_text {signal header} {
    variable alpha
    variable low
    variable high
    set magnitudes [lmap power [powers $signal] {expr {sqrt($power)}}]
    set peak [tcl::mathfunc::max {*}$magnitudes]
    if {$peak <= 0} {
        error "envelope: the baseband is zero everywhere"
    }
    set levels [lmap magnitude $magnitudes {level [expr {$magnitude / $peak}] $alpha $low $high}]
    lappend header "shaping alpha $alpha low $low high $high"
    set text [pwl_text $levels [period] $header]

    # The text as it will be written, read back
    check_papr [pwl_papr_db [parse_pwl $text "the envelope about to be written"]]
    return $text
}

proc envelope::main {arguments} {
    variable tones
    variable bandwidth
    variable samples
    variable seed
    if {[llength $arguments] != 1} {
        error "usage: tclsh tools/envelope.tcl PWL_FILE"
    }
    set path [lindex $arguments 0]

    set found [search]
    set phases [dict get $found phases]
    set signal [baseband [indices] $phases $samples]
    set papr [papr_db [powers $signal]]
    set doubled [papr_db [powers [baseband [indices] $phases [expr {2 * $samples}]]]]
    check_stable $papr $doubled

    set rate [expr {$samples / [period] / 1e6}]
    set rates [format "%.4f dB at %g MS/s, %.4f dB at %g MS/s" $papr $rate $doubled [expr {2 * $rate}]]
    set header [list \
        [format "%d tones over %g MHz, %g kHz apart, period %g us, %d samples a period" \
            $tones [expr {$bandwidth / 1e6}] [expr {[spacing] / 1e3}] [expr {[period] * 1e6}] $samples] \
        "phases: draw [dict get $found draw] of the minimal standard generator from seed $seed" \
        "papr $rates"]
    set text [shaped_text $signal $header]

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "envelope: draw [dict get $found draw], PAPR $rates"
    puts "envelope: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {envelope::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
