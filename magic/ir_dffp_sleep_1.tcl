# -----------------------------------------------------------------------------
# ir_dffp_sleep_1.tcl   layout of the sleep-embedded slice
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] shapes.tcl]

# device rows, poly pad rows and met1 levels of this slice
namespace eval frame {
    variable ndiffBottom   0.235
    variable ndiffTop      0.655
    variable pdiffBottom   1.78
    variable pdiffNarrow   2.06
    variable pdiffTop      2.48
    variable nContactY     0.445
    variable pContactY     {1.925 2.335}
    variable pNarrowY      2.27
    variable gateBottom    0.105
    variable gateTop       2.615

    # poly pads: the n half of a cut gate, its p half, and the p gates of the
    # islands 0.42 um wide
    variable padLow        0.94
    variable padHigh       1.46
    variable padNarrow     1.55

    # met1 levels
    variable nodeLow       0.505
    variable lowRow        0.94
    variable highRow       1.46
    variable sleepbRow     1.83
    variable nodeHigh      2.20

    # met3 tracks
    variable clkbTrack     0.765
    variable sleepTrack    1.655
}

set cell ir_dffp_sleep_1
startCell $cell

drawFrame
drawTaps

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
#
# Left of the tap column, from the left: the clock inverter, the master input
# and feedback stages around m, the master inverter, and the slave input and
# feedback stages around n. The clocked devices of each stage sit at the outer
# ends of their island, and in the slave stages the clocked device sits at the
# rail. Right of the tap: the gate to s with its pull-up and the slave
# inverter (chain 1), and the reading inverter with the slave inverter's P0
# (chain 2). An hvt gate keeps 0.51 from a regular pfet gate across a node
# (hvtp.4). The devices right of the tap are placed but not wired.

foreach {name position} {
    c0 0.305   c1 0.535   c2 0.765   c3 0.995   c4 1.25    c5 1.505
    c6 1.735
    m0 2.255   m1 2.485   m2 2.995   m3 3.225   m4 3.455   m5 3.685
    m6 3.965   m7 4.31    m8 4.655   m9 4.91    m10 5.165  m11 5.395
    m12 5.625  m13 6.135  m14 6.365
    v0 6.955   v1 7.185   v2 7.415   v3 7.645   v4 7.875   v5 8.155
    v6 8.385
    s0 8.955   s1 9.185   s2 9.665   s3 9.895   s4 10.125  s5 10.355
    s6 10.635  s7 10.98   s8 11.325  s9 11.58   s10 11.835 s11 12.065
    s12 12.295 s13 12.775 s14 13.005
    gn 14.26    gsave 14.49 gs 14.705  gk 15.02   gv 15.415  gsb 14.85
    gss 15.065  sv 15.585   sg 15.815  sq 16.07   su 16.045  sh 16.325
    sp 16.555   rr 17.075   rg 17.305  rv 17.52   rp 17.815  ru 18.045
    rg2 17.665  rn 17.88
} {
    set x($name) $position
}

# li columns that step outward from their node, clear of the gate pad beside
set column(c6) [expr {$x(c6) + 0.11}]
set column(v6) [expr {$x(v6) + 0.11}]

# pads moved off their gates
set jog(c1)  $x(c0)
set jog(m13) 6.67
set jog(s2)  [expr {$x(s2) + 0.45}]
set jog(s4)  [expr {$x(s4) + 0.02}]
set jog(s10) [expr {$x(s10) - 0.05}]

proc span {row x1 x2 {narrow 0}} {
    if {$row eq "n"} {
        rect ndiff $x1 $frame::ndiffBottom $x2 $frame::ndiffTop
    } else {
        set bottom [expr {$narrow ? $frame::pdiffNarrow : $frame::pdiffBottom}]
        rect pdiff $x1 $bottom $x2 $frame::pdiffTop
    }
}

