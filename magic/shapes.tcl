# -----------------------------------------------------------------------------
# shapes.tcl   drawing procedures for the slice layouts
# -----------------------------------------------------------------------------
#
# Every coordinate is in microns, in the slice's own frame (origin at the
# lower left corner of the boundary, VGND rail along y = 0). Nothing is drawn
# outside the boundary.

# -----------------------------------------------------------------------------
# Frame
# -----------------------------------------------------------------------------

namespace eval frame {
    variable width        18.40
    variable height        2.72
    variable railHalf      0.24
    variable wellBottom    1.305
    variable trackWidth    0.14
    variable stubWidth     0.26
    variable kapwrWidth    0.60

    # control tracks and pins, x of the centre line
    variable xD            0.69
    variable xCLK          6.21
    variable xSLEEP        7.13
    variable xSLEEPB       7.59
    variable xSAVE        14.49
    variable xSAVEB       14.95
    variable xCLAMP       15.41
    variable xKAPWR       13.57
    variable xQ           17.71

    # control tracks, CLK first, in port order
    variable tracks       {CLK SLEEP SLEEPB SAVE SAVEB CLAMP}

    # D and Q stubs, bottom and top
    variable dStub        {0.895 1.995}
    variable qStub        {0.415 1.515}

    # tap column, one site wide under the KAPWR track
    variable tapLeft      13.34
    variable tapRight     13.80

    # Rail contacts sit this far inside the edge, so that the mcons of two
    # mirrored neighbours keep the 0.19 um mcon spacing across their shared rail.
    variable railContact   0.18

    # supply via column, clear of met2 and met3 within band of either edge
    variable viaLeft       0.96
    variable viaRight      5.94
    variable viaBand       0.54

    # every drawing is saved with this stamp, so that a fresh drawing equals
    # the committed file byte for byte
    variable stamp         1766188800

    # fresh drawings
    variable drawings [file normalize [file join [file dirname [info script]] .. build mag]]
}

