# linamp start-up ratios from one signoff run of the startup bench:
# tclsh benches/linamp/post_startup.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing linamp_measure.tcl]
source [file join [file dirname [file normalize [info script]]] run_files.tcl]
source [file join $root sizing linamp_size.tcl]

namespace eval startup {
    namespace import ::run_files::*
    variable budget [file join $::root sizing linamp_budget.txt]
    variable cases {ref_ramp_1us_ua ref_ramp_100us_ua ref_release_ua}
    variable window {0.5 2.0}
    variable dead_share 0.01
}

proc startup::design_ua {} {
    variable budget
    return [dict get [linamp::read_budget $budget] bias_current]
}

# One ratio a case, in the order of cases. A current outside the window around the design
# value reads 0, so that a reference that is dead both after the event and at the operating
# point cannot pass as 1.
proc startup::ratios {log design} {
    variable cases
    variable window
    variable dead_share
    set currents [linamp::printed $log [list ref_op_ua {*}$cases ref_held_ua]]

    set op [dict get $currents ref_op_ua]
    if {$op <= 0} {
        error "the operating point carries $op uA in the reference"
    }

    # The release case proves the start-up branch only if the hold really killed the reference
    set held [dict get $currents ref_held_ua]
    if {abs($held) >= $dead_share * $design} {
        error [format "the reference carries %g uA while held, not under %g uA, so the hold did not reach it" \
            $held [expr {$dead_share * $design}]]
    }

    lassign $window low high
    set ratios {}
    foreach name $cases {
        set current [dict get $currents $name]
        if {$current >= $low * $design && $current <= $high * $design} {
            lappend ratios [expr {$current / $op}]
        } else {
            lappend ratios 0
        }
    }
    return $ratios
}

proc startup::main {arguments} {
    if {[llength $arguments]} {
        error "usage: tclsh benches/linamp/post_startup.tcl, with no arguments"
    }
    foreach ratio [ratios [run_log] [design_ua]] {
        puts [format "bias_ratio = %.6g" $ratio]
    }
}

if {[catch {startup::main $argv} message]} {
    puts stderr "post_startup.tcl: $message"
    exit 1
}