# islands, from the first to the last contact, 0.125 past each
proc island {row first last {narrow 0}} {
    span $row [expr {$first - 0.125}] [expr {$last + 0.125}] $narrow
}

island p $x(c0)  $x(c6)
island n $x(c2)  $x(c6)
island p $x(m0)  $x(m14)
island n $x(m0)  $x(m14)
island p $x(v0)  $x(v6)
island n $x(v2)  $x(v6)
island p $x(s0)  $x(s14)
island n $x(s0)  $x(s14)

# right of the tap
island n $x(gn) $x(gss)
span   n [expr {$x(sv) - 0.125}] [expr {$x(sp) + 0.125}]
island n $x(rr) $x(rn)
span   p [expr {$x(gn) - 0.125}] [expr {$x(gv) + 0.085}] 1
span   p [expr {$x(gv) - 0.085}] [expr {$x(sp) + 0.125}]
span   p [expr {$x(rr) - 0.125}] [expr {$x(ru) + 0.125}] 1

# -----------------------------------------------------------------------------
# Contacts
# -----------------------------------------------------------------------------

proc nContact {x} {
    diffContact ndiffc $x $frame::nContactY
}

# p contact on a wide or a narrow island
proc pContact {x {narrow 0}} {
    if {$narrow} {
        diffContact pdiffc $x $frame::pNarrowY
        return
    }
    foreach y $frame::pContactY {
        diffContact pdiffc $x $y
    }
    rect locali [expr {$x - 0.085}] [expr {[lindex $frame::pContactY 0] - 0.165}] \
        [expr {$x + 0.085}] [expr {[lindex $frame::pContactY 1] + 0.165}]
}

# one p contact at the upper row, its li stretched down to take an mcon on
# the upper met1 level
proc pSingle {x} {
    diffContact pdiffc $x [lindex $frame::pContactY 1]
    rect locali [expr {$x - 0.085}] 2.085 [expr {$x + 0.085}] 2.50
}

proc vgnd {x} {
    nContact $x
    groundTie $x $frame::nContactY
}

proc vpwr {x {narrow 0}} {
    set y [expr {$narrow ? $frame::pNarrowY : [lindex $frame::pContactY 1]}]
    diffContact pdiffc $x $y
    powerTie $x $y
}

# An output node joins its n and p contacts with an li column, which may
# step aside to clear the pad of a gate beside it.
proc output {x {narrow 0} {shift 0} {single 0}} {
    nContact $x
    if {$single} {
        pSingle $x
        set top [lindex $frame::pContactY 1]
    } else {
        pContact $x $narrow
        set top [expr {$narrow ? $frame::pNarrowY : [lindex $frame::pContactY 0]}]
    }
    set column [expr {$x + $shift}]
    set low [expr {$frame::nContactY - 0.165}]
    set high [expr {$top + 0.165}]
    set left [expr {min($x, $column) - 0.085}]
    set right [expr {max($x, $column) + 0.085}]
    rect locali $left $low $right [expr {$frame::nContactY + 0.165}]
    rect locali $left [expr {$top - 0.165}] $right $high
    liColumn $column $low $high
}

# Contacts of the master or the slave island, whose nodes are named by a
# letter and a position: pull-up nodes at 0, 5, 9 and 14, VPWR at 3 and 11,
# the storage node's n contacts at 0 and 14, VGND at 4 and 10, and the
# storage node's column at 7.
proc stageContacts {stage} {
    upvar 1 x x
    foreach position {0 5 9 14} {
        pSingle $x($stage$position)
    }
    foreach position {3 11} {
        vpwr $x($stage$position)
    }
    foreach position {0 14} {
        nContact $x($stage$position)
    }
    foreach position {4 10} {
        vgnd $x($stage$position)
    }
    output $x(${stage}7)
}

# clock inverter
pSingle $x(c0)
vpwr    $x(c2)
nContact $x(c2)
pSingle $x(c4)
vgnd    $x(c4)
output  $x(c6) 0 0.11 1

