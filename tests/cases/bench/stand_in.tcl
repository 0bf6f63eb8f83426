# -----------------------------------------------------------------------------
# stand_in.tcl   replaces ngspice in the bench runner tests
# -----------------------------------------------------------------------------

# "* say TEXT" lines of the deck are printed, and "* exit N" sets the status
lassign $argv flag deck
set handle [open $deck]
set status 0
foreach line [split [read $handle] \n] {
    if {[regexp {^\* say (.*)$} $line -> text]} {
        puts $text
    }
    regexp {^\* exit (-?\d+)$} $line -> status
}
close $handle
exit $status
