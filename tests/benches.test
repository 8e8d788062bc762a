# linamp benches: post.tcl on made-up runs, the decks that xschem writes, and the Tian probe
# against a loop broken by an inductor and a capacitor at tt

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root sizing linamp.tcl]

set work [tcltest::temporaryDirectory]
set cases [file join $root tests cases benches]
set post_script [file join $root benches linamp post.tcl]
set benches {op tian stability acl thd}
set levels {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}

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

# A run folder from case files (TARGET CASE) and written texts (TARGET TEXT)
proc run_folder {name copies {texts {}}} {
    global work cases
    set folder [file join $work runs $name]
    file delete -force $folder
    file mkdir $folder
    foreach {target case} $copies {
        file copy [file join $cases $case] [file join $folder $target]
    }
    foreach {target text} $texts {
        write_file [file join $folder $target] $text
    }
    return $folder
}

# post.tcl as signoff runs it: exit status, standard output and standard error
proc post {folder arguments} {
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

# The figures of a run that passed, as a dict; a failed run gives its message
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
        dict lappend values $name $value
    }
    return $values
}

# Each figure against its hand value, within a tolerance
proc near {values expected {tolerance 1e-6}} {
    if {[catch {dict size $values}]} {
        return $values
    }
    set wrong {}
    foreach {name want} $expected {
        if {![dict exists $values $name]} {
            lappend wrong "$name missing"
            continue
        }
        set got [dict get $values $name]
        if {[llength $got] != [llength $want]} {
            lappend wrong "$name: $got, expected $want"
            continue
        }
        foreach one $got other $want {
            if {abs($one - $other) > $tolerance} {
                lappend wrong "$name: $got, expected $want"
                break
            }
        }
    }
    if {[dict size $values] != [llength $expected] / 2} {
        lappend wrong "names [dict keys $values]"
    }
    return [expr {[llength $wrong] ? $wrong : "ok"}]
}

# Every level on one case file, with others in place of some
proc level_copies {base {others {}}} {
    global levels
    set copies {}
    foreach level $levels {
        set case $base
        if {[dict exists $others $level]} {
            set case [dict get $others $level]
        }
        lappend copies loop_[string map {. p} $level].txt $case
    }
    return $copies
}

proc acl_log {low middle high} {
    return "out_0p3 = $low\nout_0p9 = $middle\nout_1p5 = $high\n"
}

# Two periods after ten settling ones, 64 samples a period, and the first sample of the next
# period that linearize also writes. OUT is the drive at the given gain with a second harmonic
# and a 12th, which lies past the ten harmonics that THD counts.
proc thd_text {gain_db second_dbc twelfth_dbc {moved {}}} {
    set pi [expr {acos(-1)}]
    set count 128
    set step [expr {0.4e-6 / $count}]
    set fundamental [expr {0.5 * 10 ** ($gain_db / 20.0)}]
    set second [expr {$fundamental * 10 ** ($second_dbc / 20.0)}]
    set twelfth [expr {$fundamental * 10 ** ($twelfth_dbc / 20.0)}]
    set lines [list " time             v(out)           v(in)"]
    for {set n 0} {$n <= $count} {incr n} {
        set angle [expr {2 * $pi * 2 * $n / $count}]
        set time [expr {2e-6 + $n * $step}]
        if {[dict exists $moved $n]} {
            set time [expr {$time + [dict get $moved $n] * $step}]
        }
        set in [expr {0.9 + 0.5 * sin($angle)}]
        set out [expr {0.9 + $fundamental * sin($angle) + $second * sin(2 * $angle) \
            + $twelfth * sin(12 * $angle)}]
        lappend lines [format " %.9e  %.9e  %.9e" $time $out $in]
    }
    return [join $lines \n]\n
}

set branch_log "branch_op = 1.000000e-04\nbranch_least = 8.000000e-05\n"

# Modes and their inputs

test benches-post-usage "post.tcl without a mode, with an unknown one, or without SIGNOFF_DIR fails" -body {
    set folder [run_folder usage {loop_0p9.txt loop_one.txt}]
    list [post $folder {}] [post $folder phase] [post "" tian]
} -match glob -result [list \
    {1 {} {post.tcl: usage: tclsh benches/linamp/post.tcl MODE, with MODE one of tian, stability, acl, thd}} \
    {1 {} {post.tcl phase: usage: *}} \
    {1 {} {post.tcl tian: SIGNOFF_DIR is not set}}]

