# linamp startup bench: post_startup.tcl on made-up runs, the deck that xschem writes, and the
# reference current at tt against the core's VGS over the kit's ladder resistance

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root sizing linamp.tcl]

set work [tcltest::temporaryDirectory]
set post_script [file join $root benches linamp post_startup.tcl]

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

# A run log as the deck prints it: the operating point by print, the rest by meas
proc run_log {op fast slow held release} {
    set lines [list [format "ref_op_ua = %s" $op]]
    foreach {name value} [list ref_ramp_1us_ua $fast ref_ramp_100us_ua $slow \
            ref_held_ua $held ref_release_ua $release] {
        lappend lines [format "%-20s=  %s" $name $value]
    }
    return [join $lines \n]\n
}

proc run_folder {name {log ""}} {
    global work
    set folder [file join $work runs $name]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        write_file [file join $folder run.log] $log
    }
    return $folder
}

# post_startup.tcl as signoff runs it: exit status, standard output and standard error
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

# The three ratios of a run that passed, else its exit status and message
proc ratios {result} {
    lassign $result status output errors
    if {$status != 0} {
        return "exit $status: $errors"
    }
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^bias_ratio = (\S+)$} $line -> value]} {
            return "unread line '$line'"
        }
        lappend values $value
    }
    return $values
}

# Arithmetic on made-up runs; the budget's design current is 11.5 uA, so the window is
# 5.75 uA to 23 uA

test startup-post-usage "an argument, or no SIGNOFF_DIR, fails" -body {
    set folder [run_folder usage [run_log 11.5 11.5 11.5 0 11.5]]
    list [post $folder tt] [post ""]
} -result {{1 {} {post_startup.tcl: usage: tclsh benches/linamp/post_startup.tcl, with no arguments}} {1 {} {post_startup.tcl: SIGNOFF_DIR is not set}}}

test startup-post-good "each case's current over the operating point's, in the order 1 us, 100 us, release" -body {
    ratios [post [run_folder good [run_log 1.0e+01 1.0e+01 9.9e+00 7.7e-11 1.02e+01]]]
} -result {1 0.99 1.02}

# Each edge, just inside and just past it, in each case's place with the others at the
# operating point; the edges themselves count as inside
test startup-post-window "a current just past 0.5 or 2 times 11.5 uA reads 0, one on or inside an edge is a ratio" -body {
    set results {}
    foreach place {0 1 2} {
        foreach current {5.74 5.75 5.76 22.99 23 23.01} {
            set currents [lreplace {11.5 11.5 11.5} $place $place $current]
            lassign $currents fast slow release
            set folder [run_folder window_${place}_$current [run_log 11.5 $fast $slow 1e-10 $release]]
            lappend results [lindex [ratios [post $folder]] $place]
        }
    }
    set results
} -result {0 0.5 0.50087 1.99913 2 0 0 0.5 0.50087 1.99913 2 0 0 0.5 0.50087 1.99913 2 0}

test startup-post-dead "a reference dead at the operating point and after every case reads 0, not 1" -body {
    ratios [post [run_folder dead [run_log 9.0e-05 9.0e-05 9.0e-05 7.7e-11 9.0e-05]]]
} -result {0 0 0}

test startup-post-dead-release "a reference that ramps up but stays dead after the release reads 0 there only" -body {
    ratios [post [run_folder dead_release [run_log 1.1486e+01 1.1486e+01 1.1486e+01 7.7e-11 3.657e-05]]]
} -result {1 1 0}

test startup-post-op "an operating point with no current, or a negative one, fails" -body {
    list [post [run_folder op_zero [run_log 0 11.5 11.5 0 11.5]]] \
        [post [run_folder op_negative [run_log -1e-3 11.5 11.5 0 11.5]]]
} -result {{1 {} {post_startup.tcl: the operating point carries 0.0 uA in the reference}} {1 {} {post_startup.tcl: the operating point carries -0.001 uA in the reference}}}

# The hold must leave under 1 % of 11.5 uA, 0.115 uA, in the reference, either sign
test startup-post-held "a held current of 0.114 uA is read; 0.116 uA either way fails" -body {
    list [ratios [post [run_folder held_inside [run_log 11.5 11.5 11.5 0.114 11.5]]]] \
        [post [run_folder held_past [run_log 11.5 11.5 11.5 0.116 11.5]]] \
        [post [run_folder held_negative [run_log 11.5 11.5 11.5 -0.116 11.5]]]
} -result {{1 1 1} {1 {} {post_startup.tcl: the reference carries 0.116 uA while held, not under 0.115 uA, so the hold did not reach it}} {1 {} {post_startup.tcl: the reference carries -0.116 uA while held, not under 0.115 uA, so the hold did not reach it}}}

test startup-post-missing "a run without its log, or a log without the release case, fails" -body {
    set log [run_log 11.5 11.5 11.5 0 11.5]
    set lines [split [string trimright $log \n] \n]
    list [post [run_folder missing_log]] \
        [post [run_folder missing_case [join [lrange $lines 0 end-1] \n]\n]]
} -match glob -result {{1 {} {post_startup.tcl: no readable run log */missing_log/run.log}} {1 {} {post_startup.tcl: linamp::printed: no value of ref_release_ua}}}