# master stages
stageContacts m

# master inverter
pSingle $x(v0)
vpwr    $x(v2)
nContact $x(v2)
pSingle $x(v4)
vgnd    $x(v4)
output  $x(v6) 0 0.11 1

# slave stages
stageContacts s

# right of the tap
nContact $x(gn)
pContact $x(gn) 1
pContact $x(gs) 1
nContact $x(gss)
vpwr $x(gv) 1
vgnd $x(sv)
nContact $x(sq)
pContact $x(su)
pContact $x(sp)
vgnd $x(sp)
output $x(rr) 1 -0.11
vpwr $x(rv) 1
vgnd $x(rn)
pContact $x(ru) 1

# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

proc nHalf {x top {length 0.15}} {
    set h [expr {$length / 2.0}]
    rect poly [expr {$x - $h}] $frame::gateBottom [expr {$x + $h}] $top
}

proc pHalf {x bottom {length 0.15} {hvt 0} {narrow 0}} {
    set h [expr {$length / 2.0}]
    rect poly [expr {$x - $h}] $bottom [expr {$x + $h}] $frame::gateTop
    if {$hvt} {
        set low [expr {$narrow ? $frame::pdiffNarrow : $frame::pdiffBottom}]
        rect pfethvt [expr {$x - $h}] $low [expr {$x + $h}] $frame::pdiffTop
    }
}

# A pad below the p row carries its li along x, so that it keeps the li
# spacing from the p contacts beside its gate.
proc highPad {x y {wide 0}} {
    polyPad $x $y $wide x
}

# A full gate's pad sits on its line. Beside an li column the pad keeps its
# li along y (upright).
proc fullGate {x pad {hvt 0} {upright 0}} {
    rect poly [expr {$x - 0.075}] $frame::gateBottom [expr {$x + 0.075}] $frame::gateTop
    if {$hvt} {
        rect pfethvt [expr {$x - 0.075}] $frame::pdiffBottom [expr {$x + 0.075}] $frame::pdiffTop
    }
    if {$pad eq $frame::padHigh && !$upright} {
        highPad $x $pad
    } elseif {$pad ne ""} {
        polyPad $x $pad
    }
}

# p-only gate whose pad steps aside along the high row
proc jogged {x padX {upright 0}} {
    pHalf $x [expr {$frame::padHigh - 0.165}]
    set left [expr {min($x, $padX) - 0.075}]
    set right [expr {max($x, $padX) + 0.075}]
    rect poly $left [expr {$frame::padHigh - 0.165}] $right [expr {$frame::padHigh + 0.165}]
    if {$upright} {
        polyPad $padX $frame::padHigh
    } else {
        highPad $padX $frame::padHigh
    }
}

# a cut gate: the n half ends at the low pad, the p half starts at the high one
proc cutGate {x {hvt 0} {lowPad 1} {highPad 1}} {
    nHalf $x $frame::padLow
    pHalf $x $frame::padHigh 0.15 $hvt
    if {$lowPad} {
        polyPad $x $frame::padLow
    }
    if {$highPad} {
        highPad $x $frame::padHigh 1
    }
}

# p-only gate down to its pad
proc pOnly {x pad {hvt 0} {narrow 0} {length 0.15}} {
    pHalf $x [expr {$pad - 0.165}] $length $hvt $narrow
    if {$pad > $frame::padLow} {
        highPad $x $pad
    } else {
        polyPad $x $pad
    }
}

# p-only gate on SLEEPB, its pad stretched up to the SLEEPB level
proc sleepbGate {x {padX ""}} {
    if {$padX eq ""} {
        pHalf $x [expr {$frame::padHigh - 0.165}]
        polyPad $x $frame::padHigh
        set padX $x
    } else {
        jogged $x $padX 1
    }
    liColumn $padX [expr {$frame::padHigh - 0.165}] [expr {$frame::sleepbRow + 0.085}]
    mcon $padX $frame::sleepbRow
}