test benches-tian-good "tian: the figures of a made-up loop against hand values" -body {
    post [run_folder tian_good {loop_0p9.txt loop_one.txt}] tian
} -result {0 {pm_deg = 65
ugf_mhz = 10
gain_margin_db = 26.25
dc_loop_gain_db = 40} {}}

test benches-tian-no-180 "tian: with no -180 deg crossing the gain margin is minus the last loop gain" -body {
    near [figures [post [run_folder tian_no_180 {loop_0p9.txt loop_no_180.txt}] tian]] \
        {pm_deg 75 ugf_mhz 10 gain_margin_db 60 dc_loop_gain_db 40}
} -result ok

test benches-tian-missing "tian: a run without its loop file fails" -body {
    post [run_folder tian_missing {}] tian
} -match glob -result {1 {} {post.tcl tian: linamp::read_table: no readable file */tian_missing/loop_0p9.txt}}

test benches-tian-garbled "tian: a loop file with a letter in a number fails with its line" -body {
    post [run_folder tian_garbled {loop_0p9.txt loop_garbled.txt}] tian
} -match glob -result {1 {} {post.tcl tian: *loop_0p9.txt line 4: '-1.3O00000e+02' is not a number}}

test benches-stability-least-first "stability: the least margins at the first level" -body {
    near [figures [post [run_folder stability_first [level_copies loop_one.txt {0.3 loop_low.txt}]] stability]] \
        {level_pm_deg 45 level_gain_margin_db 23 level_crossings 1}
} -result ok

test benches-stability-least-last "stability: the least margins at the last level" -body {
    near [figures [post [run_folder stability_last [level_copies loop_one.txt {1.5 loop_low.txt}]] stability]] \
        {level_pm_deg 45 level_gain_margin_db 23 level_crossings 1}
} -result ok

test benches-stability-one-crossing "stability: one 0 dB crossing at every level" -body {
    near [figures [post [run_folder stability_one [level_copies loop_one.txt]] stability]] \
        {level_pm_deg 65 level_gain_margin_db 26.25 level_crossings 1}
} -result ok

test benches-stability-three-first "stability: three 0 dB crossings at the first level" -body {
    near [figures [post [run_folder stability_three_first [level_copies loop_one.txt {0.3 loop_three.txt}]] stability]] \
        {level_pm_deg 30 level_gain_margin_db 25 level_crossings 3}
} -result ok

test benches-stability-three-last "stability: three 0 dB crossings at the last level" -body {
    near [figures [post [run_folder stability_three_last [level_copies loop_one.txt {1.5 loop_three.txt}]] stability]] \
        {level_pm_deg 30 level_gain_margin_db 25 level_crossings 3}
} -result ok

test benches-stability-missing "stability: a run without one level's file fails, naming the level" -body {
    set copies [level_copies loop_one.txt]
    set folder [run_folder stability_missing $copies]
    file delete [file join $folder loop_1p1.txt]
    post $folder stability
} -match glob -result {1 {} {post.tcl stability: level 1.1 V: linamp::read_table: no readable file */loop_1p1.txt}}

test benches-stability-garbled "stability: one level's garbled file fails" -body {
    post [run_folder stability_garbled [level_copies loop_one.txt {0.7 loop_garbled.txt}]] stability
} -match glob -result {1 {} {post.tcl stability: level 0.7 V: *loop_0p7.txt line 4: '-1.3O00000e+02' is not a number}}

test benches-acl-peak-first "acl: bandwidth at each level and the most peaking, at the first level" -body {
    set folder [run_folder acl_first {acl_0p3.txt acl_peak.txt acl_0p9.txt acl_flat.txt acl_1p5.txt acl_flat.txt} \
        [list run.log [acl_log 0.3 0.9 1.5]]]
    near [figures [post $folder acl]] {bw_mhz {100 316.228 316.228} peaking_db 2} 1e-3
} -result ok

test benches-acl-peak-last "acl: the most peaking at the last level" -body {
    set folder [run_folder acl_last {acl_0p3.txt acl_flat.txt acl_0p9.txt acl_flat.txt acl_1p5.txt acl_peak.txt} \
        [list run.log [acl_log 0.3 0.9 1.5]]]
    near [figures [post $folder acl]] {bw_mhz {316.228 316.228 100} peaking_db 2} 1e-3
} -result ok

