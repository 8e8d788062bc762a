# linamp sizing and its prediction by whole-amplifier runs at the five corners

set linamp_here [file dirname [file normalize [info script]]]
foreach part {gmid.tcl linamp_measure.tcl linamp_decks.tcl linamp_size.tcl linamp_predict.tcl linamp_report.tcl} {
    source [file join $linamp_here $part]
}

namespace eval linamp {
    variable root [file dirname $::linamp_here]
    variable command "tclsh sizing/linamp.tcl"
    variable workers 2
}
unset linamp_here part

proc linamp::run_decks {jobs work} {
    variable workers
    return [gmid::run_decks linamp $jobs $work $workers linamp::finish_run]
}

proc linamp::options {arguments} {
    variable root
    set options [dict create \
        -tables [file join $root sizing tables] \
        -budget [file join $root sizing linamp_budget.txt] \
        -limits [file join $root signoff linamp.limits.toml] \
        -sizes [file join $root blocks linamp sizes.tcl] \
        -prediction [file join $root sizing linamp_prediction.txt] \
        -work [file join $root build sizing]]
    if {[llength $arguments] % 2} {
        error "linamp: options come in pairs; known: [join [dict keys $options] {, }]"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "linamp: unknown option '$key'; known: [join [dict keys $options] {, }]"
        }
        dict set options $key [file normalize $value]
    }
    return $options
}

# Sizes from the budget, the kit's resistor and MIM constants and the core's table
proc linamp::size {options work} {
    set budget [read_budget [dict get $options -budget]]
    set table [gmid::load nfet_01v8 tt [dict get $options -tables]]
    set tables [dict create nfet_01v8 [dict create tt $table]]
    set resistor [resistor_from [dict get [run_decks [list resistor [resistor_deck]] $work] resistor output]]
    return [list $budget [size_all $budget $tables $resistor [cap_card]]]
}

proc linamp::write_text {path text} {
    set handle [open $path.tmp w]
    puts $handle $text
    close $handle
    file rename -force $path.tmp $path
}

proc linamp::main {arguments} {
    global env
    variable command
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "linamp: PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    set options [options $arguments]
    set start [clock milliseconds]
    set limits [read_limits [dict get $options -limits]]
    set work [dict get $options -work]
    file delete -force $work
    file mkdir $work

    lassign [size $options $work] budget sizes
    write_sizes $sizes [dict get $options -sizes] $command

    set runs [run_decks [jobs $sizes] $work]
    set predictions [predict_all $runs]
    set text [report $sizes $budget $limits $predictions [area_estimate $sizes] $command]
    write_text [dict get $options -prediction] $text
    puts $text
    puts [format "linamp: sized and predicted in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $predictions
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {linamp::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
