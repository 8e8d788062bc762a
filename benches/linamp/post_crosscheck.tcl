# linamp crosscheck bench figures from one signoff run: tclsh benches/linamp/post_crosscheck.tcl

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] sizing linamp_measure.tcl]
source [file join $here run_files.tcl]
source [file join $here transform.tcl]

# The step follows the PWL of Vin in crosscheck.sch
namespace eval post_crosscheck {
    namespace import ::run_files::*
    variable step_at 20e-9
    variable stop 320e-9
    variable window 100e-9
    variable overshoot_points 3.0
}

proc post_crosscheck::figures {loop closed transient} {
    variable step_at
    variable stop
    variable window
    variable overshoot_points
    set hold [expr {$stop - $step_at}]

    # Steps that the two responses imply
    set from_loop [transform::implied_step [transform::closed_from_loop $loop loop_0p9.txt] $hold $window]
    set from_closed [transform::implied_step [transform::polar $closed closed_0p9.txt] $hold $window]

    # Transient step
    set transient [linamp::sweep_rows $transient 2 small_step.txt 0]
    set initial [transform::mean $transient 0 $step_at]
    set measured [transform::step_figures $transient $initial $step_at $stop $window]

    # The 1e-9 allowance keeps a difference of exactly 3 points, as rounding leaves it, inside
    set overshoot [dict get $measured overshoot_pct]
    set implied [dict get $from_loop overshoot_pct]
    set agreement [expr {abs($implied - $overshoot) <= $overshoot_points + 1e-9}]
    set rise [dict get $measured rise_s]
    return [list pm_agreement $agreement \
        bw_ratio [expr {[dict get $from_closed rise_s] / $rise}] \
        overshoot_step_pct $overshoot overshoot_loop_pct $implied \
        overshoot_closed_pct [dict get $from_closed overshoot_pct] \
        rise_step_ns [expr {$rise * 1e9}] \
        rise_closed_ns [expr {[dict get $from_closed rise_s] * 1e9}] \
        rise_loop_ns [expr {[dict get $from_loop rise_s] * 1e9}]]
}

proc post_crosscheck::main {arguments} {
    if {[llength $arguments] != 0} {
        error "usage: tclsh benches/linamp/post_crosscheck.tcl, with SIGNOFF_DIR set"
    }
    set folder [folder]
    set loop [linamp::read_table [file join $folder loop_0p9.txt] {mag phase}]
    set closed [linamp::read_table [file join $folder closed_0p9.txt] {mag phase}]
    set transient [linamp::read_table [file join $folder small_step.txt] v(out)]
    foreach {name value} [figures $loop $closed $transient] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {post_crosscheck::main $argv} message]} {
    puts stderr "post_crosscheck.tcl: $message"
    exit 1
}
