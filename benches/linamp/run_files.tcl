# The files of one signoff run, for the post scripts

namespace eval run_files {
    namespace export folder run_log
}

proc run_files::folder {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR $env(SIGNOFF_DIR) is no folder"
    }
    return $env(SIGNOFF_DIR)
}

proc run_files::run_log {} {
    set path [file join [folder] run.log]
    if {![file isfile $path] || ![file readable $path]} {
        error "no readable run log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
