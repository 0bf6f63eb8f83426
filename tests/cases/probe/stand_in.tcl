# -----------------------------------------------------------------------------
# stand_in.tcl   replaces ngspice in the worker pool tests
# -----------------------------------------------------------------------------

# the deck holds the exit status to return
lassign $argv flag deck
set handle [open $deck]
set status [string trim [read $handle]]
close $handle

puts "[file tail [pwd]] = $status"
exit $status
