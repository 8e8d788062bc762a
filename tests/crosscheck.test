# The mirror and pair benches against a second calculation, on schematic netlists at tt

source [file join $env(TARSEL_ROOT) tests common.tcl]

set work [tcltest::temporaryDirectory]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# Build cells and netlist their schematics, once each in this run; gives the netlist paths
proc schematic_netlists {cells} {
    global root work
    set out [file join $work cells]
    set paths {}
    foreach cell $cells {
        set path [file join $out spice $cell.spice]
        if {![file exists $path]} {
            tarsel::cell::build [file join $root cells $cell.tcl] $out
            netlist [file join $out xschem $cell.sch] [file join $out spice]
        }
        lappend paths $path
    }
    return $paths
}

# A bench as signoff runs it, with the kit's tt models, the supply and the netlists put in.
# edits is a list of {old new} line replacements, each of which must match.
proc bench_deck {bench netlists {edits {}}} {
    global models
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle
    foreach edit $edits {
        lassign $edit old new
        set index [lsearch -exact $lines $old]
        if {$index < 0} {
            error "bench_deck: no line '$old' in $bench"
        }
        lset lines $index $new
    }
    set deck [list [lindex $lines 0] ".lib $models tt" ".param vdd=1.8"]
    foreach path $netlists {
        lappend deck ".include $path"
    }
    foreach line [lrange $lines 1 end] {
        lappend deck $line
        if {$line eq ".control"} {
            lappend deck "set num_threads=1"
        }
    }
    return [join $deck \n]\n
}

# Run ngspice in batch and give every 'name = value' line as a list of name value pairs.
# An ngspice error, or fewer values of a name than expected, fails.
proc simulate {name text expected} {
    global work
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "simulate $name: ngspice failed: [string range $output end-400 end]"
    }
    if {[regexp -line {^(Error|Fatal).*$} $output line]} {
        error "simulate $name: $line"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "simulate $name: '$line' holds no number"
            }
            lappend values $key $value
        }
    }
    dict for {key count} $expected {
        set found 0
        foreach {k v} $values {
            if {$k eq $key} { incr found }
        }
        if {$found != $count} {
            error "simulate $name: $found values of $key, expected $count"
        }
    }
    return $values
}

proc values_of {values key} {
    set result {}
    foreach {k v} $values {
        if {$k eq $key} { lappend result $v }
    }
    return $result
}

set mirrors {mirror_n_min mirror_n_tail mirror_n_large mirror_p_min mirror_p_sum mirror_p_large}
set pairs {pair_nl_min pair_nl_in pair_nl_large pair_pl_min pair_pl_in pair_pl_large}

# Mirror: identical devices with equal drain voltages copy exactly, so the schematic netlist
# must give close to zero. A wrong ratio N in the bench would show as tens of percent.
test crosscheck-mirror-schematic "every mirror's ratio error on its schematic netlist is under 0.05 %" -body {
    set deck [bench_deck [file join $root benches mirror.sp] [schematic_netlists $mirrors]]
    set errors [values_of [simulate mirror $deck {ratio_err_pct 6}] ratio_err_pct]
    puts "mirror ratio errors on the schematic netlists, %: $errors"
    set bad {}
    foreach cell $mirrors value $errors {
        if {$value >= 0.05} {
            lappend bad "$cell $value"
        }
    }
    set bad
} -result {}

# Pair: with the A load 1 % high, the drains match only when I_A is 1 % lower, so the offset
# is -dR/R x I/gm for an nfet pair (+ for a pfet pair, whose current falls as its gate rises).
# I and gm come from a second run without the loop: moving GA by +-50 uV with the tail fixed
# moves I_A by gm/2 per volt.
proc pair_gm {cell vcm vds_supply pmos tail} {
    global work models
    set netlist [file join $work cells spice $cell.spice]
    set lines [list "* gm of one side of $cell" ".lib $models tt" ".param vdd=1.8" ".include $netlist" \
        "Vdd vdd 0 1.8" "Vgb gb 0 $vcm" "Vga ga 0 $vcm"]
    if {$pmos} {
        lappend lines "X1 ga gb da db s vdd $cell" "It vdd s $tail" "Vma da 0 0.3" "Vmb db 0 0.3"
    } else {
        lappend lines "X1 ga gb da db s 0 $cell" "It s 0 $tail" "Vma vdd da 0.3" "Vmb vdd db 0.3"
    }
    lappend lines ".control" "set num_threads=1" \
        "alter vga dc = [expr {$vcm + 50e-6}]" "op" "let high = abs(i(vma))" "print high" \
        "alter vga dc = [expr {$vcm - 50e-6}]" "op" "let low = abs(i(vma))" "print low" \
        "alter vga dc = $vcm" "op" "let ia = abs(i(vma))" "print ia" ".endc" ".end"
    set values [simulate ${cell}_gm [join $lines \n]\n {high 1 low 1 ia 1}]
    set swing [expr {abs([values_of $values high] - [values_of $values low])}]
    return [list [values_of $values ia] [expr {2 * $swing / 100e-6}]]
}

