# a listed miss that passes
source [file join $env(TARSEL_ROOT) tests common.tcl]
test runner-stale-now-passes {} -body { expr {1 + 1} } -result 2
cleanupTests
