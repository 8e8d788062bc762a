# Shared set-up of the test files

package require tcltest
namespace import ::tcltest::*

set root $env(TARSEL_ROOT)
lappend auto_path [file join $root lib]
package require tarsel

# A new empty Magic cell for each drawing, so tests never see each other's shapes
set cell_count 0
proc fresh_cell {} {
    global cell_count
    incr cell_count
    set name test_cell_$cell_count
    load $name -force
    tarsel::draw::new_cell
    return $name
}

# Bounding box of the current cell in um
proc cell_bbox {} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    return [lmap value [list $x0 $y0 $x1 $y1] {format %.3f [expr {$value * 0.005}]}]
}

# Layers painted in the current cell, to show that nothing was drawn
proc painted {} {
    box values -1000000 -1000000 1000000 1000000
    select area
    set layers [lindex [what -list] 0]
    select clear
    return [llength $layers]
}

# Message of a call that must fail; a call that succeeds gives NO ERROR
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "NO ERROR"
}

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

# Netlist as the Makefile does, keeping only the non-comment lines
proc netlist {sch outdir} {
    global env
    file mkdir [file join $env(HOME) .xschem]
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set spice [file join $outdir [file rootname [file tail $sch]].spice]
    file delete $spice
    exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set undo_type memory; set top_is_subckt 1; set lvs_netlist 1} \
        -o $outdir $sch 2>@1
    set channel [open $spice]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    close $channel
    return [join $lines \n]
}

# Gate-area centroid of the units with one label, from the channel rectangles of a description
proc gate_centroid {description label} {
    set area 0.0
    set sx 0.0
    set sy 0.0
    foreach unit [dict get $description units] {
        if {[dict get $unit label] ne $label} {
            continue
        }
        foreach gate [dict get $unit gates] {
            lassign $gate x0 y0 x1 y1
            set a [expr {($x1 - $x0) * ($y1 - $y0)}]
            set area [expr {$area + $a}]
            set sx [expr {$sx + $a * ($x0 + $x1) / 2.0}]
            set sy [expr {$sy + $a * ($y0 + $y1) / 2.0}]
        }
    }
    return [list [expr {$sx / $area}] [expr {$sy / $area}]]
}

# Magic DRC count of the current cell, with the full rules that sign-off uses
proc drc_errors {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set errors {}
    foreach {why boxes} [drc listall why] {
        lappend errors $why [llength $boxes]
    }
    return [list [drc list count total] $errors]
}