foreach {cell index pmos tail load edit sign} {
    pair_nl_in 2 0 200u 3k  {{Ra2 vdd da2 3k} {Ra2 vdd da2 3.03k}} -1
    pair_pl_in 5 1 200u 3k  {{Ra5 da5 0 3k} {Ra5 da5 0 3.03k}}    1
} {
    test crosscheck-$cell-load "$cell: offset with a 1 % high A load equals dR/R x I/gm with its sign" -body {
        set netlists [schematic_netlists $pairs]
        set equal [bench_deck [file join $root benches pair.sp] $netlists \
            [list [list ".endc" "print v(ga$index)-v(cm)\n.endc"]]]
        set unequal [bench_deck [file join $root benches pair.sp] $netlists \
            [list $edit [list ".endc" "print v(ga$index)-v(cm)\n.endc"]]]
        set base [simulate ${cell}_equal $equal {vos_uv 6}]
        set skewed [simulate ${cell}_unequal $unequal {vos_uv 6}]
        set measured [expr {[lindex [values_of $skewed "v(ga$index)-v(cm)"] 0] - [lindex [values_of $base "v(ga$index)-v(cm)"] 0]}]
        lassign [pair_gm $cell 0.9 1.8 $pmos $tail] current gm
        set expected [expr {$sign * 0.01 * $current / $gm}]
        set ratio [expr {$measured / $expected}]
        puts [format "%s: offset %.2f uV against dR/R x I/gm = %.2f uV (I %.2f uA, gm %.1f uS)" \
            $cell [expr {$measured * 1e6}] [expr {$expected * 1e6}] [expr {$current * 1e6}] [expr {$gm * 1e6}]]
        expr {$ratio > 0.9 && $ratio < 1.1 ? "agrees" : "measured $measured V, expected $expected V"}
    } -result agrees
}

# Ladder: with the first segment of ladder_bias at half length, the taps follow the divider of
# the segment resistances. Those come from a second run of one kit resistor at each length.
proc kit_resistance {class length} {
    global models
    set lines [list "* one res_high_po_$class of L=$length" ".lib $models tt" \
        "V1 a 0 1" "X1 a 0 0 sky130_fd_pr__res_high_po_$class L=$length mult=1" \
        ".control" "set num_threads=1" "op" "let r = 1 / abs(i(v1))" "print r" ".endc" ".end"]
    return [values_of [simulate res_${class}_$length [join $lines \n]\n {r 1}] r]
}

test crosscheck-ladder-divider "ladder_bias with a short first segment: the bench's tap error equals the divider's" -body {
    set netlists [schematic_netlists {ladder_min ladder_bias ladder_large}]
    set path [lindex $netlists 1]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regsub {(XR1 T1 P B sky130_fd_pr__res_high_po_0p69 L=)12 } $text {\16 } text]} {
        error "ladder_bias netlist has no first segment of L=12"
    }
    set edited [file join $work ladder_bias_short.spice]
    set handle [open $edited w]
    puts -nonewline $handle $text
    close $handle
    set deck [bench_deck [file join $root benches ladder.sp] [lreplace $netlists 1 1 $edited]]
    set printed [lindex [values_of [simulate ladder_short $deck {ratio_err_pct 3}] ratio_err_pct] 1]

    set short [kit_resistance 0p69 6]
    set long [kit_resistance 0p69 12]
    set total [expr {$short + 3 * $long}]
    set worst 0.0
    foreach k {1 2 3} {
        set tap [expr {(4 - $k) * $long / $total}]
        set ideal [expr {(4 - $k) / 4.0}]
        set worst [expr {max($worst, abs($tap / $ideal - 1))}]
    }
    set expected [expr {$worst * 100}]
    puts [format "ladder_bias, first segment at L=6: bench %.4f %%, divider of %.1f and 3 x %.1f ohm %.4f %%" \
        $printed $short $long $expected]
    expr {abs($printed / $expected - 1) < 0.01 ? "agrees" : "bench $printed %, divider $expected %"}
} -result agrees

# MIM: the bench's AC reading of mim_miller's group against the model card by hand. At tt the
# card gives C = 2.0 fF/um2 x (W + 0.15 um) x (L + 0.15 um) a unit (sw_cap_mim_ca and
# sw_cap_mim_dw of parameters_cap_nom.spice), so four 12.06 um units make
# 4 x 2.0 x 12.21 x 12.21 fF = 1192.67 fF.
test crosscheck-mim-miller "mim_miller's capacitance read by the bench equals the model card by hand" -body {
    set netlists [schematic_netlists {mim_min mim_miller mim_pair mim_large}]
    set deck [bench_deck [file join $root benches mimcap.sp] $netlists \
        [list [list "print cap_err_pct" "print cap_err_pct\nlet miller_ff = abs(imag(i(vba2))) / (2 * pi * 1e6) * 1e15\nprint miller_ff"]]]
    set values [simulate mim_miller $deck {cap_err_pct 6 miller_ff 1}]
    set measured [values_of $values miller_ff]
    set hand [expr {4 * 2.0 * (12.06 + 0.15) * (12.06 + 0.15)}]
    puts [format "mim_miller: bench %.2f fF, model card by hand %.2f fF" $measured $hand]
    expr {abs($measured / $hand - 1) < 0.002 ? "agrees" : "bench $measured fF, hand $hand fF"}
} -result agrees

# The helpers themselves
test crosscheck-missing-cell "a deck whose cell has no netlist fails" -body {
    refusal {simulate missing "* missing cell\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n" {x 1}}
} -match glob -result {simulate missing: *}

test crosscheck-missing-value "fewer values than expected fail" -body {
    refusal {simulate short "* one value\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nprint v(a)\n.endc\n.end\n" {v(a) 2}}
} -result {simulate short: 1 values of v(a), expected 2}

test crosscheck-bad-edit "an edit that matches no bench line fails" -body {
    refusal {bench_deck [file join $root benches pair.sp] {} {{{Ra9 x y 1k} {Ra9 x y 2k}}}}
} -match glob -result {bench_deck: no line 'Ra9 x y 1k' in *pair.sp}

cleanupTests
