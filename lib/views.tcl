# xschem symbol and schematic of a drawn cell

namespace eval tarsel::views {
    # Kit symbol classes: terminal ends relative to the instance origin, parameters
    # taken from the description, and fixed instance attributes
    variable classes {
        nfet {
            ends   {D {20 -30} G {-20 0} S {20 30} B {20 0}}
            params {L W nf}
            fixed  {spiceprefix X}
        }
        pfet {
            ends   {D {20 30} G {-20 0} S {20 -30} B {20 0}}
            params {L W nf}
            fixed  {spiceprefix X}
        }
        cap {
            ends   {c0 {0 -30} c1 {0 30}}
            params {W L mult}
            fixed  {spiceprefix X}
        }
        res {
            ends   {P {0 -30} M {0 30} B {-20 0}}
            params {L mult}
            fixed  {spiceprefix X}
        }
    }

    # Each device is drawn with sky130_fd_pr/DEVICE.sym and model DEVICE
    variable devices {
        nfet_01v8      nfet
        nfet_01v8_lvt  nfet
        pfet_01v8      pfet
        pfet_01v8_lvt  pfet
        cap_mim_m3_1   cap
        res_high_po_0p35 res
        res_high_po_0p69 res
        res_high_po_1p41 res
        res_high_po_2p85 res
        res_high_po_5p73 res
    }

    variable header "v {xschem version=3.4.5 file_version=1.2}"
    variable pitch 20
}

proc tarsel::views::known_devices {} {
    variable devices
    return [dict keys $devices]
}

proc tarsel::views::is_word {text} {
    return [regexp {^[A-Za-z0-9_]+$} $text]
}

# Shortest decimal form, so that 0.840 netlists as 0.84
proc tarsel::views::number {value} {
    set text [format %.4f $value]
    set text [string trimright $text 0]
    return [string trimright $text .]
}

proc tarsel::views::write {cell desc dir} {
    set who "views: cell $cell"
    set ports [check_ports $who $desc]
    set devices {}
    set names {}
    if {[dict exists $desc devices]} {
        foreach device [dict get $desc devices] {
            set checked [check_device $who $device $ports]
            set name [lindex $checked 0]
            if {$name in $names} {
                error "$who: device name $name is used twice"
            }
            lappend names $name
            lappend devices $checked
        }
    }

    ready $who $dir
    set sym [file join $dir $cell.sym]
    set sch [file join $dir $cell.sch]
    write_files $who [list $sym [symbol $ports] $sch [schematic $ports $devices]]
    return [list $sym $sch]
}

# Make the views folder, or say why it can't hold the views
proc tarsel::views::ready {who dir} {
    if {[file exists $dir] && ![file isdirectory $dir]} {
        error "$who: views folder '$dir' is a file, not a folder"
    }
    if {[catch {file mkdir $dir} message]} {
        error "$who: views folder '$dir' cannot be made: $message"
    }
    if {![file writable $dir]} {
        error "$who: views folder '$dir' is not writable"
    }
}

# Both files go to temporary names first and are renamed only when both are complete,
# so a failed write never leaves a symbol without its schematic or a truncated file.
proc tarsel::views::write_files {who files} {
    set temporary {}
    set renamed {}
    set failure [catch {
        foreach {path text} $files {
            set scratch $path.part[pid]
            set channel [open $scratch w]
            lappend temporary $scratch
            fconfigure $channel -translation lf
            if {[catch {puts -nonewline $channel $text; close $channel} message]} {
                catch {close $channel}
                error $message
            }
        }
        foreach {path text} $files scratch $temporary {
            file rename -force $scratch $path
            lappend renamed $path
        }
    } message]
    if {$failure} {
        foreach path [concat $temporary $renamed] {
            file delete -force $path
        }
        error "$who: views could not be written: $message"
    }
}

# Views of the Magic cell being edited, from the description a primitive has just returned
proc tarsel::views::write_current {dir desc} {
    return [write [cellname list self] $desc $dir]
}

# Checks
proc tarsel::views::check_ports {who desc} {
    if {[catch {dict size $desc}]} {
        error "$who: description is not a dict"
    }
    if {![dict exists $desc ports]} {
        error "$who: description has no ports key"
    }
    set ports [dict get $desc ports]
    if {[llength $ports] == 0} {
        error "$who: ports list is empty"
    }
    foreach port $ports {
        if {![is_word $port]} {
            error "$who: port '$port' is not a plain word of letters, digits and underscores"
        }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$who: ports '$ports' name a port twice"
    }
    return $ports
}

