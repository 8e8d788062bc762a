# The sizing's prediction at tt against signoff's benches on the schematic (third review, T1)

source [file join $env(TARSEL_ROOT) tests common.tcl]
source [file join $root sizing linamp.tcl]

set prediction_file [file join $root sizing linamp_prediction.txt]

# The tt column of one row of the prediction, placed as linamp::report_rows writes it
proc predicted {label} {
    global prediction_file
    set handle [open $prediction_file]
    set lines [split [read $handle] \n]
    close $handle
    set start [string length [format "%-42s %-5s %-12s %-13s" {} {} {} {}]]
    foreach line $lines {
        if {[string trimright [string range $line 0 41]] eq $label} {
            set value [string trimright [string trim [string range $line $start [expr {$start + 9}]]] !]
            if {![string is double -strict $value]} {
                error "row '$label' of $prediction_file holds '$value' at tt"
            }
            return $value
        }
    }
    error "no row '$label' in $prediction_file"
}

# One bench at tt on the schematic, as 'signoff sim' prints it: BENCH tt: name=value ...
proc simulated {bench} {
    global root
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim signoff/linamp.toml $bench --schematic --corner tt 2>@1} output]
    cd $here
    if {![regexp -line "^$bench tt: (.*)$" $output -> figures]} {
        error "signoff sim $bench printed no figures (status $status): $output"
    }
    set values {}
    foreach {match name value} [regexp -all -inline {(\w+)=([^,\s]+)} $figures] {
        dict lappend values $name $value
    }
    return $values
}

# The decks and the schematic they run on
set built [catch {exec make -s -C $root linamp 2>@1} message]

test agreement-built "make builds the schematic's netlist and the bench decks" -body {
    list $built [file exists [file join $root build spice linamp.spice]]
} -result {0 1}

set op [simulated op]
set tian [simulated tian]
set thd [simulated thd]

test agreement-supply "the supply current agrees within 3 %" -body {
    set bench [dict get $op iq_ma]
    set model [predicted "supply current at 0.9 V"]
    list [expr {abs($bench / $model - 1) <= 0.03}] $bench $model
} -match glob -result {1 * *}

test agreement-ugf "the UGF agrees within 10 %" -body {
    set bench [dict get $tian ugf_mhz]
    set model [predicted "UGF at 0.9 V"]
    list [expr {abs($bench / $model - 1) <= 0.10}] $bench $model
} -match glob -result {1 * *}

test agreement-phase-margin "the phase margin agrees within 5 deg" -body {
    set bench [dict get $tian pm_deg]
    set model [predicted "phase margin at 0.9 V"]
    list [expr {abs($bench - $model) <= 5}] $bench $model
} -match glob -result {1 * *}

test agreement-thd "the THD agrees within 3 dB" -body {
    set bench [dict get $thd thd_dbc]
    set model [predicted "THD at 5 MHz, 1 Vpp, bench rules"]
    list [expr {$bench < 0 && abs($bench - $model) <= 3}] $bench $model
} -match glob -result {1 * *}

test agreement-predicted-garbled "a prediction row that holds no number at tt is refused" -body {
    set saved $prediction_file
    set prediction_file [file join [tcltest::temporaryDirectory] garbled_prediction.txt]
    set handle [open $prediction_file w]
    puts $handle [format "%-42s %-5s %-12s %-13s %9s" "UGF at 0.9 V" MHz {} {} fast]
    close $handle
    set result [refusal {predicted "UGF at 0.9 V"}]
    set prediction_file $saved
    set result
} -match glob -result "row 'UGF at 0.9 V' of * holds 'fast' at tt"

test agreement-predicted-missing "a row the prediction lacks is refused" -body {
    refusal {predicted "no such row"}
} -match glob -result "no row 'no such row' in *"

cleanupTests