# Rule S2: OUT 9.9 mV and 10.1 mV from 0.3 V either way, and the low-frequency gain 0.49 dB
# below unity, 0.51 dB below and 0.51 dB above
test benches-acl-s2 "acl: rule S2 on each side of 10 mV and of 0.5 dB" -body {
    set results {}
    foreach {label out case} {
        high_inside 0.3099 acl_flat.txt high_past 0.3101 acl_flat.txt
        low_inside 0.2901 acl_flat.txt low_past 0.2899 acl_flat.txt
        gain_inside 0.3 acl_low.txt gain_past 0.3 acl_lower.txt gain_over 0.3 acl_high.txt
    } {
        set folder [run_folder acl_s2_$label [list acl_0p3.txt $case acl_0p9.txt acl_flat.txt acl_1p5.txt acl_flat.txt] \
            [list run.log [acl_log $out 0.9 1.5]]]
        set values [figures [post $folder acl]]
        lappend results $label [format %.3f [lindex [dict get $values bw_mhz] 0]]
    }
    set results
} -result {high_inside 316.228 high_past 0.000 low_inside 316.228 low_past 0.000 gain_inside 316.228 gain_past 0.000 gain_over 0.000}

test benches-acl-missing-file "acl: a run without one level's sweep fails" -body {
    post [run_folder acl_missing_file {acl_0p3.txt acl_flat.txt acl_0p9.txt acl_flat.txt} \
        [list run.log [acl_log 0.3 0.9 1.5]]] acl
} -match glob -result {1 {} {post.tcl acl: linamp::read_table: no readable file */acl_1p5.txt}}

test benches-acl-missing-level "acl: a run log without OUT at one level fails" -body {
    post [run_folder acl_missing_level {acl_0p3.txt acl_flat.txt acl_0p9.txt acl_flat.txt acl_1p5.txt acl_flat.txt} \
        [list run.log "out_0p3 = 0.3\nout_1p5 = 1.5\n"]] acl
} -result {1 {} {post.tcl acl: linamp::printed: no value of out_0p9}}

test benches-acl-no-log "acl: a run without its log fails" -body {
    post [run_folder acl_no_log {acl_0p3.txt acl_flat.txt acl_0p9.txt acl_flat.txt acl_1p5.txt acl_flat.txt}] acl
} -match glob -result {1 {} {post.tcl acl: no readable run log */acl_no_log/run.log}}

test benches-acl-garbled-sweep "acl: a sweep row with a value missing fails" -body {
    post [run_folder acl_garbled_sweep {acl_0p3.txt acl_flat.txt acl_0p9.txt acl_garbled.txt acl_1p5.txt acl_flat.txt} \
        [list run.log [acl_log 0.3 0.9 1.5]]] acl
} -match glob -result {1 {} {post.tcl acl: linamp::read_table: */acl_0p9.txt line 4: 1 fields, expected 2}}

test benches-acl-garbled-log "acl: an OUT value that is not a number fails" -body {
    post [run_folder acl_garbled_log {acl_0p3.txt acl_flat.txt acl_0p9.txt acl_flat.txt acl_1p5.txt acl_flat.txt} \
        [list run.log [acl_log 0.3 0.9V 1.5]]] acl
} -result {1 {} {post.tcl acl: linamp::printed: line 2, out_0p9: '0.9V' is not a number}}

test benches-thd-good "thd: THD, fundamental, residual and the branch ratio against hand values" -body {
    near [figures [post [run_folder thd_good {} [list thd.txt [thd_text 0 -60 -55] run.log $branch_log]] thd]] \
        {thd_dbc -60 fund_db 0 residual_dbc -55 branch_min_ratio 0.8} 1e-4
} -result ok

# The fundamental rule at 0.99 dB and 1.01 dB below unity, the residual rule at -50.1 dBc and
# -49.9 dBc
test benches-thd-rules "thd: THD is 0 just past each rule and measured just inside it" -body {
    set results {}
    foreach {label gain residual} {
        gain_inside -0.99 -55 gain_past -1.01 -55 residual_inside 0 -50.1 residual_past 0 -49.9
    } {
        set folder [run_folder thd_$label {} [list thd.txt [thd_text $gain -60 $residual] run.log $branch_log]]
        set values [figures [post $folder thd]]
        lappend results $label
        foreach name {thd_dbc fund_db residual_dbc} {
            lappend results [format %.2f [expr {round([dict get $values $name] * 100) / 100.0}]]
        }
    }
    set results
} -result {gain_inside -60.00 -0.99 -55.00 gain_past 0.00 -1.01 -55.00 residual_inside -60.00 0.00 -50.10 residual_past 0.00 0.00 -49.90}

