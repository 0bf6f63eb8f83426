# -----------------------------------------------------------------------------
# column.tcl   4-bit register column and side-by-side pair
# -----------------------------------------------------------------------------
#
# Bits stack upward from bit 0, alternating R0 and MX, so that each pair of
# neighbours shares a rail. The tracks of the slices meet edge to edge and
# form one piece each over the column.

source [file join [file dirname [info script]] shapes.tcl]

namespace eval frame {
    variable bits 4
}

proc drawColumn {column slice} {
    startCell $column

    set h $frame::height
    set top [expr {$frame::bits * $h}]

    # bits
    for {set bit 0} {$bit < $frame::bits} {incr bit} {
        box values 0 0 0 0
        if {$bit % 2 == 0} {
            getcell $slice child 0 0 parent 0 [um [expr {$bit * $h}]]
        } else {
            getcell $slice v child 0 0 parent 0 [um [expr {($bit + 1) * $h}]]
        }
        identify bit$bit
    }

    labelColumns {{} 0} $frame::width

    finishBlock $column $frame::width $top
}

# Two columns side by side, the second mirrored about the y axis, so that
# their rails, wells and implants meet on the shared edge.
proc drawPair {pair column} {
    startCell $pair

    set w $frame::width
    set top [expr {$frame::bits * $frame::height}]

    box values 0 0 0 0
    getcell $column child 0 0 parent 0 0
    identify left
    box values 0 0 0 0
    getcell $column h child 0 0 parent [um [expr {2 * $w}]] 0
    identify right

    labelColumns {{[0]} 0 {[1]} 1} [expr {2 * $w}]

    finishBlock $pair [expr {2 * $w}] $top
}

# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

# x in a column that may be mirrored into the right half of a pair
proc columnX {x mirror} {
    return [expr {$mirror ? 2 * $frame::width - $x : $x}]
}

# Labels the tracks, stubs and rails of one column, or of both columns of a
# pair, where sides holds a suffix and a mirror flag for each column. The
# labels sit on copies of the slices' own metal, so that each one lands on a
# shape of the labelled cell.
proc labelColumns {sides width} {
    set top [expr {$frame::bits * $frame::height}]
    set t [expr {$frame::trackWidth / 2.0}]
    set k [expr {$frame::kapwrWidth / 2.0}]
    set index 1

    foreach {suffix mirror} $sides {
        set x [columnX $frame::xCLK $mirror]
        pinPaint CLK$suffix metal2 [expr {$x - $t}] 0 [expr {$x + $t}] $top $index input clock
        incr index
    }

    set index [stubPins D $frame::xD {*}$frame::dStub input $sides $index]

    foreach track [lrange $frame::tracks 1 end] {
        foreach {suffix mirror} $sides {
            set x [columnX [set frame::x$track] $mirror]
            pinPaint $track$suffix metal2 [expr {$x - $t}] 0 [expr {$x + $t}] $top $index input signal
            incr index
        }
    }

    # KAPWR keeps one name in a pair, because the merged wells join its tracks
    foreach {suffix mirror} $sides {
        set x [columnX $frame::xKAPWR $mirror]
        pinPaint KAPWR metal3 [expr {$x - $k}] 0 [expr {$x + $k}] $top $index inout power
    }
    incr index

    foreach {net use} {VGND ground VPWR power} {
        railPins $net $width $index $use
        incr index
    }

    stubPins Q $frame::xQ {*}$frame::qStub output $sides $index
}

# data stubs of every bit, counted upward and then across, from index on;
# returns the next index
proc stubPins {name xStub y1 y2 class sides index} {
    set s [expr {$frame::stubWidth / 2.0}]
    set bit 0
    foreach {suffix mirror} $sides {
        set x [columnX $xStub $mirror]
        for {set row 0} {$row < $frame::bits} {incr row} {
            lassign [stub $row $y1 $y2] low high
            pinPaint $name\[$bit\] metal2 [expr {$x - $s}] $low [expr {$x + $s}] $high $index $class signal
            incr bit
            incr index
        }
    }
    return $index
}

# VGND on even edges, VPWR on odd ones, halves at the column's ends
proc railPins {net width index use} {
    set h $frame::height
    set top [expr {$frame::bits * $h}]
    set parity [expr {$net eq "VGND" ? 0 : 1}]
    for {set edge $parity} {$edge <= $frame::bits} {incr edge 2} {
        set y [expr {$edge * $h}]
        set low [expr {max(0.0, $y - $frame::railHalf)}]
        set high [expr {min($top, $y + $frame::railHalf)}]
        pinPaint $net metal1 0 $low $width $high $index inout $use
    }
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
