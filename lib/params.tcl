# Parameter dicts of the Tarsel primitives: defaults, legal ranges and messages

namespace eval tarsel::params {
    # Kits that the library can draw for; anything else is refused by name
    variable kits {sky130A}
}

# Fill in defaults and check every value. spec is a list of {name default kind ?args?}, where
# kind is one of:
#   real MIN MAX     a length in um, on the 0.005 um grid
#   int MIN MAX
#   enum {VALUES}
#   box              {x0 y0 x1 y1} in um, x0 < x1 and y0 < y1
#   sides            a subset of {left right bottom top}
#   point            {x y} in um
#   word             any single word
#   folder           a path, or empty for none
#   nets TERMINALS   a dict renaming some of the terminals to net names; the rest keep their own
# Nothing is drawn by the caller until this returns, so a bad value draws nothing.
proc tarsel::params::resolve {who spec given} {
    if {[catch {dict size $given}]} {
        error "$who: parameters must be a dict of name value pairs, got '$given'"
    }
    set known {}
    foreach item $spec {
        lappend known [lindex $item 0]
    }
    dict for {key value} $given {
        if {$key ni $known} {
            error "$who: unknown parameter '$key'; known parameters are [join $known {, }]"
        }
    }

    set result {}
    foreach item $spec {
        lassign $item key default kind
        set args [lrange $item 3 end]
        if {[dict exists $given $key]} {
            set value [dict get $given $key]
        } else {
            set value $default
        }
        dict set result $key [check $who $key $value $kind {*}$args]
    }
    return $result
}

proc tarsel::params::check {who key value kind args} {
    switch -- $kind {
        real {
            lassign $args low high
            if {![string is double -strict $value]} {
                error "$who: $key = '$value' is not a number; legal range is $low to $high um"
            }
            if {$value < $low - 1e-9 || $value > $high + 1e-9} {
                error "$who: $key = $value is out of range; legal range is $low to $high um"
            }
            if {![tarsel::rules::on_grid $value]} {
                error "$who: $key = $value is off the 0.005 um grid; legal range is $low to $high um on that grid"
            }
            return [expr {double($value)}]
        }
        int {
            lassign $args low high
            if {![string is entier -strict $value]} {
                error "$who: $key = '$value' is not a whole number; legal range is $low to $high"
            }
            if {$value < $low || $value > $high} {
                error "$who: $key = $value is out of range; legal range is $low to $high"
            }
            return [expr {int($value)}]
        }
        enum {
            set legal [lindex $args 0]
            if {$value ni $legal} {
                error "$who: $key = '$value' is not legal; legal values are [join $legal {, }]"
            }
            return $value
        }
        box {
            set hint "give {x0 y0 x1 y1} in um on the 0.005 um grid with x0 < x1 and y0 < y1"
            if {![grid_numbers $value 4]} {
                error "$who: $key = '$value' is not a box; $hint"
            }
            lassign $value x0 y0 x1 y1
            if {$x0 >= $x1 || $y0 >= $y1} {
                error "$who: $key = '$value' is empty; $hint"
            }
            return $value
        }
        point {
            if {![grid_numbers $value 2]} {
                error "$who: $key = '$value' is not a point; give {x y} in um on the 0.005 um grid"
            }
            return $value
        }
        sides {
            set legal {left right bottom top}
            if {[catch {llength $value}]} {
                error "$who: $key = '$value' is not a list; legal sides are [join $legal {, }]"
            }
            foreach side $value {
                if {$side ni $legal} {
                    error "$who: $key holds '$side'; legal sides are [join $legal {, }]"
                }
            }
            if {[llength [lsort -unique $value]] == 4} {
                error "$who: $key = '$value' leaves no side; at most three of [join $legal {, }] may be left out"
            }
            return [lsort -unique $value]
        }
        word {
            if {[catch {llength $value} count] || $count != 1 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                error "$who: $key = '$value' is not a name; use letters, digits and underscores"
            }
            return $value
        }
        folder {
            if {[regexp {[[:cntrl:]]} $value]} {
                error "$who: $key = '$value' is not a folder name"
            }
            return $value
        }
        nets {
            set terminals [lindex $args 0]
            if {[catch {dict size $value}]} {
                error "$who: $key = '$value' is not a dict; give TERMINAL NET pairs for terminals [join $terminals {, }]"
            }
            set result {}
            foreach terminal $terminals {
                dict set result $terminal $terminal
            }
            dict for {terminal net} $value {
                if {$terminal ni $terminals} {
                    error "$who: $key names terminal '$terminal'; legal terminals are [join $terminals {, }]"
                }
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
                    error "$who: $key gives $terminal the net '$net'; use letters, digits and underscores"
                }
                dict set result $terminal $net
            }
            return $result
        }
        default {
            error "$who: parameter '$key' has an unknown kind '$kind'"
        }
    }
}

# True for a list of exactly count numbers, each on the grid
proc tarsel::params::grid_numbers {value count} {
    if {[catch {llength $value} length] || $length != $count} {
        return 0
    }
    foreach number $value {
        if {![string is double -strict $number] || ![tarsel::rules::on_grid $number]} {
            return 0
        }
    }
    return 1
}