# Return the device as {name symbol ends attributes nets}
proc tarsel::views::check_device {who device ports} {
    variable classes
    variable devices

    if {[catch {dict size $device}]} {
        error "$who: device entry '$device' is not a dict"
    }
    foreach key {name device pins} {
        if {![dict exists $device $key]} {
            error "$who: device entry '$device' has no $key key"
        }
    }
    set name [dict get $device name]
    if {![is_word $name]} {
        error "$who: device name '$name' is not a plain word"
    }
    set kind [dict get $device device]
    if {![dict exists $devices $kind]} {
        error "$who: device $name: unknown device '$kind'; known devices are [join [known_devices] {, }]"
    }
    set class [dict get $classes [dict get $devices $kind]]

    set attributes [list name $name]
    set checked {}
    foreach key [dict get $class params] {
        if {![dict exists $device $key]} {
            error "$who: device $name: $kind needs parameter $key"
        }
        set value [dict get $device $key]
        if {$key in {nf mult}} {
            if {![string is entier -strict $value] || $value < 1} {
                error "$who: device $name: $key = '$value' is not a whole number of [expr {$key eq "nf" ? "fingers" : "devices"}]"
            }
        } elseif {![string is double -strict $value] || $value <= 0} {
            error "$who: device $name: $key = '$value' is not a positive number"
        }
        dict set checked $key $value
    }

    lappend attributes {*}[instance_values [dict get $devices $kind] $checked]
    lappend attributes {*}[dict get $class fixed] model $kind

    set pins [dict get $device pins]
    if {[catch {dict size $pins}]} {
        error "$who: device $name: pins '$pins' is not a dict of terminal and net"
    }
    set ends [dict get $class ends]
    set nets {}
    foreach terminal [dict keys $ends] {
        if {![dict exists $pins $terminal]} {
            error "$who: device $name: pins '$pins' lack terminal $terminal"
        }
        set net [dict get $pins $terminal]
        if {$net ni $ports && ![is_word $net]} {
            error "$who: device $name: terminal $terminal net '$net' is neither a port nor a plain word"
        }
        dict set nets $terminal $net
    }
    foreach terminal [dict keys $pins] {
        if {![dict exists $ends $terminal]} {
            error "$who: device $name: $kind has no terminal $terminal; its terminals are [join [dict keys $ends] {, }]"
        }
    }
    return [list $name sky130_fd_pr/$kind.sym $ends $attributes $nets]
}

# Attributes of the kit symbol from the checked description values
proc tarsel::views::instance_values {class checked} {
    dict with checked {}
    switch -- $class {
        nfet - pfet {
            # Fingers are written as parallel one-finger devices, the form the layout extracts
            # to. The kit bins its models on the instance W, so a total W with nf above 1 can
            # fall in a bin whose parameters fail ngspice's checks (nfet_01v8 L=1 W=4 nf=2 does).
            # Each finger owns half of the contacted source and drain columns it shares with
            # its neighbours, where the kit's symbol would give it a whole column of each.
            set finger [expr {$W / $nf}]
            return [list L [number $L] W [number $finger] nf 1 \
                ad [number [expr {0.145 * $finger}]] as [number [expr {0.145 * $finger}]] \
                pd [number [expr {$finger + 0.29}]] ps [number [expr {$finger + 0.29}]] \
                nrd [number [expr {0.145 / $finger}]] nrs [number [expr {0.145 / $finger}]] \
                mult $nf]
        }
        cap {
            return [list W [number $W] L [number $L] MF $mult]
        }
        res {
            return [list L [number $L] mult $mult]
        }
    }
}

proc tarsel::views::attribute_text {attributes} {
    set words {}
    dict for {key value} $attributes {
        lappend words $key=$value
    }
    return [join $words " "]
}

# Symbol
proc tarsel::views::symbol {ports} {
    variable header
    variable pitch

    set count [llength $ports]
    set left [expr {($count + 1) / 2}]
    set rows [expr {max($left, $count - $left)}]
    set half_width 60
    set top [expr {-$pitch}]
    set bottom [expr {$rows * $pitch}]

    set lines [list $header "G {}" "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}"]
    lappend lines "B 4 -$half_width $top $half_width $bottom {}"

    # One pin per port, first half on the left
    set index 0
    foreach port $ports {
        if {$index < $left} {
            set y [expr {$index * $pitch}]
            set x [expr {-$half_width - $pitch}]
            lappend lines "L 4 $x $y -$half_width $y {}"
            lappend lines "T {$port} [expr {-$half_width + 5}] [expr {$y - 5}] 0 0 0.2 0.2 {}"
        } else {
            set y [expr {($index - $left) * $pitch}]
            set x [expr {$half_width + $pitch}]
            lappend lines "L 4 $half_width $y $x $y {}"
            lappend lines "T {$port} [expr {$half_width - 5}] [expr {$y - 5}] 0 1 0.2 0.2 {}"
        }
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}"
        incr index
    }

    lappend lines "T {@symname} -$half_width [expr {$top - 25}] 0 0 0.25 0.25 {}"
    lappend lines "T {@name} -$half_width [expr {$bottom + 5}] 0 0 0.25 0.25 {}"
    return [join $lines \n]\n
}

# Schematic
proc tarsel::views::schematic {ports devices} {
    variable header
    variable pitch

    set lines [list $header "G {}" "K {}" "V {}" "S {}" "E {}"]

    # Ports
    # The .subckt line follows the symbol beside the schematic when xschem finds one, and
    # sim_pinnumber otherwise, so both carry the description order.
    set index 0
    foreach port $ports {
        incr index
        set y [expr {($index - 1) * 2 * $pitch}]
        lappend lines "C {iopin.sym} -100 $y 0 1 {name=p$index lab=$port sim_pinnumber=$index}"
    }

    # Devices, with a net label on every terminal end
    set column 0
    set labels 0
    foreach device $devices {
        lassign $device name symbol ends attributes nets
        set x [expr {100 + $column * 10 * $pitch}]
        set y 0
        lappend lines "C {$symbol} $x $y 0 0 {[attribute_text $attributes]}"
        dict for {terminal end} $ends {
            lassign $end dx dy
            set flip [expr {$dx > 0}]
            incr labels
            lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l$labels sig_type=std_logic lab=[dict get $nets $terminal]}"
        }
        incr column
    }
    return [join $lines \n]\n
}
