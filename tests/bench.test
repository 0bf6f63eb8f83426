# -----------------------------------------------------------------------------
# bench.test   run folders, pool and logs of the bench runner
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases bench]
source [file join [file dirname $here] char bench.tcl]

# =============================================================================
# Helpers
# =============================================================================

proc stand_in {} {
    return [list [info nameofexecutable] [file join $::cases stand_in.tcl]]
}

proc template {} {
    return [bench::template [file join $::cases template.sp]]
}

# One job of the stand-in template under a fresh work folder
proc stand_in_job {work name status {celsius 27.000000}} {
    return [bench::job $work $name [template] \
        [dict create CELSIUS $celsius NAME $name STATUS $status]]
}

proc sizes_with {jobs arguments} {
    set saved [array get ::env IR_JOBS]
    unset -nocomplain ::env(IR_JOBS)
    if {$jobs ne "unset"} {
        set ::env(IR_JOBS) $jobs
    }
    try {
        return [bench::pool_size $arguments]
    } finally {
        unset -nocomplain ::env(IR_JOBS)
        array set ::env $saved
    }
}

proc log_file {name text} {
    return [makeFile $text $name]
}

# =============================================================================
# Set-up
# =============================================================================

test pool-size-default {without -jobs or IR_JOBS the pool takes the default} -body {
    list [sizes_with unset {}] [sizes_with {} {}] $bench::jobs
} -result {2 2 2}

test pool-size-environment {IR_JOBS sets the pool size} -body {
    sizes_with 3 {}
} -result 3

test pool-size-option-first {-jobs wins over IR_JOBS, whichever is larger} -body {
    list [sizes_with 3 {-jobs 1}] [sizes_with 1 {-jobs 3}]
} -result {1 3}

test pool-size-last-option {the last of two -jobs options counts} -body {
    list [sizes_with unset {-jobs 3 -jobs 1}] [sizes_with unset {-jobs 1 -jobs 3}]
} -result {1 3}

test pool-size-least {a pool of one job passes} -body {
    sizes_with unset {-jobs 1}
} -result 1

test pool-size-zero {a pool of no jobs is refused} -body {
    sizes_with unset {-jobs 0}
} -returnCodes error -result {job count must be a whole number of at least 1, not "0"}

test pool-size-text {a job count in words is refused} -body {
    sizes_with unset {-jobs two}
} -returnCodes error -result {job count must be a whole number of at least 1, not "two"}

test pool-size-fraction {a fractional job count is refused} -body {
    sizes_with unset {-jobs 1.5}
} -returnCodes error -result {job count must be a whole number of at least 1, not "1.5"}

test pool-size-bad-environment {a garbled IR_JOBS is refused} -body {
    sizes_with 3x {}
} -returnCodes error -result {job count must be a whole number of at least 1, not "3x"}

test pool-size-no-count {-jobs without its count is refused} -body {
    sizes_with unset {-jobs}
} -returnCodes error -result {-jobs needs a count}

test pool-size-unknown {an unknown option is refused} -body {
    sizes_with unset {-cores 2}
} -returnCodes error -result {unknown option "-cores" (only -jobs N is known)}

test take-option-given {a bench's own option is taken out and the rest left} -body {
    bench::take_option {-jobs 3 -lib build/lib} -lib folder lib
} -result {build/lib {-jobs 3}}

test take-option-default {an absent option takes its default} -body {
    bench::take_option {-jobs 3} -lib folder lib
} -result {lib {-jobs 3}}

test take-option-no-value {an option without its value is refused} -body {
    bench::take_option {-jobs 3 -lib} -lib folder lib
} -returnCodes error -result {-lib needs a folder}

test command-line-run {a bench run as the script runs its main procedure} -body {
    exec [info nameofexecutable] [file join $cases entry.tcl] ok
} -result {ran with ok}

