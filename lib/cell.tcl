# Parameter-set files and the build of one cell from them

namespace eval tarsel::cell {
    variable primitives {fet_array guard_ring mirror diffpair mimcap_array res_ladder}
}

# Read a parameter-set file. It is data, not a script: comment lines and one dict holding parts.
proc tarsel::cell::read {path} {
    variable primitives
    if {![file exists $path]} {
        error "cell file $path does not exist"
    }
    set name [file rootname [file tail $path]]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "cell file $path: the cell name '$name' must be lower case letters, digits and underscores"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} { continue }
        append body $line \n
    }
    if {[catch {dict size $body}] || ![info complete $body]} {
        error "cell file $path is garbled: expected 'parts {PRIMITIVE {PARAMS} ...}' after the comments"
    }
    foreach key [dict keys $body] {
        if {$key ne "parts"} {
            error "cell file $path: unknown key '$key'; the only key is parts"
        }
    }
    if {![dict exists $body parts]} {
        error "cell file $path has no parts"
    }
    set parts [dict get $body parts]
    if {[catch {llength $parts} count] || $count == 0 || $count % 2} {
        error "cell file $path is garbled: parts must hold PRIMITIVE {PARAMS} pairs"
    }
    foreach {primitive params} $parts {
        if {$primitive ni $primitives} {
            error "cell file $path: unknown primitive '$primitive'; known primitives are [join $primitives {, }]"
        }
        if {[catch {dict size $params}]} {
            error "cell file $path is garbled: the parameters of $primitive are not a dict"
        }
        if {[dict exists $params views]} {
            error "cell file $path: $primitive gives views; the build writes one symbol and schematic for the whole cell"
        }
    }
    return [dict create name $name parts $parts]
}

# Draw every part into the current Magic cell and merge their descriptions.
# A ring given 'around previous' surrounds the part drawn just before it.
proc tarsel::cell::draw {cell} {
    tarsel::draw::new_cell
    set ports {}
    set devices {}
    set counts {}
    set bbox {}
    set core {}
    set previous {}
    set pins {}
    set drawn {}
    foreach {primitive params} [dict get $cell parts] {
        if {[dict exists $params around] && [dict get $params around] eq "previous"} {
            if {$previous eq ""} {
                error "[dict get $cell name]: 'around previous' on the first part"
            }
            dict set params around [dict get $previous core]
            if {[dict exists $previous well] && [dict get $previous well] eq "n"
                    && ![dict exists $params inside_well]} {
                dict set params inside_well n
            }
        }
        set part [tarsel::$primitive $params]
        foreach port [dict get $part ports] {
            if {$port ni $ports} {
                lappend ports $port
            }
        }
        foreach device [dict get $part devices] {
            set prefix [string index [dict get $device name] 0]
            dict incr counts $prefix
            dict set device name $prefix[dict get $counts $prefix]
            lappend devices $device
        }
        dict for {port shapes} [dict get $part pins] {
            foreach shape $shapes {
                dict lappend pins $port $shape
            }
        }
        set bbox [tarsel::draw::grow $bbox [dict get $part bbox]]
        set core [tarsel::draw::grow $core [dict get $part core]]
        set previous $part
        lappend drawn $part
    }
    shared_edges [dict get $cell name] $drawn
    return [dict create name [dict get $cell name] ports $ports devices $devices pins $pins \
        bbox $bbox core $core parts $drawn]
}

# A ring may leave out a side only where it lies on the tap of a ring of its own type,
# because a shared edge is one tap strip.
# A matched primitive draws its own ring and returns it under the key ring.
proc tarsel::cell::shared_edges {name parts} {
    set rings {}
    set index 0
    foreach part $parts {
        incr index
        if {[dict get $part kind] eq "guard_ring"} {
            dict set rings $index $part
        } elseif {[dict exists $part ring]} {
            dict set rings $index [dict get $part ring]
        }
    }
    dict for {index ring} $rings {
        dict for {side band} [dict get $ring open] {
            set beside {}
            dict for {other neighbour} $rings {
                if {$other == $index} {
                    continue
                }
                dict for {neighbour_side strip} [dict get $neighbour bands] {
                    if {[overlap $band $strip]} {
                        lappend beside $other [dict get $neighbour type]
                        break
                    }
                }
            }
            set part [lindex $parts [expr {$index - 1}]]
            set what "part $index ([dict get $part kind] [dict get $ring type])"
            if {$beside eq ""} {
                error "$name: $what leaves out its $side side, but no ring lies there to share it"
            }
            foreach {other type} $beside {
                if {$type ne [dict get $ring type]} {
                    set kind [dict get [lindex $parts [expr {$other - 1}]] kind]
                    error "$name: $what leaves out its $side side beside part $other ($kind $type); only rings of one type can share an edge"
                }
            }
        }
    }
}

# True when two boxes share some area, not just an edge
proc tarsel::cell::overlap {box other} {
    lassign $box a0 b0 a1 b1
    lassign $other c0 d0 c1 d1
    return [expr {min($a1, $c1) - max($a0, $c0) > 1e-6 && min($b1, $d1) - max($b0, $d0) > 1e-6}]
}

# Build one cell in Magic: layout, symbol and schematic, and the description for tests
proc tarsel::cell::build {path outdir} {
    set cell [read $path]
    set name [dict get $cell name]
    foreach folder {mag xschem desc} {
        file mkdir [file join $outdir $folder]
    }
    set magfile [file join $outdir mag $name.mag]
    file delete -force $magfile

    drc off
    load $name -force
    set description [draw $cell]
    save $magfile
    tarsel::views::write $name $description [file join $outdir xschem]

    set handle [open [file join $outdir desc $name.tcl] w]
    puts $handle "# Written by tarsel::cell::build from [file tail $path]"
    puts $handle [list set description $description]
    close $handle
    return $description
}
