# an error before the summary, as a crash would leave it
source [file join $env(TARSEL_ROOT) tests common.tcl]
test runner-mixed-before {} -body { expr {1 + 1} } -result 2
error "deliberate crash before cleanupTests"