# -----------------------------------------------------------------------------
# Primitives
# -----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a square of side size centred on (x, y)
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a rectangle of width w and height h centred on (x, y)
proc centred {layer x y w h} {
    set dx [expr {$w / 2.0}]
    set dy [expr {$h / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# -----------------------------------------------------------------------------
# Contacts and vias
# -----------------------------------------------------------------------------

# licon on diffusion, with its li cover stretched 0.08 up and down
proc diffContact {type x y} {
    square $type $x $y 0.17
    centred locali $x $y 0.17 0.33
}

# poly contact pad, 0.05 of poly to either side along x and 0.08 along y, or
# the other way round when wide, with its li stretched 0.08 along y, or
# along x where liAlong is x
proc polyPad {x y {wide 0} {liAlong y}} {
    if {$wide} {
        centred poly $x $y 0.33 0.27
    } else {
        centred poly $x $y 0.27 0.33
    }
    square polycont $x $y 0.17
    if {$liAlong eq "x"} {
        centred locali $x $y 0.33 0.17
    } else {
        centred locali $x $y 0.17 0.33
    }
}

# mcon, with met1 0.06 beyond it along x and 0.03 along y
proc mcon {x y} {
    square viali $x $y 0.17
    centred metal1 $x $y 0.29 0.23
}

# via1 with its met1 and met2 covers
proc via1 {x y} {
    square via1 $x $y 0.26
    centred metal1 $x $y 0.32 0.26
    centred metal2 $x $y 0.26 0.32
}

# via2 with its met2 and met3 covers
proc via2 {x y} {
    square via2 $x $y 0.28
    centred metal2 $x $y 0.36 0.45
    centred metal3 $x $y 0.41 0.41
}

# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------

# vertical li from y1 to y2, 0.17 wide
proc liColumn {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# horizontal met1 wire, 0.14 wide, from the mcon at x1 to the mcon at x2
proc m1Wire {y x1 x2} {
    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.07}] [expr {$x2 + 0.145}] [expr {$y + 0.07}]
}

# vertical met2 across the whole slice
proc m2Track {x} {
    set half [expr {$frame::trackWidth / 2.0}]
    rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $frame::height
}

# -----------------------------------------------------------------------------
# Rail ties
# -----------------------------------------------------------------------------

# li from the contact at y down to an mcon inside the VGND rail, whose met1
# grows a tab above the rail to enclose it
proc groundTie {x y} {
    set c $frame::railContact
    liColumn $x [expr {$c - 0.085}] $y
    mcon $x $c
    rect metal1 [expr {$x - 0.145}] 0 [expr {$x + 0.145}] [expr {$c + 0.115}]
}

proc powerTie {x y} {
    set c [expr {$frame::height - $frame::railContact}]
    liColumn $x $y [expr {$c + 0.085}]
    mcon $x $c
    rect metal1 [expr {$x - 0.145}] [expr {$c - 0.115}] [expr {$x + 0.145}] $frame::height
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index class use} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# -----------------------------------------------------------------------------
# Frame furniture common to every slice
# -----------------------------------------------------------------------------

proc drawFrame {} {
    set w $frame::width
    set h $frame::height
    set r $frame::railHalf

    # half rails, completed by the mirrored neighbour
    rect metal1 0 0 $w $r
    rect metal1 0 [expr {$h - $r}] $w $h

    # n-well to the edges, where it merges with the neighbours' wells
    rect nwell 0 $frame::wellBottom $w $h

    # control tracks
    foreach name $frame::tracks {
        m2Track [set frame::x$name]
    }

    # always-on supply
    set half [expr {$frame::kapwrWidth / 2.0}]
    rect metal3 [expr {$frame::xKAPWR - $half}] 0 [expr {$frame::xKAPWR + $half}] $h
}

# D and Q stubs and the ports of a slice, labelled on its own metal
proc slicePins {} {
    set h $frame::height
    set r $frame::railHalf
    set k [expr {$frame::kapwrWidth / 2.0}]
    set t [expr {$frame::trackWidth / 2.0}]
    set s [expr {$frame::stubWidth / 2.0}]
    lassign $frame::dStub dLow dHigh
    lassign $frame::qStub qLow qHigh

    rect metal2 [expr {$frame::xD - $s}] $dLow [expr {$frame::xD + $s}] $dHigh
    rect metal2 [expr {$frame::xQ - $s}] $qLow [expr {$frame::xQ + $s}] $qHigh

    set index 1
    foreach name $frame::tracks {
        set x [set frame::x$name]
        pin $name metal2 [expr {$x - $t}] 0 [expr {$x + $t}] $h $index input \
            [expr {$name eq "CLK" ? "clock" : "signal"}]
        incr index
        if {$name eq "CLK"} {
            pin D metal2 [expr {$frame::xD - $s}] $dLow [expr {$frame::xD + $s}] $dHigh $index input signal
            incr index
        }
    }
    pin KAPWR metal3 [expr {$frame::xKAPWR - $k}] 0 [expr {$frame::xKAPWR + $k}] $h $index inout power
    pin VGND  metal1 0 0 $frame::width $r [incr index] inout ground
    pin VPWR  metal1 0 [expr {$h - $r}] $frame::width $h [incr index] inout power
    pin Q     metal2 [expr {$frame::xQ - $s}] $qLow [expr {$frame::xQ + $s}] $qHigh [incr index] output signal
}

# p-tap to VGND and n-tap to KAPWR, both under the KAPWR track
proc drawTaps {} {
    set x $frame::xKAPWR

    # p-tap
    rect psubdiff [expr {$x - 0.085}] 0.32 [expr {$x + 0.085}] 0.845
    square psubdiffcont $x 0.64 0.17
    liColumn $x 0.555 0.81
    groundTie $x 0.64

    # n-tap
    rect nsubdiff [expr {$x - 0.085}] 1.525 [expr {$x + 0.085}] 2.40
    square nsubdiffcont $x 1.73 0.17
    square nsubdiffcont $x 2.195 0.17
    liColumn $x 1.565 2.36

    # The stack to the KAPWR track lands on the lower contact, so that its met2
    # keeps 0.3 um from the VPWR rail, where a block's via stacks land.
    mcon $x 1.73
    via1 $x 1.73
    via2 $x 1.73
}

# nsdm and psdm in full-width bands to the cell edges, so that they merge
# with any neighbour's, and the tap column with the opposite implants
proc implantHints {} {
    set w $frame::width
    set h $frame::height
    set left $frame::tapLeft
    set right $frame::tapRight
    return [list \
        NSDM [list 0 0 $left 1.015  $right 0 $w 1.015  $left 1.395 $right $h] \
        PSDM [list 0 1.355 $left $h  $right 1.355 $w $h  $left 0 $right 0.975]]
}

# -----------------------------------------------------------------------------
# Saving
# -----------------------------------------------------------------------------

# folder of the fresh drawings, made on first use
proc drawingFolder {} {
    file mkdir $frame::drawings
    return $frame::drawings
}

# new edit cell, with the fresh drawings on the search path for its subcells
proc startCell {cell} {
    addpath [drawingFolder]
    cellname create $cell
    load $cell
    snap internal
}

# Saves the edit cell with the fixed stamp, then rewrites the saved file with
# a filter over its text.
proc saveStamped {cell {filter {}}} {
    set path [file join [drawingFolder] $cell]
    cellname timestamp $cell $frame::stamp
    save $path
    if {$filter eq ""} {
        return
    }
    set handle [open $path.mag]
    set text [read $handle]
    close $handle
    set text [{*}$filter $text]
    set handle [open $path.mag w]
    puts -nonewline $handle $text
    close $handle
}

# Magic 8.3.629 drops mask hints set with the property command when it
# saves, so they are written into the saved file as the kit's cells carry
# them, in the file's own units.
proc withHints {hints text} {
    set scale [expr {[regexp {\nmagscale 1 2\n} $text] ? 200 : 100}]
    set lines {}
    foreach {layer rects} $hints {
        set values {}
        foreach value $rects {
            lappend values [expr {round($value * $scale)}]
        }
        lappend lines "string MASKHINTS_$layer $values"
    }
    regsub -all {\nstring MASKHINTS_[A-Z]+[^\n]*} $text {} text
    if {![regsub {\n<< properties >>\n} $text "\n<< properties >>\n[join $lines \n]\n" text]} {
        error "no properties section in the saved layout"
    }
    return $text
}

# boundary and abstract properties of a slice, column or pair, then save
proc finishBlock {cell width height {filter {}}} {
    box values 0 0 [um $width] [um $height]
    property FIXED_BBOX [box values]
    property LEFclass BLOCK
    property LEFsymmetry "X Y"
    saveStamped $cell $filter
}

proc saveSlice {cell} {
    finishBlock $cell $frame::width $frame::height [list withHints [implantHints]]
}
