# two passing cases
source [file join $env(TARSEL_ROOT) tests common.tcl]
test runner-ok-1 {} -body { expr {1 + 1} } -result 2
test runner-ok-2 {} -body { string length abc } -result 3
cleanupTests
