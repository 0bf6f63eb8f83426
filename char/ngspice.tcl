# -----------------------------------------------------------------------------
# ngspice.tcl   batch ngspice runs and their printed results
# -----------------------------------------------------------------------------

namespace eval ngspice {
    variable log ngspice.log
    variable queue {}
    variable running 0
    variable stopped 0
    variable outcome {}
    variable times {}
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

# Each job is a dict with name and folder, and either a deck, which runs as
# `ngspice -b DECK` in the folder, or a command, a list run there as it is.
# The output goes to the job's log in its folder (ngspice.log unless the job
# names another). A job whose after list names other jobs starts only when
# they have all finished cleanly. The result maps each job name to its exit
# status, or -1 when the job could not be started. After a failure no further
# job is started, so a name missing from the result means that job never ran.
proc ngspice::pool {jobs size {program {}}} {
    variable queue
    variable running
    variable stopped
    variable outcome

    if {![string is integer -strict $size] || $size < 1} {
        error "pool size must be a whole number of at least 1, not \"$size\""
    }
    set names [lmap job $jobs {dict get $job name}]
    foreach job $jobs {
        foreach name [Needs $job] {
            if {$name ni $names} {
                error "job [dict get $job name] waits for $name, which is not in the pool"
            }
        }
    }
    if {$program eq ""} {
        foreach job $jobs {
            if {[dict exists $job deck]} {
                set program [program]
                break
            }
        }
    }
    set queue $jobs
    set running 0
    set stopped 0
    set outcome [dict create]
    variable times [dict create]
    variable origin [clock milliseconds]

    Fill $program $size
    while {$running > 0} {
        vwait [namespace current]::running
        Fill $program $size
    }
    if {!$stopped && [llength $queue] > 0} {
        error "[llength $queue] jobs wait for jobs that never finish"
    }
    return $outcome
}

proc ngspice::Needs {job} {
    return [expr {[dict exists $job after] ? [dict get $job after] : {}}]
}

# Starts queued jobs in queue order, skipping those that wait for a job not
# yet finished cleanly, until the pool is full.
proc ngspice::Fill {program size} {
    variable queue
    variable running
    variable stopped
    variable outcome

    while {!$stopped && $running < $size} {
        set index -1
        foreach job $queue {
            incr index
            set ready 1
            foreach name [Needs $job] {
                if {![dict exists $outcome $name] || [dict get $outcome $name] != 0} {
                    set ready 0
                    break
                }
            }
            if {$ready} break
        }
        if {$index < 0 || !$ready} {
            return
        }
        set queue [lreplace $queue $index $index]
        Launch $program $job
    }
}

# Start and end in ms from the start of the last pool, for each job started.
proc ngspice::times {} {
    variable times
    return $times
}

proc ngspice::job_log {job} {
    variable log
    return [expr {[dict exists $job log] ? [dict get $job log] : $log}]
}

proc ngspice::Launch {program job} {
    variable running
    variable stopped
    variable outcome

    set folder [dict get $job folder]
    if {[dict exists $job command]} {
        set command [dict get $job command]
    } else {
        set command [list {*}$program -b [dict get $job deck]]
    }

    # a pipe takes the working folder of this process when it opens
    set here [pwd]
    try {
        set file [open [file join $folder [job_log $job]] w]
        cd $folder
        set pipe [open |[list {*}$command 2>@1] r]
    } on error {message} {
        cd $here
        if {[info exists file]} {
            puts $file "could not start [lindex $command 0]: $message"
            close $file
        }
        dict set outcome [dict get $job name] -1
        set stopped 1
        return
    }
    cd $here

    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $file -translation binary
    variable times
    variable origin
    dict set times [dict get $job name] [list [expr {[clock milliseconds] - $origin}] {}]
    incr running
    fileevent $pipe readable [list [namespace current]::Drain $job $pipe $file]
}

proc ngspice::Drain {job pipe file} {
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
    variable times
    variable origin
    dict set times [dict get $job name] [list [lindex [dict get $times [dict get $job name]] 0] \
        [expr {[clock milliseconds] - $origin}]]
    dict set outcome [dict get $job name] $status
    if {$status != 0} {
        set stopped 1
    }
    incr running -1
}

# =============================================================================
# Session
# =============================================================================

# One ngspice in pipe mode, which keeps its circuit between blocks of
# commands, so that the models load once. Each block ends with an echo of a
# marker, and its reply is everything ngspice prints before the marker. Every
# reply is copied to the session's transcript, which the caller may move from
# file to file.
proc ngspice::open_session {transcript {program {}}} {
    if {$program eq ""} {
        set program [program]
    }
    set channel [open |[list {*}$program -p 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set log [open $transcript w]
    return [dict create channel $channel log $log count 0]
}

proc ngspice::transcript {sessionName path {access w}} {
    upvar 1 $sessionName session
    close [dict get $session log]
    dict set session log [open $path $access]
}

# A line of the caller's own in the transcript.
proc ngspice::note {sessionName text} {
    upvar 1 $sessionName session
    puts [dict get $session log] $text
    flush [dict get $session log]
}

# Sends a block and returns its reply. A reply that reports a problem, or a
# simulator that ends before the marker, is an error.
proc ngspice::send {sessionName commands} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    dict incr session count
    set marker "@@reply [dict get $session count]"
    puts $channel [string trimright $commands \n]
    puts $channel "echo $marker"
    flush $channel

    set reply {}
    while {1} {
        if {[gets $channel line] < 0} {
            puts -nonewline [dict get $session log] $reply
            error "ngspice ended before it finished \"[lindex [split [string trim $commands] \n] 0]\""
        }
        if {$line eq $marker} {
            break
        }
        append reply $line \n
    }
    puts -nonewline [dict get $session log] $reply
    flush [dict get $session log]

    set found [problems $reply]
    if {[llength $found] > 0} {
        error "ngspice reported a problem: [lindex $found 0]"
    }
    return $reply
}

proc ngspice::close_session {sessionName} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    puts $channel quit
    flush $channel
    fconfigure $channel -blocking 1
    puts -nonewline [dict get $session log] [read $channel]
    close [dict get $session log]
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        error "ngspice exited with status [lindex [dict get $options -errorcode] 2]"
    }
}

# =============================================================================
# Results
# =============================================================================

# Lines that mean the run went wrong even when ngspice exits with 0.
proc ngspice::problems {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|no convergence|could not find|aborted|timestep too small|failed|no such command} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Reads each wanted name from "name = value" lines, exactly once.
proc ngspice::values {text names} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # lines by their first word, where a blank, = or the line's end follows it
    set index [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)(\s|=|$)} $line -> word]} {
            dict lappend index $word $line
        }
    }

    set result [dict create]
    foreach name $names {
        if {![regexp {^\w+$} $name]} {
            error "bad result name \"$name\""
        }
        set key [string tolower $name]
        set hits [expr {[dict exists $index $key] ? [dict get $index $key] : {}}]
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

# Whole text of a file that a run reads or wrote, named by what it holds in
# the message where it cannot be read.
proc ngspice::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Text of the log of a finished run, refusing one that reports a problem.
proc ngspice::clean_log {path} {
    set text [read_text $path "ngspice log"]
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