# two gates joined by a poly bridge as tall as a pad
proc bridge {x1 x2 y {height 0.33}} {
    set h [expr {$height / 2.0}]
    rect poly [expr {$x1 - 0.075}] [expr {$y - $h}] [expr {$x2 + 0.075}] [expr {$y + $h}]
}

# clock inverter
sleepbGate $x(c1) $jog(c1)
fullGate   $x(c3) $frame::padHigh
fullGate   $x(c5) $frame::padLow 1

# master stages
cutGate    $x(m1)
fullGate   $x(m2) $frame::padLow
sleepbGate $x(m4)
fullGate   $x(m6) $frame::padLow 1
fullGate   $x(m8) "" 1
bridge     $x(m6) $x(m8) $frame::padLow 0.27
sleepbGate $x(m10)
fullGate   $x(m12) $frame::padLow

# The clkb half of the last cut gate takes its pad past the island end, so
# that both halves can reach their wires at different x.
nHalf      $x(m13) $frame::padLow
polyPad    $x(m13) $frame::padLow
pHalf      $x(m13) [expr {$frame::padHigh - 0.135}]
bridge     $x(m13) $jog(m13) $frame::padHigh 0.27
highPad    $jog(m13) $frame::padHigh

# master inverter
sleepbGate $x(v1)
fullGate   $x(v3) $frame::padLow
fullGate   $x(v5) $frame::padHigh 1 1

# slave stages, SLEEP on the P1 pair and CLAMP on N0
fullGate   $x(s1) $frame::padLow

# The CLK half of the first slave cut gate takes its pad to the low row
# beside the next gate, clear of the clkb stack.
nHalf      $x(s2) $frame::padLow
bridge     $x(s2) $jog(s2) $frame::padLow 0.27
centred    poly $jog(s2) $frame::padLow 0.33 0.27
square     polycont $jog(s2) $frame::padLow 0.17
centred    locali $jog(s2) $frame::padLow 0.33 0.17
pHalf      $x(s2) [expr {$frame::padHigh - 0.165}]
highPad    $x(s2) $frame::padHigh
sleepbGate $x(s4) $jog(s4)
foreach gate {s6 s8} {
    nHalf $x($gate) $frame::padLow
    pHalf $x($gate) $frame::padHigh 0.15 1
}
bridge     $x(s6) $x(s8) $frame::padLow 0.27
bridge     $x(s6) $x(s8) $frame::padHigh 0.27
polyPad    $x(s8) $frame::padLow
polyPad    $x(s6) $frame::padHigh
sleepbGate $x(s10) $jog(s10)
cutGate    $x(s12)
fullGate   $x(s13) $frame::padLow

# right of the tap
pHalf    $x(gsave) [expr {$frame::padNarrow - 0.165}] 0.15 1 1
highPad  $x(gsave) $frame::padNarrow
nHalf    $x(gsave) $frame::padLow
nHalf    $x(gsb) $frame::padLow
bridge   $x(gsave) $x(gsb) $frame::padLow
polyPad  $x(gsb) $frame::padLow
pOnly    $x(gk) $frame::padNarrow 1 1 0.35
fullGate $x(sg) $frame::padLow
fullGate $x(sh) $frame::padHigh 1
fullGate $x(rg) $frame::padLow
rect pfethvt [expr {$x(rg) - 0.075}] $frame::pdiffNarrow [expr {$x(rg) + 0.075}] $frame::pdiffTop
pHalf    $x(rp) [expr {$frame::padHigh - 0.135}] 0.15 0 1
highPad  $x(rp) $frame::padHigh 1
nHalf    $x(rg2) $frame::padLow
bridge   $x(rg) $x(rg2) $frame::padLow

