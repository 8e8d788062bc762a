# Test runner: every tests/*.test in its own batch Magic, then one summary line

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The test folder can be given, so that the runner can be tested on its own cases
set folder $here
if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts "PDK_ROOT is not set; it must name the folder that holds sky130A"
    puts "0 passed, 1 failed"
    exit 1
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Known misses: a failing case stays in the suite and is listed here with its reason
set misses {}
set missfile [file join $folder misses.txt]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(#|$)} $line]} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "$missfile: unreadable line '$line'"
            puts "0 passed, 1 failed"
            exit 1
        }
        dict set misses $name $reason
    }
    close $handle
}

set passed 0
set failed 0
set missed {}
set failures {}
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    puts "no test files in $folder"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    set name [file tail $file]
    set work [file join $root build tests [file tail $folder] [file rootname $name]]
    file delete -force $work
    file mkdir $work
    set env(TEST_FILE) $file
    set env(TEST_WORK) $work
    set env(TARSEL_ROOT) $root
    set status [catch {
        exec timeout 900 magic -dnull -noconsole -rcfile $magicrc [file join $here run_one.tcl] \
            </dev/null 2>@1
    } output]
    set channel [open [file join $work output.txt] w]
    puts $channel $output
    close $channel

    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary (crash, time-out or missing tool); see [file join $work output.txt]"
        incr failed
        lappend failures $name
        continue
    }
    set names [regexp -all -inline -line {^==== (\S+)\s+FAILED} $output]
    set failed_names {}
    foreach {match test} $names {
        lappend failed_names $test
    }
    set failed_names [lsort -unique $failed_names]
    set own_fail 0
    foreach test $failed_names {
        if {[dict exists $misses $test]} {
            lappend missed $test
        } else {
            incr own_fail
            lappend failures $test
        }
    }
    if {[llength $failed_names] != $fail} {
        puts "$name: tcltest counted $fail failures but named [llength $failed_names]"
        incr own_fail
        lappend failures $name
    }
    if {$skip > 0} {
        puts "$name: $skip skipped tests count as failed"
        incr own_fail $skip
        lappend failures "$name (skipped)"
    }
    incr passed $pass
    incr failed $own_fail
    puts [format "%-24s %3d passed, %3d failed" $name $pass [expr {$fail + $skip}]]
}

# A listed miss that now passes must leave the list
dict for {test reason} $misses {
    if {$test ni $missed} {
        puts "listed miss $test did not fail: remove it from tests/misses.txt"
        incr failed
        lappend failures "$test (stale miss)"
    }
}
foreach test $missed {
    puts "listed miss: $test ([dict get $misses $test])"
}
if {[llength $failures]} {
    puts "failed: [join $failures {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
