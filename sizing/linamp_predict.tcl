# linamp prediction: the figures of every run, per corner, and the area estimate

namespace eval linamp {
    # Footprint of one finger beyond its gate: contacted pitch (licon and two gate spaces) and
    # the row's share of gate bar, tap and diffusion end, from fet_array's rules
    variable finger_pitch_extra 0.28
    variable finger_row_extra 1.0
    variable routing_factor 1.3
    variable mim_margin 3.56
    variable ladder_pitch 1.17
}

# A run's result is its folder and output; the figures are read after every run has ended
proc linamp::finish_run {name folder output} {
    return [list folder $folder output $output]
}

proc linamp::run_table {run file names} {
    return [read_table [file join [dict get $run folder] $file] $names]
}

# Supply and reference currents, and the saturation margins in volts by instance
proc linamp::op_figures {run} {
    variable signal_path
    variable bias_cascodes
    set names {iq_ma out_v ref_ua}
    set margins {}
    dict for {name instances} [dict merge $signal_path $bias_cascodes] {
        foreach instance $instances {
            lappend names sat_[string tolower $instance]
        }
    }
    set values [printed [dict get $run output] $names]
    set signal {}
    dict for {name instances} $signal_path {
        foreach instance $instances {
            dict set signal $instance [dict get $values sat_[string tolower $instance]]
        }
    }
    set bias {}
    dict for {name instances} $bias_cascodes {
        foreach instance $instances {
            dict set bias $instance [dict get $values sat_[string tolower $instance]]
        }
    }
    return [dict create iq_ma [dict get $values iq_ma] out_v [dict get $values out_v] \
        ref_ua [dict get $values ref_ua] signal_margin [least $signal] bias_margin [least $bias]]
}

# Loop gain at each level: the figures at 0.9 V, and the least margins and most crossings over
# the levels, each with its level
proc linamp::loop_levels {run levels} {
    set out [printed [dict get $run output] [lmap level $levels {string cat out_ [tag $level]}]]
    set per {}
    foreach level $levels {
        set rows [run_table $run loop_[tag $level].txt {mag phase}]
        set figures [loop_figures $rows]
        dict set figures out_v [dict get $out out_[tag $level]]
        dict set per $level $figures
    }
    set pm {}
    set gain {}
    set crossings {}
    dict for {level figures} [dict map {level figures} $per {set figures}] {
        set level "$level V"
        dict set pm $level [dict get $figures pm_deg]
        set margin [dict get $figures gain_margin_db]
        if {$margin ne ""} {
            dict set gain $level $margin
        }
        dict set crossings $level [dict get $figures crossings]
    }
    return [dict create levels $per level_pm [least $pm] level_crossings [greatest $crossings] \
        level_gm [expr {[dict size $gain] ? [least $gain] : ""}]]
}

# The greatest value of a NAME VALUE dict with its name; ties keep the first
proc linamp::greatest {named} {
    lassign [least [dict map {name value} $named {expr {-$value}}]] name value
    return [list $name [expr {-$value}]]
}

proc linamp::acl_levels {run levels} {
    set out [printed [dict get $run output] [lmap level $levels {string cat out_ [tag $level]}]]
    set per {}
    foreach level $levels {
        set rows [run_table $run acl_[tag $level].txt mag]
        dict set per $level [closed_loop $rows $level [dict get $out out_[tag $level]]]
    }
    return $per
}

# OUT and the input over whole periods: linearize gives both ends of the window, so the last
# point, which is the first of the next period, is dropped
proc linamp::thd_figures {run} {
    variable thd_periods
    set rows [run_table $run thd.txt {v(out) v(in)}]
    set rows [lrange $rows 0 end-1]
    set out [lmap row $rows {lindex $row 1}]
    set in [lmap row $rows {lindex $row 2}]
    return [distortion $out $in $thd_periods]
}

proc linamp::step_figures {run} {
    variable step
    set rows [run_table $run step.txt v(out)]
    dict with step {}
    return [dict create \
        slew_rise [edge_slew $rows $low $high $rise_at 1] \
        slew_fall [edge_slew $rows $low $high [expr {$rise_at + $width}] 0]]
}

proc linamp::offset_figures {run} {
    variable samples
    set names {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend names vos_$k
    }
    set values [dict values [printed [dict get $run output] $names]]
    lassign [sigma $values] deviation mean
    return [dict create offset_sigma $deviation offset_mean $mean]
}