# -----------------------------------------------------------------------------
# Wiring left of the tap
# -----------------------------------------------------------------------------
#
# Met1 levels: nodes of the n row at 0.505, low pads at 0.94, high pads at
# 1.46, SLEEPB at 1.83 and nodes of the p row at 2.20. CLKB runs on a met3
# track at 0.765 and SLEEP on one at 1.655, the two that fit in the supply
# via column. CLK runs on met1 at 1.46 from its track to the clock inverter,
# and on a third met3 track at 2.365 to the slave, outside the via column.

# met3 wire, 0.30 wide
proc m3Wire {y x1 x2} {
    rect metal3 [expr {$x1 - 0.205}] [expr {$y - 0.15}] [expr {$x2 + 0.205}] [expr {$y + 0.15}]
}

# pad or node to a met3 track: mcon and via1 at (x, y), via2 on the track
proc stack {x y track} {
    mcon $x $y
    via1 $x $y
    rect metal2 [expr {$x - 0.07}] [expr {min($y, $track)}] [expr {$x + 0.07}] [expr {max($y, $track)}]
    via2 $x $track
}

# clkb of the clock inverter
mcon    $x(c2) $frame::nodeLow
mcon    $x(c6) $frame::nodeLow
m1Wire  $frame::nodeLow $x(c2) $x(c6)
rect locali [expr {$column(c6) - 0.085}] [expr {$frame::lowRow - 0.085}] \
    [expr {$x(m1) + 0.085}] [expr {$frame::lowRow + 0.085}]
set clkbTap [expr {$column(c6) + 0.275}]
stack   $clkbTap $frame::lowRow $frame::clkbTrack

# xc, xmi, xmf and xmv
foreach {from to} {c0 c4 m0 m5 m9 m14 v0 v4} {
    mcon   $x($from) $frame::nodeHigh
    mcon   $x($to) $frame::nodeHigh
    m1Wire $frame::nodeHigh $x($from) $x($to)
}

# m along the master's n row, then by li to the inverter's gate
set mRise 6.72
foreach node {m0 m7 m14} {
    mcon $x($node) $frame::nodeLow
}
m1Wire  $frame::nodeLow $x(m0) $x(m14)
liColumn $mRise [expr {$frame::nodeLow - 0.085}] [expr {$frame::lowRow + 0.085}]
rect locali $x(m14) [expr {$frame::nodeLow - 0.085}] $mRise [expr {$frame::nodeLow + 0.085}]
rect locali [expr {$mRise - 0.085}] [expr {$frame::lowRow - 0.085}] \
    [expr {$x(v3) + 0.085}] [expr {$frame::lowRow + 0.085}]

# mb from the inverter's column to the master feedback gate
mcon    $x(m12) $frame::lowRow
mcon    $column(v6) $frame::lowRow
m1Wire  $frame::lowRow $x(m12) $column(v6)
mcon    $x(v2) $frame::nodeLow
mcon    $x(v6) $frame::nodeLow
m1Wire  $frame::nodeLow $x(v2) $x(v6)

# D from the stub over the pad rows to its gate
set half [expr {$frame::stubWidth / 2.0}]
rect metal2 [expr {$frame::xD - $half}] 1.995 [expr {$frame::xD + $half}] 2.18
rect metal2 [expr {$frame::xD - $half}] 2.04 [expr {$x(m2) + 0.07}] 2.18
rect metal2 [expr {$x(m2) - 0.07}] $frame::lowRow [expr {$x(m2) + 0.07}] 2.18
mcon    $x(m2) $frame::lowRow
via1    $x(m2) $frame::lowRow

# CLK on met1 from its track to the clock inverter, and up from the low pad
# of the last master cut gate
liColumn $x(m13) [expr {$frame::lowRow - 0.165}] [expr {$frame::highRow + 0.085}]
foreach gate {c3 m1 m13} {
    mcon $x($gate) $frame::highRow
}
m1Wire  $frame::highRow $x(c3) $x(m13)
via1    $frame::xCLK $frame::highRow

