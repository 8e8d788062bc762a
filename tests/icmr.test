# linamp input common-mode sweep bench

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root sizing linamp.tcl]

set work [tcltest::temporaryDirectory]
set post_script [file join $root benches linamp post_icmr.tcl]
set columns {
    v(out) gm_p_inp gm_p_inn gm_n_inp gm_n_inn p_inp_id p_inn_id p_tail_id switch_id
    p_tail_vds p_tail_vdsat p_casc_vds p_casc_vdsat n_tail_vds n_tail_vdsat branch_id
}
set figure_names {
    gm_ratio gm_least_ms gm_least_at_v gm_greatest_ms gm_greatest_at_v overlap_mv
    n_pair_low_v p_pair_high_v branch_min_ratio branch_least_at_v
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Made-up sweeps

proc grid_levels {} {
    set levels {}
    for {set k 0} {$k <= 24} {incr k} {
        lappend levels [format %.2f [expr {0.3 + 0.05 * $k}]]
    }
    return $levels
}

# Gm of 2 mS and a 100 uA branch everywhere. The p pair's edge is 0.3 V plus 0.25 V and
# 0.7 V of tail margins, 1.25 V; the n pair's is 1.5 V less 0.7 V, 0.8 V. Only the ends'
# tail currents are read, so they are the same at every level.
proc flat_point {level} {
    return [dict create v(out) $level gm_p_inp 1e-3 gm_p_inn 1e-3 gm_n_inp 1e-3 gm_n_inn 1e-3 \
        p_inp_id 1e-4 p_inn_id 1e-4 p_tail_id 2e-4 switch_id 2e-4 \
        p_tail_vds 0.35 p_tail_vdsat 0.1 p_casc_vds 0.8 p_casc_vdsat 0.1 \
        n_tail_vds 0.8 n_tail_vdsat 0.1 branch_id 1e-4]
}

# The sweep file as wrdata writes it, with changes by level (LEVEL {NAME VALUE ...})
proc sweep_text {levels {changes {}}} {
    global columns
    set lines [list [join [concat v-sweep $columns] "       "]]
    foreach level $levels {
        set point [flat_point $level]
        foreach {at change} $changes {
            if {$at == $level} {
                set point [dict merge $point $change]
            }
        }
        set fields [list [format %.9e $level]]
        foreach name $columns {
            lappend fields [format %.9e [dict get $point $name]]
        }
        lappend lines " [join $fields {  }] "
    }
    return [join $lines \n]\n
}

proc run_folder {name {text ""}} {
    global work
    set folder [file join $work runs $name]
    file delete -force $folder
    file mkdir $folder
    if {$text ne ""} {
        write_file [file join $folder icmr.txt] $text
    }
    return $folder
}

# post_icmr.tcl as signoff runs it: exit status, standard output and standard error
proc post {folder {arguments {}}} {
    global env post_script work
    if {$folder eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    set errors [file join $work post_errors.txt]
    set channel [open |[list tclsh $post_script {*}$arguments 2> $errors] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    unset -nocomplain env(SIGNOFF_DIR)
    return [list $status [string trim $output] [string trim [read_file $errors]]]
}

proc figures {result} {
    lassign $result status output errors
    if {$status != 0} {
        return "exit $status: $errors"
    }
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            return "unread line '$line'"
        }
        dict set values $name $value
    }
    return $values
}

# A made-up sweep's figures, run through post_icmr.tcl
proc sweep_figures {name levels {changes {}}} {
    return [figures [post [run_folder $name [sweep_text $levels $changes]]]]
}

# Chosen figures against hand values; every figure must be printed
proc near {values expected {tolerance 1e-6}} {
    global figure_names
    if {[catch {dict size $values}]} {
        return $values
    }
    if {[lsort [dict keys $values]] ne [lsort $figure_names]} {
        return "names [dict keys $values]"
    }
    set wrong {}
    foreach {name want} $expected {
        set got [dict get $values $name]
        if {abs($got - $want) > $tolerance} {
            lappend wrong "$name: $got, expected $want"
        }
    }
    return [expr {[llength $wrong] ? $wrong : "ok"}]
}

proc gm_pair {side value} {
    return [list gm_${side}_inp $value gm_${side}_inn $value]
}

# Arithmetic on made-up sweeps

test icmr-post-usage "post_icmr.tcl with an argument, or without SIGNOFF_DIR, fails" -body {
    set folder [run_folder usage [sweep_text [grid_levels]]]
    list [post $folder tt] [post ""]
} -result [list \
    {1 {} {post_icmr.tcl: usage: tclsh benches/linamp/post_icmr.tcl, with SIGNOFF_DIR naming the run's folder}} \
    {1 {} {post_icmr.tcl: SIGNOFF_DIR is not set}}]

test icmr-flat "a flat sweep: ratios of 1, both pairs' edges and their overlap" -body {
    near [sweep_figures flat [grid_levels]] {
        gm_ratio 1 gm_least_ms 2 gm_least_at_v 0.4 gm_greatest_ms 2 gm_greatest_at_v 0.4
        overlap_mv 450 n_pair_low_v 0.8 p_pair_high_v 1.25 branch_min_ratio 1 branch_least_at_v 0.4
    } 1e-4
} -result ok

test icmr-gm-greatest-first "Gm ratio with the greatest Gm at 0.5 V and the least at 1.2 V" -body {
    near [sweep_figures gm_greatest_first [grid_levels] [list 0.5 [gm_pair p 1.4e-3] 1.2 [gm_pair n 0.6e-3]]] \
        {gm_ratio 1.5 gm_least_ms 1.6 gm_least_at_v 1.2 gm_greatest_ms 2.4 gm_greatest_at_v 0.5}
} -result ok

test icmr-gm-least-first "Gm ratio with the least Gm at 0.5 V and the greatest at 1.2 V" -body {
    near [sweep_figures gm_least_first [grid_levels] [list 0.5 [gm_pair p 0.6e-3] 1.2 [gm_pair n 1.4e-3]]] \
        {gm_ratio 1.5 gm_least_ms 1.6 gm_least_at_v 0.5 gm_greatest_ms 2.4 gm_greatest_at_v 1.2}
} -result ok

test icmr-gm-mean "a pair's Gm is the mean of its two devices' gm, on either side" -body {
    list [near [sweep_figures gm_mean_p [grid_levels] {0.7 {gm_p_inp 1.3e-3 gm_p_inn 0.7e-3}}] {gm_ratio 1}] \
        [near [sweep_figures gm_mean_n [grid_levels] {1.1 {gm_n_inp 0.5e-3 gm_n_inn 1.5e-3}}] {gm_ratio 1}]
} -result {ok ok}

# A Gm of 4 mS half a millivolt outside and inside each end of 0.4 V to 1.4 V, and half a
# microvolt outside, which the grid allowance reads as the end itself
test icmr-gm-range "Gm is read from 0.4 V to 1.4 V: just inside each end counts, just outside does not" -body {
    set results {}
    foreach {label level} {
        low_outside 0.3995 low_inside 0.4005 low_allowance 0.3999995
        high_inside 1.3995 high_outside 1.4005 high_allowance 1.4000005
    } {
        set values [sweep_figures gm_range_$label [lsort -real [concat [grid_levels] $level]] \
            [list $level [concat [gm_pair p 2e-3] [gm_pair n 2e-3]]]]
        lappend results $label [format %.3f [dict get $values gm_ratio]]
    }
    set results
} -result {low_outside 1.000 low_inside 2.000 low_allowance 2.000 high_inside 2.000 high_outside 1.000 high_allowance 2.000}

test icmr-gm-zero "a Gm of zero inside the range fails" -body {
    post [run_folder gm_zero [sweep_text [grid_levels] [list 0.95 [concat [gm_pair p 0] [gm_pair n 0]]]]]
} -result {1 {} {post_icmr.tcl: Gm is 0.0 S at 0.95 V}}

test icmr-branch-both-orders "branch ratio with unequal dips in both orders" -body {
    list [near [sweep_figures branch_deeper_last [grid_levels] {0.5 {branch_id 8e-5} 1.3 {branch_id 7.5e-5}}] \
            {branch_min_ratio 0.75 branch_least_at_v 1.3}] \
        [near [sweep_figures branch_deeper_first [grid_levels] {0.5 {branch_id 7.5e-5} 1.3 {branch_id 8e-5}}] \
            {branch_min_ratio 0.75 branch_least_at_v 0.5}]
} -result {ok ok}

test icmr-branch-range "the branch's least is read from 0.4 V to 1.4 V: just inside each end counts" -body {
    set results {}
    foreach {label level} {low_outside 0.3995 low_inside 0.4005 high_inside 1.3995 high_outside 1.4005} {
        set values [sweep_figures branch_range_$label [lsort -real [concat [grid_levels] $level]] \
            [list $level {branch_id 5e-5}]]
        lappend results $label [format %.3f [dict get $values branch_min_ratio]]
    }
    set results
} -result {low_outside 1.000 low_inside 0.500 high_inside 0.500 high_outside 1.000}

test icmr-branch-between "the branch at 0.9 V is read between the two points around it" -body {
    set levels [lsearch -all -inline -not [grid_levels] 0.90]
    near [sweep_figures branch_between $levels {0.85 {branch_id 9e-5} 0.95 {branch_id 1.1e-4} 1.2 {branch_id 7.5e-5}}] \
        {branch_min_ratio 0.75 branch_least_at_v 1.2}
} -result ok

test icmr-branch-dead "a branch that carries nothing at 0.9 V fails" -body {
    post [run_folder branch_dead [sweep_text [grid_levels] {0.90 {branch_id 0}}]]
} -result {1 {} {post_icmr.tcl: the output cascode branch carries 0.0 A at 0.9 V}}

# The n pair's edge 5 mV below and above the p pair's 1.25 V
test icmr-overlap-edge "overlap on each side of the p pair's edge" -body {
    list [near [sweep_figures overlap_inside [grid_levels] {1.50 {n_tail_vds 0.355}}] \
            {overlap_mv 5 n_pair_low_v 1.245 p_pair_high_v 1.25} 1e-6] \
        [near [sweep_figures overlap_gap [grid_levels] {1.50 {n_tail_vds 0.345}}] \
            {overlap_mv -5 n_pair_low_v 1.255 p_pair_high_v 1.25} 1e-6]
} -result {ok ok}

test icmr-overlap-p-side "the p pair's edge follows each of its two tail devices' margins, of either sign" -body {
    list [near [sweep_figures overlap_p_tail [grid_levels] {0.30 {p_tail_vds 0.25}}] {overlap_mv 350 p_pair_high_v 1.15}] \
        [near [sweep_figures overlap_p_casc [grid_levels] {0.30 {p_casc_vds 0.6}}] {overlap_mv 250 p_pair_high_v 1.05}] \
        [near [sweep_figures overlap_p_signs [grid_levels] \
            {0.30 {p_tail_vds -0.35 p_tail_vdsat -0.1 p_casc_vds -0.8 p_casc_vdsat -0.1}}] {overlap_mv 450}]
} -result {ok ok ok}

test icmr-overlap-share "edges are refused where the p pair or the steered current holds under 0.9 of the p tail" -body {
    set results {}
    foreach {label changes} {
        pair_inside {0.30 {p_inp_id 0.91e-4 p_inn_id 0.91e-4}}
        pair_past {0.30 {p_inp_id 0.89e-4 p_inn_id 0.89e-4}}
        steered_inside {1.50 {switch_id 1.82e-4}}
        steered_past {1.50 {switch_id 1.78e-4}}
    } {
        lassign [post [run_folder share_$label [sweep_text [grid_levels] $changes]]] status output errors
        lappend results $label $status $errors
    }
    set results
} -result {pair_inside 0 {} pair_past 1 {post_icmr.tcl: the p pair carries 0.000178 A of the p tail's 0.0002 A at 0.3 V, so its edge cannot be read there} steered_inside 0 {} steered_past 1 {post_icmr.tcl: the gm control steers 0.000178 A of the p tail's 0.0002 A at 1.5 V, so the n pair's edge cannot be read there}}

test icmr-follow "OUT 9.9 mV from the input is read, 10.1 mV either way fails" -body {
    set results {}
    foreach {label level out} {inside 0.60 0.6099 above 0.60 0.6101 below 1.35 1.3399} {
        lassign [post [run_folder follow_$label [sweep_text [grid_levels] [list $level [list v(out) $out]]]]] \
            status output errors
        lappend results $label $status $errors
    }
    set results
} -result {inside 0 {} above 1 {post_icmr.tcl: OUT is 10.10 mV from the input at 0.6 V, more than 10 mV} below 1 {post_icmr.tcl: OUT is -10.10 mV from the input at 1.35 V, more than 10 mV}}

# Missing and garbled runs

test icmr-missing "a run without its sweep file fails" -body {
    post [run_folder missing]
} -match glob -result {1 {} {post_icmr.tcl: linamp::read_table: no readable file */missing/icmr.txt}}

test icmr-garbled "a letter in a number, a nan and a short row each fail with their line" -body {
    set text [sweep_text [grid_levels]]
    set lines [split $text \n]
    set letter [lreplace $lines 3 3 [string map {1.000000000e-03 1.0O0000000e-03} [lindex $lines 3]]]
    set nan [lreplace $lines 5 5 [regsub {\S+\s*$} [lindex $lines 5] nan]]
    set short [lreplace $lines 7 7 [regsub {\S+\s*$} [lindex $lines 7] ""]]
    list [post [run_folder garbled_letter [join $letter \n]]] [post [run_folder garbled_nan [join $nan \n]]] \
        [post [run_folder garbled_short [join $short \n]]]
} -match glob -result {{1 {} {post_icmr.tcl: linamp::read_table: *icmr.txt line 4: '1.0O0000000e-03' is not a number}} {1 {} {post_icmr.tcl: linamp::read_table: *icmr.txt line 6: 'nan' is not a number}} {1 {} {post_icmr.tcl: linamp::read_table: *icmr.txt line 8: 16 fields, expected 17}}}

test icmr-heading "a sweep file without the branch's vector fails" -body {
    set text [sweep_text [grid_levels]]
    set lines [split $text \n]
    set heading [regsub {\s+branch_id} [lindex $lines 0] ""]
    post [run_folder heading [join [lreplace $lines 0 0 $heading] \n]]
} -match glob -result {1 {} {post_icmr.tcl: linamp::read_table: *icmr.txt: vectors '* n_tail_vdsat', expected '* n_tail_vdsat branch_id'}}

test icmr-empty "an empty sweep file fails" -body {
    set folder [run_folder empty]
    write_file [file join $folder icmr.txt] ""
    post $folder
} -match glob -result {1 {} {post_icmr.tcl: linamp::read_table: *icmr.txt is empty}}

test icmr-span "a sweep that stops short of 1.4 V, or starts above 0.3 V, fails" -body {
    list [post [run_folder span_short [sweep_text [lrange [grid_levels] 0 end-3]]]] \
        [post [run_folder span_late [sweep_text [lrange [grid_levels] 1 end]]]]
} -result {{1 {} {post_icmr.tcl: the sweep runs from 0.3 V to 1.35 V and does not cover the Gm and branch range, 0.4 V to 1.4 V}} {1 {} {post_icmr.tcl: the sweep runs from 0.35 V to 1.5 V and does not cover the input range, 0.3 V to 1.5 V}}}

test icmr-descending "a sweep that steps back fails" -body {
    set levels [grid_levels]
    set levels [lreplace $levels 10 11 [lindex $levels 11] [lindex $levels 10]]
    post [run_folder descending [sweep_text $levels]]
} -result {1 {} {post_icmr.tcl: icmr.txt: input 0.8 V follows 0.85 V; the sweep must ascend}}

# The deck that make writes, from the parts' symbols and the schematic's netlist

set built [catch {exec make -s -C $root linamp 2>@1} make_output]
set deck_path [file join $root build benches linamp icmr.spice]
set netlist_path [file join $root build spice linamp.spice]
set deck [expr {[file exists $deck_path] ? [read_file $deck_path] : ""}]

test icmr-deck-built "make writes the icmr deck and the schematic's netlist" -body {
    list $built [file exists $deck_path] [file exists $netlist_path]
} -result {0 1 1}

test icmr-deck-conditions "the follower, its supply, its load, the sweep and one thread in the deck" -body {
    set wrong {}
    foreach line {"xdut VDD 0 INP OUT OUT linamp" "Vdd VDD 0 {vdd}" "Vmid MID 0 0.9" "Rload OUT MID 200 m=1"
            "Cload OUT 0 10p m=1" ".control\nset num_threads=1" "dc vin 0.3 1.5 0.01" "wrdata icmr.txt v(out) "} {
        if {[string first \n[subst -nocommands -novariables $line] $deck] < 0} {
            lappend wrong "no '$line'"
        }
    }
    set wrong
} -result {}

test icmr-deck-probes "every probe of the deck names a device of its part in the schematic's netlist" -body {
    set netlist [read_file $netlist_path]
    set probes [lsort -unique [regexp -all -inline {@m\.xdut\.[a-z0-9_]+\.xm[0-9]+\.msky130_fd_pr__[a-z0-9_]+} $deck]]
    set wrong {}
    foreach probe $probes {
        regexp {^@m\.xdut\.x([a-z0-9_]+)\.(xm[0-9]+)\.msky130_fd_pr__(\S+)$} $probe -> instance device model
        set part linamp_$instance
        if {![regexp -nocase -line "^X$instance \[^\n\]* $part\$" $netlist]} {
            lappend wrong "$probe: no instance X$instance of $part"
        } elseif {![regexp -nocase "\n\\.subckt $part \[^\n\]*\n(\\*\[^\n\]*\n)*(\[^.\n\]\[^\n\]*\n)*$device \[^\n\]* sky130_fd_pr__$model " $netlist]} {
            lappend wrong "$probe: no $device of $model in $part"
        }
    }
    list [llength $probes] $wrong
} -result {9 {}}

# The sweep's Gm ratio at tt against two operating points at the common modes where it found
# the least and the greatest Gm, each printing the same four devices' gm

proc tt_deck {title body} {
    global root
    return [join [list "* $title" [linamp::header tt] ".param vdd=1.8" \
        ".include [file join $root build spice linamp.spice]" $body] \n]\n
}

set sweep_lines {}
set inside 0
foreach line [split $deck \n] {
    if {[regexp -nocase {^\.subckt } $line]} {
        set inside 1
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set inside 0
    } elseif {!$inside && ![string match {\**} $line]} {
        lappend sweep_lines $line
    }
}

set gm_paths {
    gm_p_inp @m.xdut.xinput_p.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
    gm_p_inn @m.xdut.xinput_p.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
    gm_n_inp @m.xdut.xinput_n.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
    gm_n_inn @m.xdut.xinput_n.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
}

proc op_deck {level} {
    global gm_paths
    set lines [list "xdut vdd 0 inp out out linamp" "Vdd vdd 0 1.8" "Vin inp 0 $level" "Vmid mid 0 0.9" \
        "Rload out mid 200" "Cload out 0 10p" ".control" "set num_threads=1" "op"]
    dict for {name path} $gm_paths {
        lappend lines "let $name = $path"
    }
    lappend lines "print [dict keys $gm_paths]" ".endc" ".end"
    return [tt_deck "linamp follower at $level V input, tt" [join $lines \n]]
}

test icmr-tt-operating-points "the sweep's Gm ratio at tt is within 1 % of two operating points'" -body {
    set sweep_run [linamp::run_decks [list sweep [tt_deck "linamp icmr sweep at tt" [join $sweep_lines \n]]] \
        [file join $work tt]]
    set swept [figures [post [dict get $sweep_run sweep folder]]]
    set least_at [dict get $swept gm_least_at_v]
    set greatest_at [dict get $swept gm_greatest_at_v]
    set op_runs [linamp::run_decks [list least [op_deck $least_at] greatest [op_deck $greatest_at]] \
        [file join $work tt_op]]
    set gm {}
    foreach run {least greatest} {
        set values [linamp::printed [dict get $op_runs $run output] [dict keys $gm_paths]]
        dict set gm $run [expr {([dict get $values gm_p_inp] + [dict get $values gm_p_inn]) / 2.0 \
            + ([dict get $values gm_n_inp] + [dict get $values gm_n_inn]) / 2.0}]
    }
    set ratio [expr {[dict get $gm greatest] / [dict get $gm least]}]
    set swept_ratio [dict get $swept gm_ratio]
    list [expr {abs($ratio / $swept_ratio - 1) <= 0.01}] [format %.4f $swept_ratio] [format %.4f $ratio] \
        $least_at $greatest_at
} -match glob -result {1 * * * *}

cleanupTests
