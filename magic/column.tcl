# -----------------------------------------------------------------------------
# column.tcl   4-bit register column from one slice
# -----------------------------------------------------------------------------
#
# Bits stack upward from bit 0, alternating R0 and MX, so that each pair of
# neighbours shares a rail. The tracks of the slices meet edge to edge and
# form one piece each over the column.

source [file join [file dirname [info script]] shapes.tcl]

proc drawColumn {column slice} {
    set here [file dirname [info script]]
    addpath [file join $here .. cells $slice]
    cellname create $column
    load $column
    snap internal

    set h $frame::height
    set bits 4
    set top [expr {$bits * $h}]

    # bits
    for {set bit 0} {$bit < $bits} {incr bit} {
        box values 0 0 0 0
        if {$bit % 2 == 0} {
            getcell $slice child 0 0 parent 0 [um [expr {$bit * $h}]]
        } else {
            getcell $slice v child 0 0 parent 0 [um [expr {($bit + 1) * $h}]]
        }
        identify bit$bit
    }

    # The labels sit on copies of the slices' own metal, so that each one
    # lands on a shape of the column cell.
    set t [expr {$frame::trackWidth / 2.0}]
    set s [expr {$frame::stubWidth / 2.0}]
    set k [expr {$frame::kapwrWidth / 2.0}]
    set index 1

    pinPaint CLK metal2 [expr {$frame::xCLK - $t}] 0 [expr {$frame::xCLK + $t}] $top $index input clock
    incr index

    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign [stub $bit 0.895 1.995] y1 y2
        pinPaint D\[$bit\] metal2 [expr {$frame::xD - $s}] $y1 [expr {$frame::xD + $s}] $y2 $index input signal
        incr index
    }

    pinPaint SLEEP  metal2 [expr {$frame::xSLEEP - $t}]  0 [expr {$frame::xSLEEP + $t}]  $top $index input signal
    incr index
    pinPaint SLEEPB metal2 [expr {$frame::xSLEEPB - $t}] 0 [expr {$frame::xSLEEPB + $t}] $top $index input signal
    incr index
    pinPaint KAPWR  metal3 [expr {$frame::xKAPWR - $k}]  0 [expr {$frame::xKAPWR + $k}]  $top $index inout power
    incr index

    # rails: VGND on even edges, VPWR on odd ones
    foreach {net parity} {VGND 0 VPWR 1} {
        for {set edge $parity} {$edge <= $bits} {incr edge 2} {
            set y [expr {$edge * $h}]
            pinPaint $net metal1 0 [expr {$y - $frame::railHalf}] $frame::width [expr {$y + $frame::railHalf}] $index inout \
                [expr {$net eq "VGND" ? "ground" : "power"}]
        }
        incr index
    }

    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign [stub $bit 0.415 1.515] y1 y2
        pinPaint Q\[$bit\] metal2 [expr {$frame::xQ - $s}] $y1 [expr {$frame::xQ + $s}] $y2 $index output signal
        incr index
    }

    box values 0 0 [um $frame::width] [um $top]
    property FIXED_BBOX [box values]
    property LEFclass BLOCK
    set path [file join $here .. cells $column $column]
    save $path

    # Magic records the slice's folder as it was found on the search path.
    # The saved reference is made relative to the column's own folder.
    set handle [open $path.mag]
    set text [read $handle]
    close $handle
    regsub -all -line "^(use $slice +bit\\d+) .*$" $text "\\1 ../$slice" text
    set handle [open $path.mag w]
    puts -nonewline $handle $text
    close $handle
}

# a pin's span in bit, mirrored in the odd bits
proc stub {bit y1 y2} {
    set h $frame::height
    if {$bit % 2 == 0} {
        return [list [expr {$bit * $h + $y1}] [expr {$bit * $h + $y2}]]
    }
    set base [expr {($bit + 1) * $h}]
    return [list [expr {$base - $y2}] [expr {$base - $y1}]]
}

proc pinPaint {name layer x1 y1 x2 y2 index class use} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2 $index $class $use
}
