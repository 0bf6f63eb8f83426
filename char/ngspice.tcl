# -----------------------------------------------------------------------------
# ngspice.tcl   batch ngspice runs and their printed results
# -----------------------------------------------------------------------------

namespace eval ngspice {
    variable log ngspice.log
    variable queue {}
    variable running 0
    variable stopped 0
    variable outcome {}
}

# =============================================================================
# Simulator
# =============================================================================

proc ngspice::program {} {
    set path [auto_execok ngspice]
    if {$path eq ""} {
        error "ngspice is not on PATH"
    }
    return $path
}

proc ngspice::version {{program {}}} {
    if {$program eq ""} {
        set program [program]
    }
    if {[catch {exec {*}$program -v 2>@1} text]} {
        error "ngspice -v failed: $text"
    }
    if {![regexp {ngspice-(\S+)} $text -> number]} {
        error "ngspice -v printed no version"
    }
    return ngspice-$number
}

# =============================================================================
# Worker pool
# =============================================================================

# Each job is a dict with name, folder and deck. The deck runs in its folder as
# `ngspice -b DECK` with its output in ngspice.log there. The result maps each
# job name to the exit status, or -1 when ngspice could not be started. After
# a failure no further job is started, so a name missing from the result means
# that job never ran.
proc ngspice::pool {jobs size {program {}}} {
    variable queue
    variable running
    variable stopped
    variable outcome

    if {![string is integer -strict $size] || $size < 1} {
        error "pool size must be a whole number of at least 1, not \"$size\""
    }
    if {$program eq ""} {
        set program [program]
    }
    set queue $jobs
    set running 0
    set stopped 0
    set outcome [dict create]

    while {!$stopped && $running < $size && [llength $queue] > 0} {
        Launch $program
    }
    while {$running > 0} {
        vwait [namespace current]::running
    }
    return $outcome
}

proc ngspice::Launch {program} {
    variable queue
    variable running
    variable stopped
    variable outcome
    variable log

    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set folder [dict get $job folder]

    # a pipe takes the working folder of this process when it opens
    set here [pwd]
    try {
        set file [open [file join $folder $log] w]
        cd $folder
        set pipe [open |[list {*}$program -b [dict get $job deck] 2>@1] r]
    } on error {message} {
        cd $here
        if {[info exists file]} {
            puts $file "could not start ngspice: $message"
            close $file
        }
        dict set outcome [dict get $job name] -1
        set stopped 1
        return
    }
    cd $here

    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $file -translation binary
    incr running
    fileevent $pipe readable [list [namespace current]::Drain $program $job $pipe $file]
}

proc ngspice::Drain {program job pipe file} {
    variable queue
    variable running
    variable stopped
    variable outcome

    puts -nonewline $file [read $pipe]
    if {![eof $pipe]} {
        return
    }

    # exit status
    fconfigure $pipe -blocking 1
    set status 0
    try {
        close $pipe
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error {message} {
        set status -1
        puts $file "\npipe error: $message"
    }
    close $file
    dict set outcome [dict get $job name] $status
    if {$status != 0} {
        set stopped 1
    }

    if {!$stopped && [llength $queue] > 0} {
        Launch $program
    }
    incr running -1
}

# =============================================================================
# Results
# =============================================================================

# Lines that mean the run went wrong even when ngspice exits with 0.
proc ngspice::problems {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|no convergence|could not find|aborted|timestep too small|failed} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Reads each wanted name from "name = value" lines, exactly once.
proc ngspice::values {text names} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set lines [split $text \n]
    set result [dict create]
    foreach name $names {
        if {![regexp {^\w+$} $name]} {
            error "bad result name \"$name\""
        }
        set hits [lsearch -all -inline -regexp $lines "^\\s*[string tolower $name](\\s|=|\$)"]
        if {[llength $hits] == 0} {
            error "no line for $name"
        }
        if {[llength $hits] > 1} {
            error "[llength $hits] lines for $name"
        }
        set line [string trim [lindex $hits 0]]
        if {![regexp {^(\S+)\s+=\s+(\S+)$} $line -> key value] || ![regexp $number $value]} {
            error "garbled line for $name: \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# Temperatures of the analyses in the order run.
proc ngspice::temperatures {text} {
    set found {}
    foreach {-> celsius} [regexp -all -inline {Doing analysis at TEMP = ([-+0-9.eE]+)} $text] {
        lappend found $celsius
    }
    return $found
}

# Text of the log of a finished run, refusing one that reports a problem.
proc ngspice::clean_log {path} {
    if {![file readable $path]} {
        error "no ngspice log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set found [problems $text]
    if {[llength $found] > 0} {
        error "ngspice reported a problem in $path: [lindex $found 0]"
    }
    return $text
}

# Reads the values of a finished run, refusing one that reports a problem.
proc ngspice::read_log {path names} {
    set text [clean_log $path]
    try {
        set result [values $text $names]
    } on error {message} {
        error "$message in $path"
    }
    return [dict create values $result temperatures [temperatures $text]]
}
