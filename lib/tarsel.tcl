# Tarsel: parameterised analog primitives for the SKY130 1.8 V devices, drawn in Magic

namespace eval tarsel {
    variable libdir [file dirname [file normalize [info script]]]
}

foreach part {rules params draw fet ring order mirror diffpair mimcap resladder views cell} {
    source [file join $tarsel::libdir $part.tcl]
}
unset part

package provide tarsel 0.1