# Every figure of one corner, flat, from its runs
proc linamp::corner_figures {runs corner} {
    variable loop_levels
    variable acl_levels
    variable offset_corners
    set p [op_figures [dict get $runs op_$corner]]
    set loop [loop_levels [dict get $runs loop_$corner] $loop_levels]
    set quiet [dict get $loop levels 0.9]
    foreach {key from} {ugf ugf_hz phase_margin pm_deg dc_loop_gain dc_gain_db loop_gain_5m loop_gain_at_db gain_margin gain_margin_db} {
        dict set p $key [dict get $quiet $from]
    }
    foreach key {level_pm level_gm level_crossings} {
        dict set p $key [dict get $loop $key]
    }
    set acl [acl_levels [dict get $runs acl_$corner] $acl_levels]
    set peaking {}
    dict for {level figures} $acl {
        dict set p bw_[tag $level] [dict get $figures bw_hz]
        dict set p out_error_[tag $level] [dict get $figures out_error_v]
        dict set peaking "$level V" [dict get $figures peaking_db]
    }
    dict set p peaking [greatest $peaking]

    set thd [thd_figures [dict get $runs thd_$corner]]
    set held [thd_figures [dict get $runs held_$corner]]
    foreach {key from} {thd thd_dbc thd_raw thd_raw_dbc residual residual_dbc fund fund_db} {
        dict set p $key [dict get $thd $from]
        dict set p held_$key [dict get $held $from]
    }
    dict set p held_cost [expr {[dict get $thd thd_raw_dbc] - [dict get $held thd_raw_dbc]}]
    set p [dict merge $p [step_figures [dict get $runs step_$corner]]]
    if {$corner in $offset_corners} {
        set p [dict merge $p [offset_figures [dict get $runs offset_$corner]]]
    } else {
        dict set p offset_sigma ""
    }

    # planted faults
    dict for {level figures} [acl_levels [dict get $runs half_acl_$corner] $acl_levels] {
        dict set p half_bw_[tag $level] [dict get $figures bw_hz]
        dict set p half_out_error_[tag $level] [dict get $figures out_error_v]
    }
    dict set p half_thd [dict get [thd_figures [dict get $runs half_thd_$corner]] thd_dbc]
    set open [loop_levels [dict get $runs open_$corner] 0.9]
    dict set p open_pm [dict get $open levels 0.9 pm_deg]
    dict set p short_iq [dict get [printed [dict get $runs short_op_$corner output] iq_ma] iq_ma]
    set short [thd_figures [dict get $runs short_thd_$corner]]
    dict set p short_thd [dict get $short thd_dbc]
    dict set p short_fund [dict get $short fund_db]
    return $p
}

proc linamp::predict_all {runs} {
    variable corners
    set predictions {}
    foreach corner [dict keys $corners] {
        if {[catch {corner_figures $runs $corner} p]} {
            error "linamp: $corner: $p"
        }
        dict set predictions $corner $p
    }
    set tt [dict get $predictions tt ref_ua]
    dict for {corner p} $predictions {
        dict set predictions $corner ref_ratio [expr {[dict get $p ref_ua] / $tt}]
    }
    return $predictions
}

# Area estimate

# Each fet entry as fingers of contacted pitch in rows, each ladder as its strips, and the
# arrays' sum times a routing factor. The MIM arrays sit over the transistor arrays, as the
# layout places them, so only the part of their area beyond the transistors' counts.
proc linamp::footprint {entry} {
    variable finger_pitch_extra
    variable finger_row_extra
    variable mim_margin
    variable ladder_pitch
    dict with entry {}
    if {[string match *fet* $device]} {
        return [expr {$nf * ($l + $finger_pitch_extra) * ($w + $finger_row_extra)}]
    }
    if {$device eq "cap_mim_m3_1"} {
        return [expr {$units * ($unit + $mim_margin) ** 2}]
    }
    return [expr {($segments + 2) * $ladder_pitch * ($length + 4.0)}]
}

proc linamp::area_estimate {sizes} {
    variable routing_factor
    set devices 0.0
    set mim 0.0
    dict for {name entry} $sizes {
        if {[dict get $entry device] eq "cap_mim_m3_1"} {
            set mim [expr {$mim + [footprint $entry]}]
        } else {
            set devices [expr {$devices + [footprint $entry]}]
        }
    }
    set devices [expr {$devices * $routing_factor}]
    return [dict create area [expr {$devices + max(0.0, $mim - $devices)}] devices $devices mim $mim]
}
