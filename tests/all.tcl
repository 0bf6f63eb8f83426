#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# all.tcl   runs every tcltest file and counts the results
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# listed misses
# A failing case named in tests/misses stays in the suite and is reported, but
# does not fail the run. A listed case that passes is an error, so the list
# never outlives the miss.
set misses [dict create]
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set name [lindex [split $line] 0]
        set reason [string trim [string range $line [string length $name] end]]
        if {$reason eq ""} {
            puts stderr "tests/misses: $name has no reason"
            exit 2
        }
        dict set misses $name $reason
    }
    close $handle
}

# every test file, or those named on the command line
if {[llength $argv] > 0} {
    set files {}
    foreach name $argv {
        set file [file join $here $name]
        if {[file extension $name] ne ".test" || ![file isfile $file]} {
            puts stderr "no test file $name in $here"
            exit 2
        }
        lappend files $file
    }
} else {
    set files [lsort [glob -nocomplain -directory $here *.test]]
}
if {[llength $files] == 0} {
    puts stderr "no test files in $here"
    exit 2
}

# scratch files of every test go to one fresh folder outside the tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] iron-retain-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

set passed {}
set failed {}
set broken {}

foreach file $files {
    set base [file tail $file]
    set status 0
    try {
        set output [exec [info nameofexecutable] $file -verbose {pass skip} -tmpdir $scratch 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error {output} {
        set status 1
    }
    set seen 0
    set fileFailed 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
            incr seen
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend failed $name
            incr seen
            incr fileFailed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            # a skipped case is a failure, never a silent pass
            lappend failed $name
            incr seen
            incr fileFailed
        }
    }

    # The file's own total must match the cases read, and a non-zero exit
    # must come with a failed case of this file.
    set total -1
    regexp {Total\s+(\d+)\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $output -> total
    if {$total != $seen || $seen == 0 || ($status != 0 && $fileFailed == 0)} {
        lappend broken $base
        puts "---- $base did not finish ($seen cases read, total [expr {$total < 0 ? "missing" : $total}]):"
        puts $output
    } elseif {$fileFailed > 0} {
        puts $output
    }
}

file delete -force $scratch

# tally
set missed {}
set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        lappend missed $name
    } else {
        lappend unlisted $name
    }
}
set stale {}
foreach name [dict keys $misses] {
    if {$name in $passed} {
        lappend stale $name
    }
}

foreach name $missed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach name $stale {
    puts "listed as a miss but passes, so remove it from tests/misses: $name"
}
foreach name $broken {
    puts "test file did not finish: $name"
}
set failCount [expr {[llength $unlisted] + [llength $stale] + [llength $broken]}]
puts "tests: [llength $passed] passed, $failCount failed, [llength $missed] listed misses"
exit [expr {$failCount > 0}]