test startup-post-garbled "a current with a letter in it, or printed twice, fails" -body {
    set log [run_log 11.5 11.5 11.5 0 11.5]
    list [post [run_folder garbled [string map {"ref_ramp_100us_ua   =  11.5" "ref_ramp_100us_ua   =  11.S"} $log]]] \
        [post [run_folder twice "$log[run_log 11.5 11.5 11.5 0 11.5]"]]
} -result {{1 {} {post_startup.tcl: linamp::printed: line 3, ref_ramp_100us_ua: '11.S' is not a number}} {1 {} {post_startup.tcl: linamp::printed: ref_op_ua printed twice, again at line 6}}}

# The deck, written here as 'make linamp' writes it

set built [catch {exec make -s -C $root linamp 2>@1} make_output]
test startup-parts-built "make builds the parts' symbols and the schematic's netlist" -body {
    list $built [file exists [file join $root build spice linamp.spice]]
} -result {0 1}

set deck_folder [file join $work decks]
file mkdir $deck_folder
set env(XSCHEM_USER_LIBRARY_PATH) [file join $root build xschem]:[file join $root blocks linamp]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
file mkdir [file join $env(HOME) .xschem]
catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
    -o $deck_folder [file join $root benches linamp startup.sch] 2>@1}
set deck_path [file join $deck_folder startup.spice]
set deck [expr {[file exists $deck_path] ? [read_file $deck_path] : ""}]

namespace eval ::sizes [list source [file join $root blocks linamp sizes.tcl]]
set ladder [dict get $::sizes::sizes ref_res]

test startup-deck-written "xschem writes the deck with its title line, one thread and no model file" -body {
    list [regexp "^\\*\\* sch_path: \[^\n\]*/benches/linamp/startup.sch\n" $deck] \
        [regexp {\n\.control\nset num_threads=1\n} $deck] \
        [regexp -nocase -line {^\s*\.(include|inc|lib)\M} $deck]
} -result {1 1 0}

test startup-deck-replica "the bench's replica is the reference ladder of sizes.tcl, in series from the sense source to ground" -body {
    set class sky130_fd_pr__[dict get $ladder device]
    set ends {}
    set lengths {}
    foreach {line top bottom length} [regexp -all -inline -line \
            "^XR\\d+ (\\S+) (\\S+) 0 $class L=(\\S+) mult=1 m=1\$" $deck] {
        lappend ends $top $bottom
        lappend lengths $length
    }

    # A series chain holds each inner node twice and each end once
    set once {}
    foreach node [lsort -unique $ends] {
        if {[llength [lsearch -all -exact $ends $node]] == 1} {
            lappend once $node
        }
    }
    list [llength $lengths] [lsort -unique $lengths] $once \
        [regexp -line {^Vsense COPY RT0 0$} $deck] [regexp -line {^Ecopy COPY 0 xdut\.x 0 1$} $deck]
} -result [list [dict get $ladder segments] [dict get $ladder length] {0 RT0} 1 1]

# The bench at tt against a hand calculation, both on build/spice/linamp.spice with the
# sizing's models. The reference current is the core's VGS, v(x), over the ladder: each
# segment is a head plus a resistance per length, from the kit's resistor at two lengths.

proc tt_deck {title body} {
    global root
    return [join [list "* $title" [linamp::header tt] ".param vdd=1.8" \
        ".include [file join $root build spice linamp.spice]" $body] \n]\n
}

set bench_lines {}
set inside 0
foreach line [split $deck \n] {
    if {[regexp -nocase {^\.subckt } $line]} {
        set inside 1
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set inside 0
    } elseif {!$inside && ![string match {\**} $line]} {
        lappend bench_lines $line
    }
}
set bench_deck [tt_deck "linamp startup bench at tt" [join $bench_lines \n]]

set vgs_deck [tt_deck "linamp reference core's VGS at tt" [join {
    "Vdd vdd 0 1.8" "Vin inp 0 0.9" "Vmid mid 0 0.9" "Rload out mid 200" "Cload out 0 10p"
    "xdut vdd 0 inp out out linamp"
    ".nodeset v(xdut.x)=0.9 v(xdut.na)=1.5 v(xdut.vbp)=1.2 v(xdut.vbn)=0.7"
    ".control" "set num_threads=1" "option numdgt=7" "op" "let vgs_core = v(xdut.x)" "print vgs_core"
    ".endc" ".end"
} \n]]

test startup-bench-hand "the reference current at tt is within 2 % of v(x) over the kit's ladder resistance" -body {
    set runs [linamp::run_decks [list bench $bench_deck vgs $vgs_deck resistor [linamp::resistor_deck]] \
        [file join $work hand]]
    set bench [linamp::printed [dict get $runs bench output] ref_op_ua]
    set vgs [dict get [linamp::printed [dict get $runs vgs output] vgs_core] vgs_core]
    lassign [dict get [linamp::resistor_from [dict get $runs resistor output]] [dict get $ladder device]] \
        head per_um
    set ohms [expr {[dict get $ladder segments] * ($head + $per_um * [dict get $ladder length])}]
    set hand [expr {$vgs / $ohms * 1e6}]
    set measured [dict get $bench ref_op_ua]
    list [expr {abs($measured / $hand - 1) <= 0.02}] [format %.4f $measured] [format %.4f $hand] \
        [format %.4f $vgs] [format %.1f $ohms]
} -match glob -result {1 * * * *}

test startup-bench-tt-post "the tt run through post_startup.tcl gives three ratios within the locked 0.95 to 1.05" -body {
    set folder [file join $work hand bench]
    file copy -force [file join $folder ngspice.log] [file join $folder run.log]
    set values [ratios [post $folder]]
    list [llength $values] [lmap value $values {expr {$value >= 0.95 && $value <= 1.05}}]
} -result {3 {1 1 1}}

cleanupTests
