# Views written by a primitive called on its own, outside the cell build

source [file join $env(TARSEL_ROOT) tests common.tcl]

set scratch [tcltest::temporaryDirectory]

# Draw in a named scratch cell, save it, and give the saved layout and the views folder
proc draw_direct {name script} {
    global scratch
    load $name -force
    tarsel::draw::new_cell
    uplevel #0 $script
    save [file join $scratch $name.mag]
    return [file join $scratch $name.mag]
}

# Direct calls with views
foreach {name call} {
    direct_fet  {tarsel::fet_array [list device pfet_01v8 w 1 l 0.5 nf 2 nets {B VDD} views [file join $scratch views]]}
    direct_ring {tarsel::guard_ring [list type p inner {0 0 1 1} net VSS views [file join $scratch views]]}
} {
    test direct-$name-files "$name: the call writes its symbol and schematic" -body {
        draw_direct $name $call
        lmap suffix {sym sch} {file exists [file join $scratch views $name.$suffix]}
    } -result {1 1}

    test direct-$name-pins "$name: symbol pins equal the layout's port labels" -body {
        set labels [mag_ports [file join $scratch $name.mag]]
        set pins [sym_pins [file join $scratch views $name.sym]]
        expr {[llength $labels] > 0 && $labels eq $pins ? "equal" : "labels {$labels} pins {$pins}"}
    } -result equal
}

test direct-fet-netlist "xschem netlists the schematic of a direct fet_array call" -body {
    netlist [file join $scratch views direct_fet.sch] [file join $scratch spice]
} -result {.subckt direct_fet S D G VDD
XM1 D G S VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 m=2
.ends}

test direct-ring-netlist "xschem netlists the schematic of a direct guard_ring call" -body {
    netlist [file join $scratch views direct_ring.sch] [file join $scratch spice]
} -result {.subckt direct_ring VSS
.ends}

test direct-no-views "without views nothing is written" -body {
    set before [glob -nocomplain -directory [pwd] *.sym *.sch]
    draw_direct direct_plain {tarsel::fet_array {device nfet_01v8}}
    list $before [glob -nocomplain -directory [pwd] *.sym *.sch]
} -result {{} {}}

# The build and a direct call of the same parameters give the same files
test direct-same-as-build "nfet_min: direct call and build write identical views" -body {
    set out [file join $scratch build]
    tarsel::cell::build [file join $root cells nfet_min.tcl] $out
    set params [dict get [tarsel::cell::read [file join $root cells nfet_min.tcl]] parts fet_array]
    draw_direct nfet_min [list tarsel::fet_array [dict replace $params views [file join $scratch same]]]
    lmap suffix {sym sch} {
        set built [open [file join $out xschem nfet_min.$suffix]]
        set direct [open [file join $scratch same nfet_min.$suffix]]
        set equal [expr {[read $built] eq [read $direct]}]
        close $built
        close $direct
        set equal
    }
} -result {1 1}

# Folders that can't hold the views: nothing drawn, nothing written
set blocker [file join $scratch blocker]
set handle [open $blocker w]
close $handle
foreach {case folder expected} {
    file    blocker        {fet_array: views folder '*/blocker' is a file, not a folder}
    parent  blocker/views  {fet_array: views folder '*/blocker/views' cannot be made: *}
} {
    test direct-unwritable-$case "a views folder that is a $case fails before anything is drawn" -body {
        fresh_cell
        set message [refusal [list tarsel::fet_array [list device nfet_01v8 views [file join $scratch $folder]]]]
        list $message [painted] [glob -nocomplain -directory $scratch -tails blocker* *.part*]
    } -match glob -result [list $expected 0 blocker]
}

test direct-ring-unwritable "guard_ring names itself when its views folder fails" -body {
    fresh_cell
    list [refusal [list tarsel::guard_ring [list inner {0 0 1 1} views $blocker]]] [painted]
} -match glob -result {{guard_ring: views folder '*/blocker' is a file, not a folder} 0}

test direct-half-written "a failed write leaves neither file nor a temporary" -body {
    set folder [file join $scratch half]
    file mkdir $folder
    # The schematic's temporary name is taken by a folder, so its write fails after the symbol's succeeded
    file mkdir [file join $folder half.sch.part[pid]]
    set message [refusal {tarsel::views::write half {ports {A} devices {}} $folder}]
    file delete [file join $folder half.sch.part[pid]]
    list $message [glob -nocomplain -directory $folder -tails *]
} -match glob -result {{views: cell half: views could not be written: *} {}}

test direct-bad-folder-name "a views value with a control character is refused" -body {
    fresh_cell
    refusal [list tarsel::fet_array [list views "a\nb"]]
} -result "fet_array: views = 'a\nb' is not a folder name"

cleanupTests
