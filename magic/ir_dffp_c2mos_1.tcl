# -----------------------------------------------------------------------------
# ir_dffp_c2mos_1.tcl   layout of the C2MOS baseline slice
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] shapes.tcl]

# device rows, poly pad rows and met1 tracks of this slice
namespace eval frame {
    variable ndiffBottom   0.235
    variable ndiffTop      0.655
    variable pdiffBottom   1.78
    variable pdiffTop      2.48
    variable nContactY     0.445
    variable pContactY     {1.925 2.335}
    variable gateBottom    0.105
    variable gateTop       2.615

    # poly pads: low and high rows of a cut gate, middle row of a full gate
    variable padLow        0.94
    variable padMiddle     1.40
    variable padHigh       1.46

    # met1 tracks
    variable t1            0.55
    variable t2            0.94
    variable t3            1.33
    variable t4            1.72
    variable t5            2.11
}

set cell ir_dffp_c2mos_1
startCell $cell

drawFrame
drawTaps

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
#
# Island A holds the master inverter, master input stage and master feedback
# stage, island B the clock inverter, slave input stage, slave feedback stage
# and slave inverter. Gates sit 0.46 apart across a contacted node, 0.48 or
# 0.51 beside a cut gate, whose high pad is wide, and a cut gate keeps 0.345
# from a node whose li column runs between the rows.

# first node of island A, which puts the CLK track between h2 and h3
set a 2.07
foreach {name offset} {
    N0 0      g1 0.23   N1 0.46   g2 0.69   g3 1.20   N3 1.545  g4 1.975
    g5 2.485  N5 2.715
    M0 3.235  h1 3.465  M1 3.695  h2 3.925  h3 4.435  M3 4.78   h4 5.125
    h5 5.605  M5 5.835  h6 6.065  M6 6.295
} {
    set x($name) [expr {$a + $offset}]
}

# -----------------------------------------------------------------------------
# Diffusion
# -----------------------------------------------------------------------------

foreach {first last} {N0 N5 M0 M6} {
    set x1 [expr {$x($first) - 0.125}]
    set x2 [expr {$x($last) + 0.125}]
    rect ndiff $x1 $frame::ndiffBottom $x2 $frame::ndiffTop
    rect pdiff $x1 $frame::pdiffBottom $x2 $frame::pdiffTop
}

# rail nodes, one p contact to keep the pad rows clear below it
foreach node {N1 N5 M1 M5} {
    diffContact ndiffc $x($node) $frame::nContactY
    groundTie $x($node) $frame::nContactY
    diffContact pdiffc $x($node) [lindex $frame::pContactY 1]
    powerTie $x($node) [lindex $frame::pContactY 1]
}

# Output nodes join their n and p contacts with an li column. At the island
# ends the column steps 0.11 outward, clear of the pad of the end gate.
proc outputNode {x shift} {
    diffContact ndiffc $x $frame::nContactY
    foreach y $frame::pContactY {
        diffContact pdiffc $x $y
    }
    set column [expr {$x + $shift}]
    set low [expr {$frame::nContactY - 0.165}]
    set high [expr {[lindex $frame::pContactY end] + 0.165}]
    rect locali [expr {min($x, $column) - 0.085}] $low [expr {max($x, $column) + 0.085}] [expr {$frame::nContactY + 0.165}]
    rect locali [expr {min($x, $column) - 0.085}] [lindex $frame::pContactY 0] [expr {max($x, $column) + 0.085}] $high
    liColumn $column $low $high
    return $column
}

set column(N0) [outputNode $x(N0) -0.11]
set column(N3) [outputNode $x(N3) 0]
set column(M0) [outputNode $x(M0) -0.11]
set column(M3) [outputNode $x(M3) 0]
set column(M6) [outputNode $x(M6) 0.11]

# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

proc fullGate {x pad} {
    rect poly [expr {$x - 0.075}] $frame::gateBottom [expr {$x + 0.075}] $frame::gateTop
    polyPad $x $pad
}

# a cut gate: the n half ends at the low pad, the p half starts at the high one
proc cutGate {x} {
    rect poly [expr {$x - 0.075}] $frame::gateBottom [expr {$x + 0.075}] $frame::padLow
    rect poly [expr {$x - 0.075}] $frame::padHigh [expr {$x + 0.075}] $frame::gateTop
    polyPad $x $frame::padLow
    polyPad $x $frame::padHigh 1
}

fullGate $x(g1) $frame::padLow
fullGate $x(g2) $frame::padHigh
cutGate  $x(g3)
cutGate  $x(g4)
fullGate $x(g5) $frame::padMiddle
fullGate $x(h1) $frame::padLow
fullGate $x(h2) $frame::padMiddle
cutGate  $x(h3)
cutGate  $x(h4)
fullGate $x(h5) $frame::padLow
fullGate $x(h6) $frame::padMiddle

# -----------------------------------------------------------------------------
# Pads to their tracks
# -----------------------------------------------------------------------------

# The outer cut gates of each pair run li along the gate over the channel,
# down to t1 and up to t5, because the node beside them is uncontacted or
# 0.345 away.
foreach gate {g3 h4} {
    liColumn $x($gate) [expr {$frame::t1 - 0.085}] $frame::padLow
    mcon $x($gate) $frame::t1
    liColumn $x($gate) $frame::padHigh [expr {$frame::t5 + 0.085}]
    mcon $x($gate) $frame::t5
}

# low pads on t2
foreach gate {g1 g4 h1 h3 h5} {
    mcon $x($gate) $frame::t2
}

# middle pads on t3
foreach gate {g5 h2 h6} {
    mcon $x($gate) $frame::t3
}

# high pads stretched up to t4
foreach gate {g2 g4 h3} {
    liColumn $x($gate) $frame::padHigh [expr {$frame::t4 + 0.085}]
    mcon $x($gate) $frame::t4
}

# -----------------------------------------------------------------------------
# Nodes to their tracks
# -----------------------------------------------------------------------------

mcon $column(N0) $frame::t3
mcon $column(N3) $frame::t2
mcon $column(M0) $frame::t1
mcon $column(M0) $frame::t4
mcon $column(M3) $frame::t3
mcon $column(M6) $frame::t2

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

# t1: CLKB from the clock inverter to the outer cut gates
m1Wire $frame::t1 $x(g3) $x(h4)

# t2: m, then CLK, then Q to its pin
m1Wire $frame::t2 $x(g1) $x(N3)
m1Wire $frame::t2 $x(g4) $x(h3)
via1 $frame::xCLK $frame::t2
m1Wire $frame::t2 $x(h5) $frame::xQ
via1 $frame::xQ $frame::t2

# t3: mb from the master inverter, then n to the slave inverter
m1Wire $frame::t3 $column(N0) $x(h2)
m1Wire $frame::t3 $column(M3) $x(h6)

# t4: D from its pin, then CLKB to the inner cut gates
m1Wire $frame::t4 $frame::xD $x(g2)
via1 $frame::xD $frame::t4
m1Wire $frame::t4 $x(g4) $x(h3)

# t5: CLK to the outer cut gates
m1Wire $frame::t5 $x(g3) $x(h4)
via1 $frame::xCLK $frame::t5

# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

slicePins

saveSlice $cell
