# linamp bench figures from one signoff run: tclsh benches/linamp/post.tcl MODE

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing linamp_measure.tcl]
source [file join [file dirname [file normalize [info script]]] run_files.tcl]

namespace eval post {
    namespace import ::run_files::*
    variable modes {tian stability acl thd}
    variable loop_levels {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
    variable acl_levels {0.3 0.9 1.5}
    variable thd_frequency 5e6
    variable settle_periods 10
    variable thd_periods 2
}

proc post::tag {level} {
    return [string map {. p} $level]
}

proc post::table {file names} {
    return [linamp::read_table [file join [folder] $file] $names]
}

# Loop gain of one level. Where the phase never reaches -180 deg inside the sweep, the gain
# margin is printed as minus the loop gain at the last point: a lower bound only, taken from
# a magnitude that is still falling.
proc post::loop_level {level} {
    set rows [table loop_[tag $level].txt {mag phase}]
    set figures [linamp::loop_figures $rows]
    if {[dict get $figures gain_margin_db] eq ""} {
        dict set figures gain_margin_db [expr {-[lindex $rows end 1]}]
    }
    return $figures
}

# Least and greatest of a list
proc post::least {values} {
    set pick [lindex $values 0]
    foreach value $values {
        if {$value < $pick} {
            set pick $value
        }
    }
    return $pick
}

proc post::greatest {values} {
    set pick [lindex $values 0]
    foreach value $values {
        if {$value > $pick} {
            set pick $value
        }
    }
    return $pick
}

# Modes: each returns NAME VALUE pairs, printed only once every figure is read

proc post::tian {} {
    set figures [loop_level 0.9]
    return [list pm_deg [dict get $figures pm_deg] \
        ugf_mhz [expr {[dict get $figures ugf_hz] / 1e6}] \
        gain_margin_db [dict get $figures gain_margin_db] \
        dc_loop_gain_db [dict get $figures dc_gain_db]]
}

proc post::stability {} {
    variable loop_levels
    set margins {}
    set gains {}
    set crossings {}
    foreach level $loop_levels {
        if {[catch {loop_level $level} figures]} {
            error "level $level V: $figures"
        }
        lappend margins [dict get $figures pm_deg]
        lappend gains [dict get $figures gain_margin_db]
        lappend crossings [dict get $figures crossings]
    }
    return [list level_pm_deg [least $margins] level_gain_margin_db [least $gains] \
        level_crossings [greatest $crossings]]
}

# Rule S2 is closed_loop's: a level whose OUT misses it by over 10 mV, or whose low-frequency
# gain is over 0.5 dB from unity, reads 0 MHz
proc post::acl {} {
    variable acl_levels
    set names [lmap level $acl_levels {string cat out_ [tag $level]}]
    set out [linamp::printed [run_log] $names]
    set figures {}
    set peaking {}
    foreach level $acl_levels {
        set rows [table acl_[tag $level].txt mag]
        if {[catch {linamp::closed_loop $rows $level [dict get $out out_[tag $level]]} result]} {
            error "level $level V: $result"
        }
        lappend figures bw_mhz [expr {[dict get $result bw_hz] / 1e6}]
        lappend peaking [dict get $result peaking_db]
    }
    lappend figures peaking_db [greatest $peaking]
    return $figures
}

# The window must be the two periods after the ten settling ones, on a uniform grid; linearize
# writes both ends, so the last sample, the first of the next period, is dropped.
proc post::thd {} {
    variable thd_frequency
    variable settle_periods
    variable thd_periods
    set rows [table thd.txt {v(out) v(in)}]
    set period [expr {1.0 / $thd_frequency}]
    set start [expr {$settle_periods * $period}]
    set stop [expr {($settle_periods + $thd_periods) * $period}]
    set step [expr {($stop - $start) / ([llength $rows] - 1)}]
    set index 0
    foreach row $rows {
        set expected [expr {$start + $index * $step}]
        if {abs([lindex $row 0] - $expected) > 1e-3 * $step} {
            error [format "thd.txt sample %d lies at %.6f us, off the grid of %d samples from %g us to %g us" \
                [expr {$index + 1}] [expr {[lindex $row 0] * 1e6}] [llength $rows] [expr {$start * 1e6}] \
                [expr {$stop * 1e6}]]
        }
        incr index
    }
    set rows [lrange $rows 0 end-1]
    set figures [linamp::distortion [lmap row $rows {lindex $row 1}] \
        [lmap row $rows {lindex $row 2}] $thd_periods]

    set branch [linamp::printed [run_log] {branch_op branch_least}]
    set op [dict get $branch branch_op]
    if {$op <= 0} {
        error "the output cascode branch carries $op A at the operating point"
    }
    return [list thd_dbc [dict get $figures thd_dbc] fund_db [dict get $figures fund_db] \
        residual_dbc [dict get $figures residual_dbc] \
        branch_min_ratio [expr {[dict get $branch branch_least] / $op}]]
}

proc post::main {arguments} {
    variable modes
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni $modes} {
        error "usage: tclsh benches/linamp/post.tcl MODE, with MODE one of [join $modes {, }]"
    }
    set mode [lindex $arguments 0]
    foreach {name value} [$mode] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {post::main $argv} message]} {
    puts stderr "[join [concat post.tcl $argv]]: $message"
    exit 1
}
