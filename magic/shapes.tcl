# -----------------------------------------------------------------------------
# shapes.tcl   drawing procedures for the slice layouts
# -----------------------------------------------------------------------------
#
# Every coordinate is in microns, in the slice's own frame (origin at the
# lower left corner of the boundary, VGND rail centred on y = 0).

# -----------------------------------------------------------------------------
# Frame
# -----------------------------------------------------------------------------

namespace eval frame {
    variable width        18.40
    variable height        2.72
    variable railHalf      0.24
    variable wellBottom    1.305
    variable wellOverhang  0.19
    variable trackWidth    0.14
    variable stubWidth     0.26
    variable kapwrWidth    0.60

    # control tracks and pins, x of the centre line
    variable xD            0.69
    variable xCLK          6.21
    variable xSLEEP        7.13
    variable xSLEEPB       7.59
    variable xKAPWR       13.57
    variable xQ           17.71

    # tap column, one site wide under the KAPWR track
    variable tapLeft      13.34
    variable tapRight     13.80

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

# poly contact pad, 0.08 of poly and li to either side along x
proc polyPad {x y} {
    centred poly $x $y 0.33 0.27
    square polycont $x $y 0.17
    centred locali $x $y 0.33 0.17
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

# horizontal met1 on a track, 0.17 wide, from x1 to x2 (both end contacts included)
proc m1Track {y x1 x2} {
    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.085}] [expr {$x2 + 0.145}] [expr {$y + 0.085}]
}

# vertical met2 across the whole slice
proc m2Track {x} {
    set half [expr {$frame::trackWidth / 2.0}]
    rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $frame::height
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

    # rails, with li under them along the whole width as the kit's cells have
    rect metal1 0 -$r $w $r
    rect metal1 0 [expr {$h - $r}] $w [expr {$h + $r}]
    rect locali 0 -0.085 $w 0.085
    rect locali 0 [expr {$h - 0.085}] $w [expr {$h + 0.085}]

    # n-well across the whole width, past both sides so that neighbours merge
    rect nwell -$frame::wellOverhang $frame::wellBottom \
        [expr {$w + $frame::wellOverhang}] [expr {$h + $frame::wellOverhang}]

    # control tracks
    foreach x [list $frame::xCLK $frame::xSLEEP $frame::xSLEEPB] {
        m2Track $x
    }

    # always-on supply
    set half [expr {$frame::kapwrWidth / 2.0}]
    rect metal3 [expr {$frame::xKAPWR - $half}] 0 [expr {$frame::xKAPWR + $half}] $h
}

# p-tap to VGND and n-tap to KAPWR, both under the KAPWR track
proc drawTaps {} {
    set x $frame::xKAPWR

    # p-tap
    rect psubdiff [expr {$x - 0.085}] 0.32 [expr {$x + 0.085}] 0.845
    square psubdiffcont $x 0.64 0.17
    liColumn $x -0.085 0.81
    square viali $x 0 0.17

    # n-tap
    rect nsubdiff [expr {$x - 0.085}] 1.525 [expr {$x + 0.085}] 2.40
    square nsubdiffcont $x 1.73 0.17
    square nsubdiffcont $x 2.195 0.17
    liColumn $x 1.565 2.36

    # stack up to the KAPWR track
    mcon $x 2.195
    via1 $x 2.195
    via2 $x 2.195
}

# nsdm and psdm in full-width bands to the cell edges, so that they merge
# with any neighbour's, and the tap column with the opposite implants
proc implantHints {} {
    set w $frame::width
    set left $frame::tapLeft
    set right $frame::tapRight
    return [list \
        NSDM [list 0 -0.19 $left 1.015  $right -0.19 $w 1.015 \
                   $left -0.19 $right 0.19  $left 1.395 $right 2.53] \
        PSDM [list 0 1.355 $left 2.91  $right 1.355 $w 2.91 \
                   $left 0.19 $right 0.975  $left 2.53 $right 2.91]]
}

# Magic 8.3.629 drops mask hints set with the property command when it
# saves, so they are written into the saved file as the kit's cells carry
# them, in the file's own units.
proc saveWithHints {path hints} {
    save $path
    set handle [open $path.mag]
    set text [read $handle]
    close $handle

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
        error "no properties section in $path.mag"
    }

    set handle [open $path.mag w]
    puts -nonewline $handle $text
    close $handle
}

# slice boundary and abstract properties
proc finishSlice {} {
    box values 0 0 [um $frame::width] [um $frame::height]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
}