test command-line-failed {a bench whose main procedure fails exits with status 1} -body {
    catch {exec [info nameofexecutable] [file join $cases entry.tcl] fail} message options
    set code [dict get $options -errorcode]
    list [lindex $code 0] [lindex $code 2] $message
} -result {CHILDSTATUS 1 {entry: asked to fail}}

test command-line-sourced {a bench sourced by a test does not run} -body {
    unset -nocomplain ::entry_ran
    source [file join $cases entry.tcl]
    info exists ::entry_ran
} -result 0

test run-name {the run names its date, simulator and host cores} -body {
    set program [list [info nameofexecutable] [file join $cases version.tcl]]
    regexp {^\d{4}-\d\d-\d\dT\d\d:\d\dZ, ngspice-45, [1-9]\d* host cores$} [bench::run_name $program]
} -result 1

test run-name-no-version {a simulator that gives no version stops the run} -body {
    bench::run_name [list [info nameofexecutable] [file join $cases version.tcl] none]
} -returnCodes error -result {ngspice -v printed no version}

test run-name-no-simulator {a simulator that cannot start stops the run} -body {
    bench::run_name [list [file join $cases no_such_program]]
} -returnCodes error -match glob -result {ngspice -v failed: *}

# =============================================================================
# Run folders
# =============================================================================

test template-missing {a missing template is refused} -body {
    bench::template [file join $cases absent.sp]
} -returnCodes error -match glob -result {no deck template at *absent.sp}

test template-folder {a folder is not a template} -body {
    bench::template $cases
} -returnCodes error -match glob -result {no deck template at *bench}

test job-filled {a job's deck is filled and written to its own fresh folder} -setup {
    set work [makeDirectory work_filled]
    file mkdir [file join $work tt]
    close [open [file join $work tt stale.log] w]
} -body {
    set job [stand_in_job $work tt 0]
    set deck [ngspice::read_text [file join [dict get $job folder] deck.sp] deck]
    list [dict get $job name] [file tail [dict get $job folder]] [dict get $job deck] \
        [lsort [glob -tails -directory [dict get $job folder] *]] \
        [regexp -line {^\* say current_tt = 1.5000000e-12$} $deck] [regexp {@} $deck]
} -cleanup {
    file delete -force $work
} -result {tt tt deck.sp deck.sp 1 0}

test job-file-name {a job's deck takes the file name given} -setup {
    set work [makeDirectory work_named]
} -body {
    set job [bench::job $work ss [template] {CELSIUS 125 NAME ss STATUS 0} probe.sp]
    list [dict get $job deck] [file exists [file join $work ss probe.sp]]
} -cleanup {
    file delete -force $work
} -result {probe.sp 1}

test job-unfilled {a placeholder left without a value is refused} -setup {
    set work [makeDirectory work_unfilled]
} -body {
    bench::job $work tt [template] {CELSIUS 27 NAME tt}
} -cleanup {
    file delete -force $work
} -returnCodes error -result {placeholder @STATUS@ has no value}

test job-lower-case {a placeholder in lower case is refused too} -setup {
    set work [makeDirectory work_lower]
} -body {
    bench::job $work tt "[template]* @corner@\n" {CELSIUS 27 NAME tt STATUS 0}
} -cleanup {
    file delete -force $work
} -returnCodes error -result {placeholder @corner@ has no value}

test job-unknown-key {a value for a placeholder the template lacks is refused} -setup {
    set work [makeDirectory work_unknown]
} -body {
    bench::job $work tt [template] {CELSIUS 27 NAME tt STATUS 0 CORNER tt}
} -cleanup {
    file delete -force $work
} -returnCodes error -result {template has no placeholder @CORNER@}

test job-refused-writes-nothing {a refused deck leaves no run folder} -setup {
    set work [makeDirectory work_refused]
} -body {
    catch {bench::job $work tt [template] {CELSIUS 27 NAME tt}}
    file exists [file join $work tt]
} -cleanup {
    file delete -force $work
} -result 0