test benches-thd-missing "thd: a run without its samples fails" -body {
    post [run_folder thd_missing {} [list run.log $branch_log]] thd
} -match glob -result {1 {} {post.tcl thd: linamp::read_table: no readable file */thd_missing/thd.txt}}

test benches-thd-garbled "thd: a sample that is a word fails with its line" -body {
    set text [string map {"  9.000000000e-01\n" "  nan\n"} [thd_text 0 -60 -55]]
    post [run_folder thd_garbled {} [list thd.txt $text run.log $branch_log]] thd
} -match glob -result {1 {} {post.tcl thd: linamp::read_table: *thd.txt line 2: 'nan' is not a number}}

test benches-thd-grid "thd: a sample 0.5e-3 of a step off the grid is read, 2e-3 off fails" -body {
    set inside [figures [post [run_folder thd_grid_inside {} \
        [list thd.txt [thd_text 0 -60 -55 {40 0.5e-3}] run.log $branch_log]] thd]]
    set past [post [run_folder thd_grid_past {} [list thd.txt [thd_text 0 -60 -55 {40 2e-3}] run.log $branch_log]] thd]
    list [near $inside {thd_dbc -60 fund_db 0 residual_dbc -55 branch_min_ratio 0.8} 1e-3] $past
} -result {ok {1 {} {post.tcl thd: thd.txt sample 41 lies at 2.125006 us, off the grid of 129 samples from 2 us to 2.4 us}}}

test benches-thd-short "thd: samples that stop short of the second period's end fail" -body {
    set lines [split [string trimright [thd_text 0 -60 -55] \n] \n]
    set text [join [lrange $lines 0 end-1] \n]\n
    post [run_folder thd_short {} [list thd.txt $text run.log $branch_log]] thd
} -result {1 {} {post.tcl thd: thd.txt sample 2 lies at 2.003125 us, off the grid of 128 samples from 2 us to 2.4 us}}

test benches-thd-branch "thd: a log without the branch's least current, or with none at the operating point, fails; 1 pA is read" -body {
    set text [thd_text 0 -60 -55]
    list [post [run_folder thd_branch_missing {} [list thd.txt $text run.log "branch_op = 1.0e-04\n"]] thd] \
        [post [run_folder thd_branch_zero {} [list thd.txt $text run.log "branch_op = 0\nbranch_least = 0\n"]] thd] \
        [dict get [figures [post [run_folder thd_branch_tiny {} \
            [list thd.txt $text run.log "branch_op = 1e-12\nbranch_least = 5e-13\n"]] thd]] branch_min_ratio]
} -result {{1 {} {post.tcl thd: linamp::printed: no value of branch_least}} {1 {} {post.tcl thd: the output cascode branch carries 0.0 A at the operating point}} 0.5}

# The decks, written here as 'make linamp' writes them, from the parts' symbols and the
# schematic's netlist that make builds first

set built [catch {exec make -s -C $root linamp 2>@1} make_output]
test benches-parts-built "make builds the parts' symbols and the schematic's netlist" -body {
    list $built [file exists [file join $root build spice linamp.spice]]
} -result {0 1}

set deck_folder [file join $work decks]
file mkdir $deck_folder
set env(XSCHEM_USER_LIBRARY_PATH) [file join $root build xschem]:[file join $root blocks linamp]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
file mkdir [file join $env(HOME) .xschem]
set decks {}
foreach bench $benches {
    set path [file join $deck_folder $bench.spice]
    catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
        -o $deck_folder [file join $root benches linamp $bench.sch] 2>@1}
    if {[file exists $path]} {
        dict set decks $bench [read_file $path]
    } else {
        dict set decks $bench ""
    }
}

test benches-decks-written "xschem writes all five decks, each with a title line" -body {
    set titles {}
    dict for {bench text} $decks {
        lappend titles $bench [regexp "^\\*\\* sch_path: \[^\n\]*/benches/linamp/$bench.sch\n" $text]
    }
    set titles
} -result {op 1 tian 1 stability 1 acl 1 thd 1}

