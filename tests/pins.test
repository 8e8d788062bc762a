# Symbol pins against the port labels of the layout, for every cell in cells/

source [file join $env(TARSEL_ROOT) tests common.tcl]

# Port labels of a saved .mag, in port order, with the layer each is on
proc mag_ports {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set ports {}
    set label {}
    foreach line $lines {
        if {[regexp {^flabel (\S+) .* (\S+)$} $line -> layer text]} {
            set label [list $layer $text]
        } elseif {[regexp {^port (\d+) } $line -> index] && $label ne ""} {
            lassign $label layer text
            dict lappend ports $index [list $text $layer]
            set label {}
        }
    }
    set names {}
    foreach index [lsort -integer [dict keys $ports]] {
        set texts [lsort -unique [lmap entry [dict get $ports $index] {lindex $entry 0}]]
        if {[llength $texts] != 1} {
            error "$path: port $index carries labels [join $texts {, }]"
        }
        foreach entry [dict get $ports $index] {
            if {![string match metal* [lindex $entry 1]]} {
                error "$path: port [lindex $entry 0] is labelled on [lindex $entry 1], not on metal"
            }
        }
        lappend names [lindex $texts 0]
    }
    return $names
}

proc sym_pins {path} {
    set handle [open $path]
    set names {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) } $line -> name]} {
            lappend names $name
        }
    }
    close $handle
    return $names
}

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
