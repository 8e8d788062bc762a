# a failing case that is listed as a miss
source [file join $env(TARSEL_ROOT) tests common.tcl]
test runner-missed-pass {} -body { expr {1 + 1} } -result 2
test runner-missed-fail {} -body { expr {1 + 1} } -result 3
cleanupTests
