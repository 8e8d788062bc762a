# linamp step bench figures from one signoff run: tclsh benches/linamp/post_step.tcl

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] sizing linamp_measure.tcl]
source [file join $here run_files.tcl]
source [file join $here transform.tcl]

# The times follow the PWL waveforms of Vin in step.sch
namespace eval post_step {
    namespace import ::run_files::*
    variable small {at 20e-9 stop 320e-9 window 100e-9}
    variable large {low 0.4 high 1.4 rise_at 100e-9 fall_at 500e-9}
    variable holds {{0.42 100e-9 700e-9} {0.62 1000e-9 1600e-9}}
    variable ripple_window 200e-9
}

proc post_step::figures {small_rows large_rows held_rows} {
    variable small
    variable large
    variable holds
    variable ripple_window

    # Small step around 0.9 V
    set rows [linamp::sweep_rows $small_rows 2 small_step.txt 0]
    dict with small {}
    set initial [transform::mean $rows 0 $at]
    set step [transform::step_figures $rows $initial $at $stop $window]
    set figures [list rise_ns [expr {[dict get $step rise_s] * 1e9}] \
        overshoot_pct [dict get $step overshoot_pct]]

    # Slew of the slower edge
    set rows [linamp::sweep_rows $large_rows 2 large_step.txt 0]
    dict with large {}
    set rising [linamp::edge_slew $rows $low $high $rise_at 1]
    set falling [linamp::edge_slew $rows $low $high $fall_at 0]
    lappend figures slew_vus [expr {min($rising, $falling)}] slew_rise_vus $rising \
        slew_fall_vus $falling

    # Ripple at the end of each hold
    set rows [linamp::sweep_rows $held_rows 2 held_steps.txt 0]
    foreach hold $holds {
        lassign $hold level from to
        set start [expr {$to - $ripple_window}]
        lassign [transform::extremes $rows $start $to] least greatest
        lappend figures ripple_mv [expr {($greatest - $least) * 1e3}] \
            hold_error_mv [expr {([transform::mean $rows $start $to] - $level) * 1e3}]
    }
    return $figures
}

proc post_step::main {arguments} {
    if {[llength $arguments] != 0} {
        error "usage: tclsh benches/linamp/post_step.tcl, with SIGNOFF_DIR set"
    }
    set folder [folder]
    set tables {}
    foreach file {small_step.txt large_step.txt held_steps.txt} {
        lappend tables [linamp::read_table [file join $folder $file] v(out)]
    }
    foreach {name value} [figures {*}$tables] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {post_step::main $argv} message]} {
    puts stderr "post_step.tcl: $message"
    exit 1
}
