# linamp envelope bench figures from one signoff run:
#     tclsh benches/linamp/post_envelope.tcl tests/cases/envelope/envelope.pwl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root sizing linamp_measure.tcl]
source [file join $here run_files.tcl]
source [file join $root tools envelope.tcl]

namespace eval post_envelope {
    namespace import ::run_files::*
    variable swing 1.2
    variable reach 20e-9
    variable coarse 0.5e-9
    variable resolution 1e-12
    variable input_tolerance 5e-3
}

# The file's level at a time, between its samples
proc post_envelope::level_at {levels step time} {
    set position [expr {$time / $step}]
    set index [expr {min(int(floor($position)), [llength $levels] - 2)}]
    if {$index < 0 || $position > [llength $levels] - 1 + 1e-9} {
        error [format "%g s lies outside the file's %g s" $time [expr {([llength $levels] - 1) * $step}]]
    }
    set a [lindex $levels $index]
    set b [lindex $levels $index+1]
    return [expr {$a + ($position - $index) * ($b - $a)}]
}

# Time-weighted mean square of OUT less the input delayed by delay
proc post_envelope::mean_square {times outputs levels step delay} {
    set last [expr {[llength $levels] - 2}]
    set sum 0.0
    set previous_time ""
    foreach time $times output $outputs {
        set position [expr {($time - $delay) / $step}]
        set index [expr {min(int($position), $last)}]
        set a [lindex $levels $index]
        set error [expr {$output - $a - ($position - $index) * ([lindex $levels $index+1] - $a)}]
        set square [expr {$error * $error}]
        if {$previous_time ne ""} {
            set sum [expr {$sum + 0.5 * ($square + $previous_square) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_square $square
    }
    return [expr {$sum / ($previous_time - [lindex $times 0])}]
}

# The delay of least RMS error: a coarse sweep either way, then a golden-section search
# around its least point
proc post_envelope::align {times outputs levels step} {
    variable reach
    variable coarse
    variable resolution
    set count [expr {int(round($reach / $coarse))}]

    # Coarse sweep
    set best ""
    for {set i -$count} {$i <= $count} {incr i} {
        set value [mean_square $times $outputs $levels $step [expr {$i * $coarse}]]
        if {$best eq "" || $value < $least} {
            set best $i
            set least $value
        }
    }
    if {abs($best) == $count} {
        error [format "the least error lies at %g ns, the end of the delay search" [expr {$best * $coarse * 1e9}]]
    }

    # Golden section
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set lower [expr {($best - 1) * $coarse}]
    set upper [expr {($best + 1) * $coarse}]
    set left [expr {$upper - $ratio * ($upper - $lower)}]
    set right [expr {$lower + $ratio * ($upper - $lower)}]
    set left_value [mean_square $times $outputs $levels $step $left]
    set right_value [mean_square $times $outputs $levels $step $right]
    while {$upper - $lower > $resolution} {
        if {$left_value <= $right_value} {
            set upper $right
            set right $left
            set right_value $left_value
            set left [expr {$upper - $ratio * ($upper - $lower)}]
            set left_value [mean_square $times $outputs $levels $step $left]
        } else {
            set lower $left
            set left $right
            set left_value $right_value
            set right [expr {$lower + $ratio * ($upper - $lower)}]
            set right_value [mean_square $times $outputs $levels $step $right]
        }
    }
    set delay [expr {0.5 * ($lower + $upper)}]
    return [list $delay [mean_square $times $outputs $levels $step $delay]]
}

proc post_envelope::figures {rows pwl} {
    variable swing
    variable reach
    variable input_tolerance
    set rows [linamp::sweep_rows $rows 3 envelope.txt 0]
    set levels [dict get $pwl levels]
    set step [dict get $pwl step]
    set period [dict get $pwl period]

    # The run must cover the period, less the search reach, from its start
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > 0 || $last < $period - $reach || $last > $period} {
        error [format "envelope.txt runs from %g us to %g us; the file's period is 0 us to %g us" \
            [expr {$first * 1e6}] [expr {$last * 1e6}] [expr {$period * 1e6}]]
    }

    # INP must be the file's envelope
    foreach row $rows {
        lassign $row time output input
        set expected [level_at $levels $step $time]
        if {abs($input - $expected) > $input_tolerance} {
            error [format "INP reads %.6f V at %g ns, where the PWL file gives %.6f V" \
                $input [expr {$time * 1e9}] $expected]
        }
    }

    # Window clear of the search reach at both ends
    set times {}
    set outputs {}
    foreach row $rows {
        lassign $row time output
        if {$time >= $reach && $time <= $last - $reach} {
            lappend times $time
            lappend outputs $output
        }
    }
    lassign [align $times $outputs $levels $step] delay mean_square
    return [list track_err_pct [expr {100 * sqrt($mean_square) / $swing}] \
        delay_ns [expr {$delay * 1e9}]]
}

proc post_envelope::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/linamp/post_envelope.tcl PWL_FILE, with SIGNOFF_DIR set"
    }
    set pwl [envelope::read_pwl [file join $::root [lindex $arguments 0]]]
    set papr [envelope::check_papr [envelope::pwl_papr_db $pwl]]
    set rows [linamp::read_table [file join [folder] envelope.txt] {v(out) v(inp)}]
    foreach {name value} [figures $rows $pwl] {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "papr_db = %.6g" $papr]
}

if {[catch {post_envelope::main $argv} message]} {
    puts stderr "post_envelope.tcl: $message"
    exit 1
}
