# Symbol pins against the port labels of the layout, for every cell in cells/

source [file join $env(TARSEL_ROOT) tests common.tcl]

set out [file join [tcltest::temporaryDirectory] pins]
foreach path [lsort [glob -directory [file join $root cells] *.tcl]] {
    set cell [file rootname [file tail $path]]
    test pins-$cell "$cell: symbol pins equal the layout's port labels" -body {
        tarsel::cell::build $path $out
        set labels [mag_ports [file join $out mag $cell.mag]]
        set pins [sym_pins [file join $out xschem $cell.sym]]
        expr {[llength $labels] > 0 && $labels eq $pins ? "equal" : "labels {$labels} pins {$pins}"}
    } -result equal
}

test pins-reader-duplicate "two labels with different text on one port are refused" -body {
    set path [file join [tcltest::temporaryDirectory] clash.mag]
    set handle [open $path w]
    puts $handle "<< labels >>\nflabel metal1 0 0 1 1 0 FreeSans 160 0 0 0 A\nport 1 nsew\nflabel metal1 2 2 3 3 0 FreeSans 160 0 0 0 B\nport 1 nsew"
    close $handle
    refusal {mag_ports $path}
} -match glob -result {*port 1 carries labels A, B}

test pins-reader-li "a port labelled on li is refused" -body {
    set path [file join [tcltest::temporaryDirectory] li.mag]
    set handle [open $path w]
    puts $handle "<< labels >>\nflabel locali 0 0 1 1 0 FreeSans 160 0 0 0 A\nport 1 nsew"
    close $handle
    refusal {mag_ports $path}
} -match glob -result {*port A is labelled on locali, not on metal}

cleanupTests
