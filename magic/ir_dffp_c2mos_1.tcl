# -----------------------------------------------------------------------------
# ir_dffp_c2mos_1.tcl   layout of the C2MOS baseline slice
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] shapes.tcl]

# device rows, poly contact rows and met1 tracks of this slice
namespace eval frame {
    variable ndiffBottom   0.27
    variable ndiffTop      0.69
    variable pdiffBottom   1.77
    variable pdiffTop      2.47
    variable padLow        0.965
    variable padHigh       1.445
    variable tracks        {0.595 0.965 1.445 1.815 2.185}
}

set cell ir_dffp_c2mos_1
cellname create $cell
load $cell
snap internal

drawFrame
drawTaps

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
#
# Gates sit at x = 2.07 + 0.92 p, on site column centres. Diffusion nodes sit half-way between.
# Chain one holds the master inverter, master input stage, master feedback
# stage and clock inverter. Chain two holds the slave input stage, slave
# feedback stage and slave inverter.

proc at {position} {
    return [expr {2.07 + 0.92 * $position}]
}

set low   $frame::padLow
set high  $frame::padHigh
lassign $frame::tracks t1 t2 t3 t4 t5

# diffusion
foreach {first last} {-0.5 5.5 6.5 11.5} {
    set x1 [expr {[at $first] - 0.145}]
    set x2 [expr {[at $last] + 0.145}]
    rect ndiff $x1 $frame::ndiffBottom $x2 $frame::ndiffTop
    rect pdiff $x1 $frame::pdiffBottom $x2 $frame::pdiffTop
}

# diffusion nodes: rail ties and outputs; a1 to a4 stay uncontacted
set rails   {0.5 4.5 6.5 10.5}
set outputs {-0.5 2.5 5.5 8.5 11.5}

foreach position [concat $rails $outputs] {
    set x [at $position]
    diffContact ndiffc $x 0.48
    diffContact pdiffc $x 1.955
    diffContact pdiffc $x 2.295
}

foreach position $rails {
    set x [at $position]
    liColumn $x -0.085 0.645
    square viali $x 0 0.17
    liColumn $x 1.79 2.805
    square viali $x $frame::height 0.17
}

foreach position $outputs {
    liColumn [at $position] 0.315 2.46
}

# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

# full-height gate with one pad
proc fullGate {position row} {
    set x [at $position]
    rect poly [expr {$x - 0.075}] 0.14 [expr {$x + 0.075}] 2.60
    polyPad $x $row
}

# gate cut in two: the n half ends at the low pad, the p half at the high pad
proc splitGate {position} {
    set x [at $position]
    rect poly [expr {$x - 0.075}] 0.14 [expr {$x + 0.075}] 1.10
    rect poly [expr {$x - 0.075}] 1.31 [expr {$x + 0.075}] 2.60
    polyPad $x $frame::padLow
    polyPad $x $frame::padHigh
}

fullGate 0 $low
fullGate 1 $high
splitGate 2
splitGate 3
fullGate 4 $high
fullGate 5 $low
fullGate 7 $high
splitGate 8
splitGate 9
fullGate 10 $low
fullGate 11 $high

# -----------------------------------------------------------------------------
# Pads and strips to their met1 tracks
# -----------------------------------------------------------------------------

# pad reaches: down to t1, up to t4 or t5
proc down {position} {
    set x [at $position]
    liColumn $x 0.51 $frame::padLow
    mcon $x [lindex $frame::tracks 0]
}

proc up {position track} {
    set x [at $position]
    set y [lindex $frame::tracks $track]
    liColumn $x $frame::padHigh [expr {$y + 0.085}]
    mcon $x $y
}

proc on {position track} {
    mcon [at $position] [lindex $frame::tracks $track]
}

# m: master node to the master inverter
on 2.5 0
down 0
m1Track $t1 [at 0] [at 2.5]

# CLK, n half: master feedback, clock inverter, slave input
down 3
down 5
down 8
m1Track $t1 [at 3] [at 8]
via1 $frame::xCLK $t1

# CLKB, n half: master input, slave feedback
on 2 1
on 5.5 1
on 9 1
m1Track $t2 [at 2] [at 9]

# Q: strip to the slave feedback gate and the pin
on 10 1
on 11.5 1
m1Track $t2 [at 10] $frame::xQ
via1 $frame::xQ $t2

# D: pin to the master input gate
on 1 2
m1Track $t3 $frame::xD [at 1]
via1 $frame::xD $t3

# CLKB, p half: master feedback, slave input
on 3 2
on 5.5 2
on 8 2
m1Track $t3 [at 3] [at 8]

# mb: master output to master feedback and slave input
on -0.5 3
up 4 3
up 7 3
m1Track $t4 [at -0.5] [at 7]

# n: slave node to the slave inverter
on 8.5 3
up 11 3
m1Track $t4 [at 8.5] [at 11]

# CLK, p half: master input, slave feedback
up 2 4
up 9 4
m1Track $t5 [at 2] [at 9]
via1 $frame::xCLK $t5

# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

set half [expr {$frame::stubWidth / 2.0}]
rect metal2 [expr {$frame::xD - $half}] 0.895 [expr {$frame::xD + $half}] 1.995
rect metal2 [expr {$frame::xQ - $half}] 0.415 [expr {$frame::xQ + $half}] 1.515

set h $frame::height
set k [expr {$frame::kapwrWidth / 2.0}]
set t [expr {$frame::trackWidth / 2.0}]
pin CLK    metal2 [expr {$frame::xCLK - $t}]    0 [expr {$frame::xCLK + $t}]    $h 1 input clock
pin D      metal2 [expr {$frame::xD - $half}]   0.895 [expr {$frame::xD + $half}] 1.995 2 input signal
pin SLEEP  metal2 [expr {$frame::xSLEEP - $t}]  0 [expr {$frame::xSLEEP + $t}]  $h 3 input signal
pin SLEEPB metal2 [expr {$frame::xSLEEPB - $t}] 0 [expr {$frame::xSLEEPB + $t}] $h 4 input signal
pin KAPWR  metal3 [expr {$frame::xKAPWR - $k}]  0 [expr {$frame::xKAPWR + $k}]  $h 5 inout power
pin VGND   metal1 0 -0.24 $frame::width 0.24 6 inout ground
pin VPWR   metal1 0 [expr {$h - 0.24}] $frame::width [expr {$h + 0.24}] 7 inout power
pin Q      metal2 [expr {$frame::xQ - $half}]   0.415 [expr {$frame::xQ + $half}] 1.515 8 output signal

finishSlice
saveWithHints [file join [file dirname [info script]] .. cells $cell $cell] [implantHints]
