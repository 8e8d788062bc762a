# one passing and one failing case
source [file join $env(TARSEL_ROOT) tests common.tcl]
test runner-mixed-pass {} -body { expr {1 + 1} } -result 2
test runner-mixed-fail {} -body { expr {1 + 1} } -result 3
cleanupTests
