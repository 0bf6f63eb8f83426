# -----------------------------------------------------------------------------
# ir_dffp_sleep_1.tcl   layout of the sleep-embedded slice
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] shapes.tcl]

# device rows and poly pad rows of this slice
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
}

set cell ir_dffp_sleep_1
startCell $cell

drawFrame
drawTaps

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
#
# Left of the tap column each path keeps its three sleep devices in its own
# island, so that P1 sits next to the pull-up's lower node (xc, xmi, xmf,
# xmv, xsi, xsf). That node has three pfets, so each island ends on a second
# contact of it, joined by a short wire. The islands, from the left: the
# master input and feedback stages around m, the clock inverter, the master
# inverter, and the slave input and feedback stages around n. Right of the
# tap: the gate to s with its pull-up and the slave inverter (chain 1), and
# the reading inverter with the slave inverter's P0 (chain 2). An hvt gate
# keeps 0.36 from a regular pfet gate (hvtp.4). The wiring is not drawn yet.

foreach {name position} {
    m0 0.305   m1 0.535   m2 0.765   m3 0.995   m4 1.235   m5 1.475
    m6 1.73    m7 1.985   m8 2.33    m9 2.675   m10 2.93   m11 3.185
    m12 3.425  m13 3.665  m14 3.895  m15 4.125  m16 4.355
    c0 4.875   c1 5.105   c2 5.335   c3 5.565   c4 5.82    c5 6.075
    c6 6.305
    v0 6.825   v1 7.055   v2 7.31    v3 7.565   v4 7.795   v5 8.025
    v6 8.255
    s0 8.775   s1 9.005   s2 9.235   s3 9.465   s4 9.705   s5 9.945
    s6 10.2    s7 10.455  s8 10.8    s9 11.145  s10 11.4   s11 11.655
    s12 11.895 s13 12.135 s14 12.365 s15 12.595 s16 12.825
    gn 14.26    gsave 14.49 gs 14.705  gk 15.02   gv 15.415  gsb 14.85
    gss 15.065  sv 15.585   sg 15.815  sq 16.07   su 16.045  sh 16.325
    sp 16.555   rr 17.075   rg 17.305  rv 17.52   rp 17.815  ru 18.045
    rg2 17.665  rn 17.88
} {
    set x($name) $position
}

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

island p $x(m0)  $x(m16)
island n $x(m2)  $x(m14)
island p $x(c0)  $x(c6)
island n $x(c2)  $x(c6)
island p $x(v0)  $x(v6)
island n $x(v0)  $x(v4)
island p $x(s0)  $x(s16)
island n $x(s2)  $x(s14)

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

# n contact, with its li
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

# one p contact at the upper row, its li stretched down to take an mcon
proc pSingle {x} {
    diffContact pdiffc $x [lindex $frame::pContactY 1]
    rect locali [expr {$x - 0.085}] 2.125 [expr {$x + 0.085}] 2.50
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

# left of the tap: single p contacts, so that pads below them keep their li
# spacing
foreach node {m2 m14 c2 v4 s2 s14} {
    vpwr $x($node)
}
foreach node {m6 m10 c4 v2 s6 s10} {
    vgnd $x($node)
}
foreach node {m0 m6 m10 m16 c0 c4 v2 v6 s0 s6 s10 s16} {
    pSingle $x($node)
}
foreach node {m2 m14 c2 v4 s2 s14} {
    nContact $x($node)
}
foreach node {m8 s8} {
    output $x($node) 0 0 1
}
output $x(c6) 0 0 1
output $x(v0) 0 -0.11 1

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

# n half from below the n row up to a pad, or p half from a pad to above
# the p row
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

# p-only gate whose pad steps aside along x, clear of a cut gate's pads
proc jogged {x padX} {
    pHalf $x [expr {$frame::padHigh - 0.165}]
    set left [expr {min($x, $padX) - 0.075}]
    set right [expr {max($x, $padX) + 0.075}]
    rect poly $left [expr {$frame::padHigh - 0.165}] $right [expr {$frame::padHigh + 0.165}]
    highPad $padX $frame::padHigh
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

# A pad below the p row carries its li along x, so that it keeps the li
# spacing from the p contacts beside its gate.
proc highPad {x y {wide 0}} {
    if {$wide} {
        centred poly $x $y 0.33 0.27
    } else {
        centred poly $x $y 0.27 0.33
    }
    square polycont $x $y 0.17
    centred locali $x $y 0.33 0.17
}

# two gates joined by a poly bridge as tall as a pad
proc bridge {x1 x2 y {height 0.33}} {
    set h [expr {$height / 2.0}]
    rect poly [expr {$x1 - 0.075}] [expr {$y - $h}] [expr {$x2 + 0.075}] [expr {$y + $h}]
}

# master input and feedback stages
jogged   $x(m1)  $x(m0)
cutGate  $x(m3)
fullGate $x(m5)  $frame::padLow
fullGate $x(m7)  $frame::padHigh 1 1
fullGate $x(m9)  $frame::padHigh 1 1
fullGate $x(m11) $frame::padLow
cutGate  $x(m13)

# P0 of the master feedback stage and of the clock inverter, one SLEEPB pad
pHalf    $x(m15) $frame::padHigh
pHalf    $x(c1)  $frame::padHigh
bridge   $x(m15) $x(c1) $frame::padHigh 0.27
highPad  [expr {($x(m16) + $x(c0)) / 2.0}] $frame::padHigh

# clock inverter, its P1 and that of the master inverter on one SLEEP bridge
fullGate $x(c3)  $frame::padHigh
fullGate $x(c5)  "" 1
fullGate $x(v1)  $frame::padLow 1
bridge   $x(c5) $x(v1) $frame::padLow

# master inverter
fullGate $x(v3)  $frame::padLow

# P0 of the master inverter and of the slave input stage, one SLEEPB pad
pHalf    $x(v5) $frame::padHigh
pHalf    $x(s1) $frame::padHigh
bridge   $x(v5) $x(s1) $frame::padHigh 0.27
highPad  [expr {($x(v6) + $x(s0)) / 2.0}] $frame::padHigh

# slave input and feedback stages, SLEEP on the P1 pair and CLAMP on N0
cutGate  $x(s3)
fullGate $x(s5)  $frame::padLow
foreach gate {s7 s9} {
    nHalf $x($gate) $frame::padLow
    pHalf $x($gate) $frame::padHigh 0.15 1
}
bridge   $x(s7) $x(s9) $frame::padLow
bridge   $x(s7) $x(s9) $frame::padHigh 0.27
polyPad  $x(s9) $frame::padLow
polyPad  $x(s7) $frame::padHigh 1
fullGate $x(s11) $frame::padLow
cutGate  $x(s13)
jogged   $x(s15) $x(s16)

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

saveSlice $cell