test check-deck-good {a deck of one thread and a fixed seed passes} -body {
    bench::check_deck ".control\n  SET num_threads = 1\nset rndseed=7\n.endc\n"
} -result {}

test check-deck-threads {a deck of two threads is refused} -body {
    bench::check_deck ".control\nset num_threads=2\nset rndseed=1\n.endc\n"
} -returnCodes error -result {deck has no line "set num_threads=1"}

test check-deck-ten-threads {a deck of ten threads is refused} -body {
    bench::check_deck ".control\nset num_threads=10\nset rndseed=1\n.endc\n"
} -returnCodes error -result {deck has no line "set num_threads=1"}

test check-deck-commented {a thread count in a comment does not count} -body {
    bench::check_deck "* set num_threads=1\nset rndseed=1\n"
} -returnCodes error -result {deck has no line "set num_threads=1"}

test check-deck-seed {a deck without a seed is refused} -body {
    bench::check_deck ".control\nset num_threads=1\n.endc\n"
} -returnCodes error -result {deck has no line "set rndseed=N"}

test job-no-thread-count {a job whose deck leaves the thread count open is refused} -setup {
    set work [makeDirectory work_threads]
} -body {
    bench::job $work tt [string map {num_threads=1 num_threads=4} [template]] \
        {CELSIUS 27 NAME tt STATUS 0}
} -cleanup {
    file delete -force $work
} -returnCodes error -result {tt: deck has no line "set num_threads=1"}

test folder-fresh {a run folder is emptied and its path made whole} -setup {
    set work [makeDirectory work_fresh]
    file mkdir [file join $work a]
    close [open [file join $work a old.sp] w]
} -body {
    set folder [bench::folder [file join $work a]]
    list [expr {$folder eq [file normalize [file join $work a]]}] [glob -nocomplain -directory $folder *]
} -cleanup {
    file delete -force $work
} -result {1 {}}

# =============================================================================
# Pool
# =============================================================================

test run-clean {every job runs and its log is returned} -setup {
    set work [makeDirectory work_clean]
} -body {
    set jobs [lmap name {tt ss ff} {stand_in_job $work $name 0}]
    set logs [bench::run $jobs 2 [stand_in]]
    list [dict keys $logs] [file tail [dict get $logs ss]] \
        [dict get [ngspice::read_log [dict get $logs ff] current_ff] values]
} -cleanup {
    file delete -force $work
} -result {{tt ss ff} ngspice.log {current_ff 1.5000000e-12}}

test run-failed {a failed status stops the run with the log's last line} -setup {
    set work [makeDirectory work_failed]
} -body {
    bench::run [list [stand_in_job $work tt 3]] 1 [stand_in]
} -cleanup {
    file delete -force $work
} -returnCodes error -match glob -result {tt failed with exit status 3, see *tt/ngspice.log: last line of tt}

test run-failed-first {a failure in the first job is named, not the jobs it stopped} -setup {
    set work [makeDirectory work_first]
} -body {
    bench::run [list [stand_in_job $work tt 3] [stand_in_job $work ss 0]] 1 [stand_in]
} -cleanup {
    file delete -force $work
} -returnCodes error -match glob -result {tt failed with exit status 3, *}

test run-failed-last {a failure in the last job is named} -setup {
    set work [makeDirectory work_last]
} -body {
    bench::run [list [stand_in_job $work tt 0] [stand_in_job $work ss 3]] 1 [stand_in]
} -cleanup {
    file delete -force $work
} -returnCodes error -match glob -result {ss failed with exit status 3, *}

test run-no-simulator {a simulator that cannot start stops the run} -setup {
    set work [makeDirectory work_none]
} -body {
    bench::run [list [stand_in_job $work tt 0]] 1 [list [file join $cases no_such_program]]
} -cleanup {
    file delete -force $work
} -returnCodes error -match glob -result {tt failed with exit status -1, see *: could not start *}