test benches-decks-own-models "no deck includes a model file or library of its own" -body {
    set found {}
    dict for {bench text} $decks {
        if {[regexp -nocase -line {^\s*\.(include|inc|lib)\M.*$} $text line]} {
            lappend found "$bench: $line"
        }
    }
    set found
} -result {}

test benches-decks-threads "every deck runs ngspice on one thread, in its control block" -body {
    set threads {}
    dict for {bench text} $decks {
        lappend threads $bench [regexp {\n\.control\nset num_threads=1\n} $text]
    }
    set threads
} -result {op 1 tian 1 stability 1 acl 1 thd 1}

test benches-decks-conditions "the amplifier, its supply and its load in every deck" -body {
    set wrong {}
    dict for {bench text} $decks {
        set inp [expr {$bench eq "thd" ? "IN" : "INP"}]
        set inn [expr {$bench in {tian stability} ? "INN" : "OUT"}]
        foreach line [list "xdut VDD 0 $inp $inn OUT linamp" "Vdd VDD 0 {vdd}" "Vmid MID 0 0.9" \
                "Rload OUT MID 200 m=1" "Cload OUT 0 10p m=1"] {
            if {[string first \n$line\n $text] < 0} {
                lappend wrong "$bench: no '$line'"
            }
        }
    }
    set wrong
} -result {}

test benches-decks-probe "the THD deck's branch probe names XM1 of xcasc_n_right in the linamp netlist" -body {
    set netlist [read_file [file join $root build spice linamp.spice]]
    set probe {@m.xdut.xcasc_n_right.xm1.msky130_fd_pr__nfet_01v8_lvt[id]}
    list [regexp -line {^Xcasc_n_right \S+ \S+ \S+ \S+ linamp_casc_n_right$} $netlist] \
        [regexp {\n\.subckt linamp_casc_n_right [^\n]*\n(\*[^\n]*\n)*XM1 [^\n]* sky130_fd_pr__nfet_01v8_lvt } $netlist] \
        [regexp -all ***=$probe [dict get $decks thd]]
} -result {1 1 3}

# The Tian probe against a broken loop at tt, both on build/spice/linamp.spice with the
# sizing's models. The inductor closes the loop at DC, so the operating point is the
# follower's, and opens it for AC; the capacitor drives INN with the test signal. With INP at
# AC ground the amplifier gives v(out) = -A v(inn), and the loop gain of the follower, where
# INN is OUT, is A, so T = -v(out) / v(inn).

proc tt_deck {title body} {
    global root
    return [join [list "* $title" [linamp::header tt] ".param vdd=1.8" \
        ".include [file join $root build spice linamp.spice]" $body] \n]\n
}

set tian_lines {}
set inside 0
foreach line [split [dict get $decks tian] \n] {
    if {[regexp -nocase {^\.subckt } $line]} {
        set inside 1
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set inside 0
    } elseif {!$inside && ![string match {\**} $line]} {
        lappend tian_lines $line
    }
}
set tian_deck [tt_deck "linamp Tian probe at tt" [join $tian_lines \n]]

set broken_deck [tt_deck "linamp loop broken by 1 kH and driven through 1 F at tt" [join {
    "Vdd vdd 0 1.8" "Vin inp 0 0.9" "Vmid mid 0 0.9" "Rload out mid 200" "Cload out 0 10p"
    "Xamp vdd 0 inp inn out linamp" "Lbreak out inn 1k" "Cdrive inn drive 1" "Vdrive drive 0 DC 0 AC 1"
    ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale" "option numdgt=7"
    "ac dec 40 100 10e9" "let loop = -v(out) / v(inn)" "let mag = db(loop)"
    "let phase = 180 / pi * cph(loop)" "wrdata loop_lc.txt mag phase" ".endc" ".end"
} \n]]

test benches-tian-broken-loop "the Tian probe's phase margin at tt is within 2 deg of the broken loop's" -body {
    set loop_runs [linamp::run_decks [list tian $tian_deck broken $broken_deck] [file join $work loops]]
    set tian [figures [post [dict get $loop_runs tian folder] tian]]
    set rows [linamp::read_table [file join [dict get $loop_runs broken folder] loop_lc.txt] {mag phase}]
    set broken [linamp::loop_figures $rows]
    set probe [dict get $tian pm_deg]
    set margin [dict get $broken pm_deg]
    list [expr {abs($probe - $margin) <= 2}] [format %.2f $probe] [format %.2f $margin]
} -match glob -result {1 * *}

cleanupTests
