# -----------------------------------------------------------------------------
# entry.tcl   a bench's command line in the runner tests
# -----------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root char bench.tcl]

proc entry_main {arguments} {
    set ::entry_ran $arguments
    if {$arguments eq "fail"} {
        error "asked to fail"
    }
    puts "ran with $arguments"
}

bench::command_line [info script] entry_main
