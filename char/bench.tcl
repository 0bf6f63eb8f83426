# -----------------------------------------------------------------------------
# bench.tcl   run folders, pool and logs of a bench
# -----------------------------------------------------------------------------

foreach part {ngspice decks report} {
    if {![namespace exists ::$part]} {
        source [file join [file dirname [file normalize [info script]]] $part.tcl]
    }
}

namespace eval bench {
    # pool size where neither -jobs nor IR_JOBS gives one
    variable jobs 2

    # temperature of an analysis against the one set, in C
    variable celsius_tolerance 1e-6
}

# =============================================================================
# Set-up
# =============================================================================

# Pool size from -jobs N, else IR_JOBS, else the default.
proc bench::pool_size {arguments} {
    variable jobs
    set size $jobs
    if {[info exists ::env(IR_JOBS)] && $::env(IR_JOBS) ne ""} {
        set size $::env(IR_JOBS)
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -jobs {
                if {[llength $arguments] == 0} {
                    error "-jobs needs a count"
                }
                set arguments [lassign $arguments size]
            }
            default {
                error "unknown option \"$option\" (only -jobs N is known)"
            }
        }
    }
    if {![string is integer -strict $size] || $size < 1} {
        error "job count must be a whole number of at least 1, not \"$size\""
    }
    return $size
}

# The value of a bench's own option, or the default where it is not given,
# and the arguments left for pool_size.
proc bench::take_option {arguments option what default} {
    set value $default
    set rest {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq $option} {
            if {[llength $arguments] == 0} {
                error "$option needs a $what"
            }
            set arguments [lassign $arguments value]
        } else {
            lappend rest $word
        }
    }
    return [list $value $rest]
}

# Runs the bench's main procedure on the command line when the bench is the
# script that tclsh was started with, and not when a test sources it.
proc bench::command_line {script main} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} {
        return
    }
    try {
        {*}$main $::argv
    } on error {message} {
        puts stderr "[file rootname [file tail $script]]: $message"
        exit 1
    }
}

# Date, simulator and host cores, as a generated file names its run.
proc bench::run_name {{program {}}} {
    set date [clock format [clock seconds] -format %Y-%m-%dT%H:%MZ -gmt 1]
    set cores [string trim [exec nproc]]
    return "$date, [ngspice::version $program], $cores host cores"
}

# =============================================================================
# Run folders
# =============================================================================

proc bench::template {path} {
    return [ngspice::read_text $path "deck template"]
}

# Refuses a deck that leaves the thread count or the seed to ngspice. Runs
# share the pool's cores, and ngspice starts two threads when none is set.
proc bench::check_deck {text} {
    foreach {pattern line} {
        {^\s*set\s+num_threads\s*=\s*1\s*$}  "set num_threads=1"
        {^\s*set\s+rndseed\s*=\s*\d+\s*$}    "set rndseed=N"
    } {
        if {![regexp -line -nocase $pattern $text]} {
            error "deck has no line \"$line\""
        }
    }
}

# Fills the template, writes it to a fresh run folder NAME under the work
# folder and returns the pool job that runs it there.
proc bench::job {work name template {values {}} {file deck.sp}} {
    set deck [decks::fill $template $values]
    try {
        check_deck $deck
    } on error {message} {
        error "$name: $message"
    }
    set folder [folder [file join $work $name]]
    report::write [file join $folder $file] $deck
    return [dict create name $name folder $folder deck $file]
}

proc bench::folder {path} {
    file delete -force $path
    file mkdir $path
    return [file normalize $path]
}

# =============================================================================
# Pool
# =============================================================================

# Runs the jobs and returns each one's log, once every job has exited cleanly.
proc bench::run {jobs size {program {}}} {
    set outcome [ngspice::pool $jobs $size $program]
    check $jobs $outcome
    set logs [dict create]
    foreach job $jobs {
        dict set logs [dict get $job name] [log $job]
    }
    return $logs
}

# A failed job is named before a job that never ran, because the pool stops
# starting jobs after the first failure.
proc bench::check {jobs outcome} {
    foreach job $jobs {
        set name [dict get $job name]
        if {[dict exists $outcome $name] && [dict get $outcome $name] != 0} {
            set path [log $job]
            error "$name failed with exit status [dict get $outcome $name],\
                see $path[last_line $path]"
        }
    }
    foreach job $jobs {
        set name [dict get $job name]
        if {![dict exists $outcome $name]} {
            error "$name never ran, because an earlier run failed"
        }
    }
}

proc bench::log {job} {
    return [file join [dict get $job folder] [ngspice::job_log $job]]
}

# The last line of a failed job's log, which holds the simulator's message.
proc bench::last_line {path} {
    if {![file readable $path]} {
        return ""
    }
    set lines [split [string trim [ngspice::read_text $path log]] \n]
    return [expr {[llength $lines] > 0 ? ": [lindex $lines end]" : ""}]
}

# =============================================================================
# Logs
# =============================================================================

# Printed values of a clean log whose analyses ran at exactly the
# temperatures given, in that order.
proc bench::values {path names temperatures} {
    set run [ngspice::read_log $path $names]
    check_temperatures $path [dict get $run temperatures] $temperatures
    return [dict get $run values]
}

# The temperatures of a log's analyses against those set, one for each
# analysis in order.
proc bench::check_temperatures {path seen temperatures} {
    variable celsius_tolerance
    if {[llength $seen] != [llength $temperatures]} {
        error "$path shows [llength $seen] analyses, not [llength $temperatures]"
    }
    foreach want $temperatures got $seen {
        if {!(abs($want - $got) <= $celsius_tolerance)} {
            error "an analysis ran at $got C where $want C was set, see $path"
        }
    }
}
