# gm/ID tables: a table row against its own operating point, one slice regenerated, failed
# runs, sweep and table parsing, and the lookups with their refusals

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root sizing gmid.tcl]

set work [tcltest::temporaryDirectory]
set cases [file join $root tests cases sizing gmid]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# Each value of a lookup to six significant digits, as the tables print them
proc rounded {values} {
    dict map {name value} $values {format %.6g $value}
}

# The row of a committed table nearest a gm/ID, at one length
proc nearest_row {table length gm_id} {
    set best {}
    foreach row [dict get $table rows $length] {
        set distance [expr {abs([lindex $row 2] - $gm_id)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $row
            set best_distance $distance
        }
    }
    return $best
}

# Run a deck and give its 'name = value' lines as a dict. An ngspice error, a repeated or
# missing name, or a value that is not a number fails.
proc spice_values {name text names} {
    global work
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "$name: ngspice failed: [string range $output end-400 end]"
    }
    if {[regexp -line {^\s*(Error|Fatal|ERROR)\M.*$} $output line]} {
        error "$name: $line"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value] && $key in $names} {
            if {[dict exists $values $key] || ![string is double -strict $value]} {
                error "$name: unexpected '$line'"
            }
            dict set values $key $value
        }
    }
    foreach key $names {
        if {![dict exists $values $key]} {
            error "$name: no value of $key"
        }
    }
    return $values
}

# A second device at the same bias, by other means than the sweep: its ID comes from the
# drain source's current at the table's |VGS|, its gm from two operating points 1 mV either
# side, and its |VGS| from a copy whose drain current is forced to the table's ID while a
# high-gain loop on its gate holds the drain at 0.9 V.
proc operating_point {device length row} {
    global models
    lassign $row vgs id_w
    set current [expr {$id_w * 5e-6}]
    if {[string match p* $device]} {
        set bias [list "Vd 0 d 0.9" "Vg 0 g $vgs" "Vref 0 ref 0.9" "Iforce d2 0 $current"]
        set sign -1
    } else {
        set bias [list "Vd d 0 0.9" "Vg g 0 $vgs" "Vref ref 0 0.9" "Iforce 0 d2 $current"]
        set sign 1
    }
    set lines [list "* $device operating point at one table row" ".lib $models tt" ".temp 27" \
        {*}$bias "Eloop g2 0 d2 ref 1e4" \
        "XM1 d g 0 0 sky130_fd_pr__$device W=5 L=$length nf=1 m=1" \
        "XM2 d2 g2 0 0 sky130_fd_pr__$device W=5 L=$length nf=1 m=1" \
        ".control" "set num_threads=1" \
        "op" "let id_mid = abs(i(vd))" "let vgs_forced = $sign * v(g2)" \
        "let vds_forced = $sign * v(d2)" "print id_mid vgs_forced vds_forced"]
    foreach {name step} {id_high 0.001 id_low -0.001} {
        lappend lines "alter vg dc = [expr {$vgs + $step}]" "op" "let $name = abs(i(vd))" "print $name"
    }
    lappend lines ".endc" ".end"
    set values [spice_values ${device}_op [join $lines \n]\n \
        {id_mid vgs_forced vds_forced id_high id_low}]
    dict with values {}
    set gm [expr {($id_high - $id_low) / 0.002}]
    return [dict create vgs $vgs_forced id_w [expr {$id_mid / 5e-6}] gm_id [expr {$gm / $id_mid}] \
        vds $vds_forced]
}

# Table against a separate operating point
foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    test gmid-op-$device "$device at tt, L 0.5: the row nearest gm/ID 15 agrees with its own operating point within 2 %" -body {
        set row [nearest_row [gmid::load $device tt] 0.5 15]
        set op [operating_point $device 0.5 $row]
        lassign $row vgs id_w gm_id
        puts [format "%s L 0.5: table |VGS| %s V, ID/W %s uA/um, gm/ID %s; op |VGS| %.5f V (|VDS| %.4f V), ID/W %.6g uA/um, gm/ID %.6g" \
            $device $vgs $id_w $gm_id [dict get $op vgs] [dict get $op vds] [dict get $op id_w] [dict get $op gm_id]]
        set off {}
        foreach {name value} [list vgs $vgs id_w $id_w gm_id $gm_id] {
            if {abs([dict get $op $name] / $value - 1) > 0.02} {
                lappend off "$name table $value op [dict get $op $name]"
            }
        }
        set off
    } -result {}
}

