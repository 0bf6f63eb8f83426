# -----------------------------------------------------------------------------
# frame_check.tcl   keep-out areas and control tracks of the slice frame
# -----------------------------------------------------------------------------
#
# Plain Tcl, for tclsh. It reads a saved slice layout and lists the met2 and
# met3 shapes that enter the areas a block's supply via stacks need, and the
# parts of the control tracks that no met2 covers.

source [file join [file dirname [file normalize [info script]]] shapes.tcl]

namespace eval framecheck {
    # layers that carry met2 or met3 in a saved layout, contacts included
    variable metals {
        metal2 met2  via1 met2  via2 {met2 met3}  metal3 met3  via3 met3
    }
}

# Rectangles of a saved Magic layout in um, as a dict from layer to a list of
# {x1 y1 x2 y2}. Subcells are not read.
proc framecheck::readLayout {path} {
    if {![file readable $path]} {
        error "no layout file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is not a Magic layout"
    }

    set scale 0.01
    set layer ""
    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^magscale\s+(\d+)\s+(\d+)\s*$} $line -> up down]} {
            set scale [expr {0.01 * $up / $down}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[regexp {^rect\s} $line]} {
            set values [lrange $line 1 end]
            if {[llength $values] != 4} {
                error "$path line $number: a rect needs four numbers: $line"
            }
            foreach value $values {
                if {![string is integer -strict $value]} {
                    error "$path line $number: not a coordinate: $line"
                }
            }
            if {$layer eq ""} {
                error "$path line $number: rect before any layer"
            }
            dict lappend result $layer [lmap value $values {expr {$value * $scale}}]
        }
    }
    return $result
}

# Keep-out areas: the supply via column within band of either edge, for met2
# and met3, and the tap column within band of the VPWR edge, for met2.
proc framecheck::keepOuts {} {
    set h $frame::height
    set band $frame::viaBand
    return [list \
        "supply via column at VGND" met2 $frame::viaLeft 0 $frame::viaRight $band \
        "supply via column at VGND" met3 $frame::viaLeft 0 $frame::viaRight $band \
        "supply via column at VPWR" met2 $frame::viaLeft [expr {$h - $band}] $frame::viaRight $h \
        "supply via column at VPWR" met3 $frame::viaLeft [expr {$h - $band}] $frame::viaRight $h \
        "KAPWR stack at VPWR"       met2 $frame::tapLeft [expr {$h - $band}] $frame::tapRight $h]
}

# Shapes that overlap a keep-out area by more than a rounding error, each as
# {area layer x1 y1 x2 y2}. Touching an edge is not an overlap.
proc framecheck::intrusions {path} {
    variable metals
    set layout [readLayout $path]
    set found {}
    foreach {area metal left bottom right top} [keepOuts] {
        dict for {layer rects} $layout {
            if {![dict exists $metals $layer] || $metal ni [dict get $metals $layer]} {
                continue
            }
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {min($x2, $right) - max($x1, $left) > 1e-6
                        && min($y2, $top) - max($y1, $bottom) > 1e-6} {
                    lappend found [list $area $layer {*}[lmap value $rect {format %.3f $value}]]
                }
            }
        }
    }
    return $found
}

# =============================================================================
# Control tracks
# =============================================================================

# control tracks as name and x of the centre line
proc framecheck::tracks {} {
    set result {}
    foreach name $frame::tracks {
        lappend result $name [set frame::x$name]
    }
    return $result
}

# The part of the box that the rectangles leave uncovered, as the bounding
# box of the uncovered cells of the grid that their edges cut, or an empty
# list when the box is covered.
proc framecheck::uncovered {box rects} {
    lassign $box left bottom right top
    set near {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 > $left && $x1 < $right && $y2 > $bottom && $y1 < $top} {
            lappend near $rect
        }
    }

    set xs [list $left $right]
    set ys [list $bottom $top]
    foreach rect $near {
        lassign $rect x1 y1 x2 y2
        foreach x [list $x1 $x2] {
            if {$x > $left && $x < $right} {
                lappend xs $x
            }
        }
        foreach y [list $y1 $y2] {
            if {$y > $bottom && $y < $top} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]

    set gap {}
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 1e-6} continue
        set cx [expr {($x1 + $x2) / 2.0}]
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            if {$y2 - $y1 < 1e-6} continue
            set cy [expr {($y1 + $y2) / 2.0}]
            set covered 0
            foreach rect $near {
                lassign $rect rx1 ry1 rx2 ry2
                if {$cx > $rx1 && $cx < $rx2 && $cy > $ry1 && $cy < $ry2} {
                    set covered 1
                    break
                }
            }
            if {$covered} continue
            if {$gap eq ""} {
                set gap [list $x1 $y1 $x2 $y2]
            } else {
                lassign $gap gx1 gy1 gx2 gy2
                set gap [list [expr {min($gx1, $x1)}] [expr {min($gy1, $y1)}] \
                              [expr {max($gx2, $x2)}] [expr {max($gy2, $y2)}]]
            }
        }
    }
    return $gap
}

# Tracks that met2 does not cover over their whole width from the bottom
# edge to the top edge, each as {track x1 y1 x2 y2} of the uncovered part.
# Any shape that carries met2 counts, so a via cover on a track is part of it.
proc framecheck::trackGaps {path} {
    variable metals
    set layout [readLayout $path]
    set rects {}
    dict for {layer shapes} $layout {
        if {[dict exists $metals $layer] && "met2" in [dict get $metals $layer]} {
            lappend rects {*}$shapes
        }
    }

    set half [expr {$frame::trackWidth / 2.0}]
    set found {}
    foreach {name x} [tracks] {
        set box [list [expr {$x - $half}] 0 [expr {$x + $half}] $frame::height]
        set gap [uncovered $box $rects]
        if {$gap ne ""} {
            lappend found [list $name {*}[lmap value $gap {format %.3f $value}]]
        }
    }
    return $found
}
