# -----------------------------------------------------------------------------
# pipe.tcl   stand-in for ngspice in pipe mode
# -----------------------------------------------------------------------------

# Answers one command per line: echo, source, print, fail, die and quit.
if {[lindex $argv 0] ne "-p"} {
    puts "stand-in ngspice runs in pipe mode only"
    exit 2
}
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    set words [split [string trim $line]]
    switch -- [lindex $words 0] {
        echo   {puts [join [lrange $words 1 end]]}
        source {puts "Circuit: stand-in [lindex $words 1]"}
        print  {puts "[lindex $words 1] = 1.0000000e+00"}
        fail   {puts "Error: stand-in failure"}
        die    {exit 3}
        quit   {puts "ngspice done"; exit 0}
        default {puts "ngspice -> $line"}
    }
}
exit 0
