package ifneeded tarsel 0.1 [list source [file join $dir tarsel.tcl]]