# One slice regenerated
test gmid-regenerate-slice "nfet_01v8_lvt at tt, L 0.5, swept again on its own, prints the committed rows" -body {
    set folder [file join $work slice]
    gmid::make_tables $folder [file join $work slice_runs] \
        {devices nfet_01v8_lvt corners tt lengths 0.5 command tests/gmid.test}
    set fresh [dict get [gmid::load nfet_01v8_lvt tt $folder] rows]
    set committed [dict get [gmid::load nfet_01v8_lvt tt] rows 0.5]
    puts "regenerated slice: [llength [dict get $fresh 0.5]] rows, committed [llength $committed]"
    list [dict keys $fresh] [expr {[dict get $fresh 0.5] eq $committed}]
} -result {0.5 1}

# A failed run leaves every table as it was, including the one whose run passed
test gmid-failed-run "a run that ngspice refuses fails the command, and no table is written or replaced" -body {
    set folder [file join $work failing]
    file mkdir $folder
    set handle [open [file join $folder nfet_01v8_lvt_tt.txt] w]
    puts $handle "# kept"
    close $handle
    set message [refusal {gmid::make_tables $folder [file join $work failing_runs] \
        {devices {nfet_01v8_lvt pfet_01v8_lvt} corners tt lengths 0.15}}]
    set handle [open [file join $folder nfet_01v8_lvt_tt.txt]]
    set kept [string trim [read $handle]]
    close $handle
    list [string match "gmid: pfet_01v8_lvt_tt: ngspice: Error *" $message] \
        [lsort [glob -tails -directory $folder *]] $kept
} -result {1 nfet_01v8_lvt_tt.txt {# kept}}

# Sweep files
foreach {case expected} {
    short  {%s: 5 sweep points, expected 181}
    no_cgg {%s line 1: vectors 'v-sweep @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]', expected 'v-sweep @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]'}
    nan    {%s line 4: 'nan' is not a number}
} {
    set path [file join $cases sweeps $case.txt]
    test gmid-sweep-$case "a sweep file that is $case fails with its file and line" -body {
        refusal {gmid::read_sweep $path nfet_01v8_lvt 1}
    } -result [format $expected $path]
}

test gmid-sweep-missing "a missing sweep file fails" -body {
    refusal {gmid::read_sweep [file join $work none.txt] nfet_01v8_lvt 1}
} -result "no sweep file [file join $work none.txt]"

# Rows from a sweep: W is 5 um, so 5 nA is the 1e-3 uA/um floor
test gmid-rows-floor "a point just below 1e-3 uA/um is dropped and one just above is kept" -body {
    gmid::table_rows 0.5 {
        {0.1 4.99e-9 1e-7 1e-10 1e-14}
        {0.2 5.01e-9 1e-7 1e-10 1e-14}
        {0.6 1e-5 2e-4 1e-6 1e-14}
    }
} -result {{0.5 0.2 0.001002 19.9601 0.0199601 2} {0.5 0.6 2 20 0.1 2}}

test gmid-rows-negative-gm "a kept point with negative gm fails" -body {
    refusal {gmid::table_rows 0.5 {{0.5 1e-5 -2e-4 1e-6 1e-14} {0.6 2e-5 3e-4 1e-6 1e-14}}}
} -result {L 0.5, |VGS| 0.5: gm -2e-4 and cgg 1e-14 must be positive}

test gmid-rows-too-few "a length with fewer than two points above the floor fails" -body {
    refusal {gmid::table_rows 2 {{0.1 1e-12 1e-11 1e-13 1e-14} {0.2 1e-5 2e-4 1e-6 1e-14}}}
} -result {L 2: 1 of 2 sweep points at or above 0.001 uA/um; a table needs two}

# Loading
test gmid-load-missing "a missing table fails with its path" -body {
    refusal {gmid::load nfet_01v8_lvt tt [file join $work none]}
} -result "gmid::load: no table [file join $work none nfet_01v8_lvt_tt.txt] ('make tables' writes it)"

test gmid-load-empty "an empty table fails with its path" -body {
    refusal {gmid::load nfet_01v8_lvt tt [file join $cases empty]}
} -result "gmid::load: [file join $cases empty nfet_01v8_lvt_tt.txt] is empty"

test gmid-load-word "a word in a row fails with its file and line" -body {
    refusal {gmid::load nfet_01v8_lvt tt [file join $cases word]}
} -result "gmid::load: [file join $cases word nfet_01v8_lvt_tt.txt] line 7: 'twenty' is not a number"

test gmid-load-short "a row of five columns fails with its file and line" -body {
    refusal {gmid::load nfet_01v8_lvt tt [file join $cases short]}
} -result "gmid::load: [file join $cases short nfet_01v8_lvt_tt.txt] line 7: 5 columns, expected 6"

test gmid-load-unknown "an unknown device and an unknown corner are refused" -body {
    list [refusal {gmid::load nfet_01v8_hvt tt}] [refusal {gmid::load nfet_01v8 typical}]
} -result {{gmid::load: unknown device 'nfet_01v8_hvt'; known: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt} {gmid::load: unknown corner 'typical'; known: tt, ss_hot, ss_cold, ff_hot, ff_cold}}

test gmid-committed "every committed table loads with its device's four lengths" -body {
    set wrong {}
    foreach device $gmid::devices {
        foreach corner [dict keys $gmid::corners] {
            set lengths [gmid::lengths [gmid::load $device $corner]]
            if {$lengths ne [gmid::sweep_lengths $device]} {
                lappend wrong "$device $corner: $lengths"
            }
        }
    }
    set wrong
} -result {}

# Lookups on the hand-written table. At L 0.5 gm/ID rises twice before the last branch,
# which runs from 23 down to 16 and from 0.08 to 0.32 uA/um.
set small [gmid::load nfet_01v8_lvt tt [file join $cases small]]
set small_file [file join $cases small nfet_01v8_lvt_tt.txt]

test gmid-branch "the branch starts after the last rise, not at the largest gm/ID" -body {
    gmid::branch test $small 0.5
} -result {{0.33 0.08 23 0.3 1.3} {0.34 0.16 20 0.2 1.4} {0.35 0.32 16 0.1 1.6}}

test gmid-at-edges "gm/ID exactly at each end of the branch gives that row" -body {
    list [rounded [gmid::at $small 0.5 23]] [rounded [gmid::at $small 0.5 16]]
} -result {{vgs 0.33 id_w 0.08 gm_id 23 gds_id 0.3 cgg_w 1.3} {vgs 0.35 id_w 0.32 gm_id 16 gds_id 0.1 cgg_w 1.6}}

test gmid-at-current-edges "ID/W exactly at each end of the branch gives that row" -body {
    list [rounded [gmid::at_current $small 0.5 0.08]] [rounded [gmid::at_current $small 0.5 0.32]]
} -result {{vgs 0.33 id_w 0.08 gm_id 23 gds_id 0.3 cgg_w 1.3} {vgs 0.35 id_w 0.32 gm_id 16 gds_id 0.1 cgg_w 1.6}}

foreach {name script expected} [list \
    at-above {gmid::at $small 0.5 23.001} \
        "gmid::at: gm/ID 23.001 1/V is outside 16 to 23 1/V at L 0.5 in $small_file" \
    at-below {gmid::at $small 0.5 15.999} \
        "gmid::at: gm/ID 15.999 1/V is outside 16 to 23 1/V at L 0.5 in $small_file" \
    at-peak {gmid::at $small 0.5 24} \
        "gmid::at: gm/ID 24 1/V is outside 16 to 23 1/V at L 0.5 in $small_file" \
    at-length {gmid::at $small 0.7 20} \
        "gmid::at: L 0.7 is not in $small_file; its lengths are 0.5, 1 um" \
    at-text {gmid::at $small 0.5 high} \
        "gmid::at: gm/ID 'high' is not a number" \
    current-below {gmid::at_current $small 0.5 0.0799} \
        "gmid::at_current: ID/W 0.0799 uA/um is outside 0.08 to 0.32 uA/um at L 0.5 in $small_file" \
    current-above {gmid::at_current $small 0.5 0.3201} \
        "gmid::at_current: ID/W 0.3201 uA/um is outside 0.08 to 0.32 uA/um at L 0.5 in $small_file" \
    current-length {gmid::at_current $small 2 0.1} \
        "gmid::at_current: L 2 is not in $small_file; its lengths are 0.5, 1 um" \
] {
    test gmid-refuse-$name "refused: $script" -body {
        refusal $script
    } -result $expected
}

# Interpolation by hand. L 1 has two rows, (0.4 V, 0.1 uA/um, 20, 0.2, 2) and
# (0.5 V, 1 uA/um, 10, 0.1, 3). gm/ID 17.5 lies a quarter of the way from 20 to 10, and
# 0.7 uA/um two thirds of the way from 0.1 to 1.
test gmid-interpolate-gmid "gm/ID 17.5 at L 1, given as 1.0" -body {
    rounded [gmid::at $small 1.0 17.5]
} -result {vgs 0.425 id_w 0.325 gm_id 17.5 gds_id 0.175 cgg_w 2.25}

test gmid-interpolate-current "0.7 uA/um at L 1" -body {
    rounded [gmid::at_current $small 1 0.7]
} -result {vgs 0.466667 id_w 0.7 gm_id 13.3333 gds_id 0.133333 cgg_w 2.66667}

test gmid-interpolate-branch "gm/ID 18 at L 0.5 lies halfway between the branch's last two rows" -body {
    rounded [gmid::at $small 0.50 18]
} -result {vgs 0.345 id_w 0.24 gm_id 18 gds_id 0.15 cgg_w 1.5}

cleanupTests
