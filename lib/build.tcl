# Magic batch entry: build one cell from TARSEL_CELL into TARSEL_OUT
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require tarsel

if {[catch {tarsel::cell::build $env(TARSEL_CELL) $env(TARSEL_OUT)} message]} {
    puts stderr "tarsel: $message"
    exit 1
}
quit -noprompt
