# -----------------------------------------------------------------------------
# frame_check.tcl   keep-out areas of the slice frame
# -----------------------------------------------------------------------------
#
# Plain Tcl, for tclsh. It reads a saved slice layout and lists the met2 and
# met3 shapes that enter the areas a block's supply via stacks need.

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