# CLKB from its met3 track up to the jogged pad of the last master cut gate
stack   $jog(m13) $frame::highRow $frame::clkbTrack
m3Wire  $frame::clkbTrack $clkbTap $jog(m13)

# SLEEP: pads to the met3 track, and the track to its met2 track
stack   $x(c5) $frame::lowRow $frame::sleepTrack
stack   $x(m6) $frame::lowRow $frame::sleepTrack
stack   $x(v5) $frame::highRow $frame::sleepTrack
via2    $frame::xSLEEP $frame::sleepTrack
m3Wire  $frame::sleepTrack $x(c5) $x(v5)

# SLEEPB along its met1 level. The via sits low on the track to keep clear
# of the xmv contact above it, and a fill closes the notch beside it.
m1Wire  $frame::sleepbRow $jog(c1) $jog(s10)
via1    $frame::xSLEEPB 1.80
rect metal1 [expr {$x(v1) - 0.145}] 1.67 [expr {$frame::xSLEEPB + 0.16}] 1.945

# -----------------------------------------------------------------------------
# Slave stages
# -----------------------------------------------------------------------------

# xsi, and xsf to an mcon moved off the end node
set xsfTap [expr {$x(s14) - 0.16}]
rect locali [expr {$xsfTap - 0.085}] [expr {$frame::nodeHigh - 0.085}] \
    [expr {$x(s14) + 0.085}] [expr {$frame::nodeHigh + 0.085}]
foreach {from to} [list $x(s0) $x(s5) $x(s9) $xsfTap] {
    mcon   $from $frame::nodeHigh
    mcon   $to $frame::nodeHigh
    m1Wire $frame::nodeHigh $from $to
}

# n along the n row
foreach node {s0 s7 s14} {
    mcon $x($node) $frame::nodeLow
}
m1Wire  $frame::nodeLow $x(s0) $x(s14)

# mb on to the slave input gate
mcon    $x(s1) $frame::lowRow
m1Wire  $frame::lowRow $column(v6) $x(s1)

# CLK on the upper met3 track, from its met2 track to both slave cut gates
set clkTrack 2.365
via2    $frame::xCLK $clkTrack
stack   $jog(s2) $frame::lowRow $clkTrack
stack   $x(s12) $frame::highRow $clkTrack
m3Wire  $clkTrack $frame::xCLK $x(s12)

# CLKB on to both slave cut gates
stack   $x(s2) $frame::highRow $frame::clkbTrack
stack   $x(s12) $frame::lowRow $frame::clkbTrack
m3Wire  $frame::clkbTrack $jog(m13) $x(s12)

# SLEEP to the P1 pair around n
stack   $x(s6) $frame::highRow $frame::sleepTrack
m3Wire  $frame::sleepTrack $x(v5) $x(s6)

# CLAMP from the N0 pair up to the free end of the SLEEP met3 track, then
# down to met1 at the tap column. Its run to the CLAMP track is not drawn.
set clampDrop 12.765
set clampRow  1.345
mcon    $x(s8) $frame::lowRow
via1    $x(s8) $frame::lowRow
rect metal2 [expr {$x(s8) - 0.07}] $frame::lowRow [expr {$x(s8) + 0.07}] $frame::sleepTrack
rect metal2 [expr {$x(s8) - 0.07}] [expr {$frame::sleepTrack - 0.07}] [expr {$x(s8) + 0.095}] [expr {$frame::sleepTrack + 0.07}]
via2    [expr {$x(s8) + 0.025}] $frame::sleepTrack
m3Wire  $frame::sleepTrack [expr {$x(s8) + 0.025}] $clampDrop
via2    $clampDrop $frame::sleepTrack
rect metal2 [expr {$clampDrop - 0.07}] $clampRow [expr {$clampDrop + 0.07}] $frame::sleepTrack
via1    $clampDrop $clampRow

# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

slicePins

saveSlice $cell
