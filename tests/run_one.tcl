# Runs one test file inside batch Magic, in its own work folder
package require tcltest
tcltest::configure -verbose {e} -tmpdir $env(TEST_WORK)
cd $env(TEST_WORK)
if {[catch {source $env(TEST_FILE)} message]} {
    puts "error in $env(TEST_FILE): $message"
}
quit -noprompt
