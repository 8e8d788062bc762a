# The test runner on its own cases: passes, failures, a crash, a listed miss and a stale one

source [file join $env(TARSEL_ROOT) tests common.tcl]

proc run_cases {name} {
    set status [catch {
        exec tclsh [file join $::root tests all.tcl] [file join $::root tests cases runner $name] 2>@1
    } output]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

test runner-ok "two passing cases" -body {
    run_cases ok
} -result {0 {2 passed, 0 failed}}

test runner-mixed "a failure and a crash both count as failed, and a crashed file adds no passes" -body {
    run_cases mixed
} -result {1 {1 passed, 2 failed}}

test runner-missed "a listed miss is reported but does not fail" -body {
    run_cases missed
} -result {0 {1 passed, 0 failed}}

test runner-stale "a listed miss that passes fails the run" -body {
    run_cases stale
} -result {1 {1 passed, 1 failed}}

cleanupTests
