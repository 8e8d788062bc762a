# Tarsel: parameterised analog primitives for the SKY130 1.8 V devices, drawn in Magic

namespace eval tarsel {
    variable libdir [file dirname [file normalize [info script]]]
}

foreach part {rules params draw fet ring views cell} {
    set path [file join $tarsel::libdir $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide tarsel 0.1