test check-never-ran {a job missing from the outcome never ran} -body {
    bench::check {{name tt folder .} {name ss folder .}} {tt 0}
} -returnCodes error -result {ss never ran, because an earlier run failed}

test check-failure-before-gap {a failure is named before a job that never ran, in either order} -body {
    set jobs {{name tt folder .} {name ss folder .} {name ff folder .}}
    list [catch {bench::check $jobs {ss 2}} first] $first \
        [catch {bench::check [lreverse $jobs] {ss 2}} second] $second
} -result {1 {ss failed with exit status 2, see ./ngspice.log} 1 {ss failed with exit status 2, see ./ngspice.log}}

test check-clean {a clean outcome of every job passes} -body {
    bench::check {{name tt folder .} {name ss folder .}} {ss 0 tt 0}
} -result {}

test log-own-name {a job that names its own log is read there} -body {
    list [bench::log {name tt folder run}] [bench::log {name tt folder run log worker.log}]
} -result {run/ngspice.log run/worker.log}

test last-line {the last line of a log, or nothing where there is none} -body {
    list [bench::last_line [log_file last.out "first\nsecond\n\n"]] \
        [bench::last_line [log_file empty.out ""]] \
        [bench::last_line [file join $cases absent.out]]
} -cleanup {
    removeFile last.out
    removeFile empty.out
} -result {{: second} {} {}}

# =============================================================================
# Logs
# =============================================================================

test values-good {values of a log at the temperatures set are read} -body {
    bench::values [file join $cases two_temperatures.out] {current_t27 current_t125} {27 125}
} -result {current_t27 1.0000000e-12 current_t125 2.0000000e-11}

test values-order {temperatures in the other order are refused} -body {
    bench::values [file join $cases two_temperatures.out] {current_t27} {125 27}
} -returnCodes error -match glob -result {an analysis ran at 27.000000 C where 125 C was set, see *two_temperatures.out}

test values-fewer {a log of fewer analyses than set is refused} -body {
    bench::values [file join $cases two_temperatures.out] {current_t27} {27 125 150}
} -returnCodes error -match glob -result {*two_temperatures.out shows 2 analyses, not 3}

test values-more {a log of more analyses than set is refused} -body {
    bench::values [file join $cases two_temperatures.out] {current_t27} {27}
} -returnCodes error -match glob -result {*two_temperatures.out shows 2 analyses, not 1}

test values-no-analysis {a log of no analysis is refused} -body {
    bench::values [log_file silent.out "current = 1.0\n"] current 27
} -cleanup {
    removeFile silent.out
} -returnCodes error -match glob -result {*silent.out shows 0 analyses, not 1}

test values-celsius-inside {an analysis 0.9e-6 C off the set temperature passes} -body {
    bench::values [log_file inside.out "Doing analysis at TEMP = 125.0000009 and TNOM = 27\ncurrent = 1.0\n"] \
        current 125
} -cleanup {
    removeFile inside.out
} -result {current 1.0}

test values-celsius-past {an analysis 1.1e-6 C off the set temperature is refused} -body {
    bench::values [log_file past.out "Doing analysis at TEMP = 125.0000011 and TNOM = 27\ncurrent = 1.0\n"] \
        current 125
} -cleanup {
    removeFile past.out
} -returnCodes error -match glob -result {an analysis ran at 125.0000011 C where 125 C was set, see *past.out}

test values-problem {a log that reports a problem is refused} -body {
    bench::values [file join $cases problem.out] current_t27 27
} -returnCodes error -match glob -result {ngspice reported a problem in *problem.out: Error: no such vector current_t27}

test values-missing-value {a value the log does not print is refused} -body {
    bench::values [file join $cases two_temperatures.out] {current_t27 current_t150} {27 125}
} -returnCodes error -match glob -result {no line for current_t150 in *two_temperatures.out}

test values-missing-log {a missing log is refused} -body {
    bench::values [file join $cases absent.out] current 27
} -returnCodes error -match glob -result {no ngspice log at *absent.out}

cleanupTests
