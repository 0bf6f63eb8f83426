# -----------------------------------------------------------------------------
# version.tcl   answers ngspice -v in the bench runner tests
# -----------------------------------------------------------------------------

if {[lindex $argv 0] eq "none"} {
    puts "a simulator that gives no version"
} else {
    puts "******"
    puts "** ngspice-45 : Circuit level simulation program"
    puts "******"
}
