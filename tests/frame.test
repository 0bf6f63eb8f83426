# -----------------------------------------------------------------------------
# frame.test   keep-out areas and control tracks of the slice frame
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases frame]
source [file join $root magic frame_check.tcl]

proc intrusions {name} {
    return [framecheck::intrusions [file join $::cases $name]]
}

proc trackGaps {name} {
    return [framecheck::trackGaps [file join $::cases $name]]
}

# =============================================================================
# Committed slices
# =============================================================================

# The committed layouts equal the fresh drawings, which signoff's rebuilt
# check holds, so the slices are read from cells/.
foreach path [lsort [glob -nocomplain [file join $root cells ir_dffp_* ir_dffp_*.mag] \
                         [file join $root cells ir_sleepbuf_* ir_sleepbuf_*.mag]]] {
    set slice [file rootname [file tail $path]]
    test slice-$slice "$slice keeps the supply via column and the KAPWR stack band clear" -body {
        framecheck::intrusions $path
    } -result {}
    test tracks-$slice "$slice carries all six control tracks from edge to edge" -body {
        framecheck::trackGaps $path
    } -result {}
}

test slices-found {at least the baseline slice is checked} -body {
    file exists [file join $root cells ir_dffp_c2mos_1 ir_dffp_c2mos_1.mag]
} -result 1

# =============================================================================
# Limits
# =============================================================================

test clear-shapes {pins, a track beside the column and met3 above the band pass} -body {
    intrusions clear.mag
} -result {}

test band-edge {met2 0.005 um into the VGND band is caught} -body {
    intrusions band_edge.mag
} -result {{{supply via column at VGND} metal2 2.000 0.535 2.500 1.000}}

test column-edge {met3 0.005 um into the column's right side is caught} -body {
    intrusions column_edge.mag
} -result {{{supply via column at VGND} metal3 5.935 0.000 6.500 0.200}}

test via-pad {a via1 counts as met2 in the VPWR band} -body {
    intrusions via_pad.mag
} -result {{{supply via column at VPWR} via1 3.000 2.400 3.260 2.660}}

test kapwr-stack-past {a stack pad 0.005 um into the band is caught} -body {
    intrusions kapwr_stack.mag
} -result {{{KAPWR stack at VPWR} metal2 13.390 1.505 13.750 2.185}}

test kapwr-stack-edge {a stack pad ending on the band passes} -body {
    intrusions kapwr_stack_clear.mag
} -result {}

# =============================================================================
# Control tracks
# =============================================================================

test tracks-whole {tracks in pieces, joined by via covers and touched by a wire, pass} -body {
    trackGaps tracks_whole.mag
} -result {}

test track-short {a track 0.005 um short of the top edge is caught} -body {
    trackGaps track_short.mag
} -result {{SAVEB 14.880 2.715 15.020 2.720}}

test track-shifted {a track 0.005 um right of its x is caught} -body {
    trackGaps track_shifted.mag
} -result {{CLAMP 15.340 0.000 15.345 2.720}}

test track-missing {a missing track is caught} -body {
    trackGaps track_missing.mag
} -result {{SAVE 14.420 0.000 14.560 2.720}}

test track-garbled {a track with a coordinate that is not a whole number fails} -body {
    trackGaps track_garbled.mag
} -returnCodes error -match glob -result {*line 8: not a coordinate: rect 1504 0 1532 5.44}

test track-missing-file {a missing layout fails the track check} -body {
    trackGaps none.mag
} -returnCodes error -match glob -result {no layout file *none.mag}

# =============================================================================
# Bad input
# =============================================================================

test missing-file {a missing layout fails} -body {
    intrusions none.mag
} -returnCodes error -match glob -result {no layout file *none.mag}

test garbled-rect {a rect with three numbers fails} -body {
    intrusions garbled.mag
} -returnCodes error -match glob -result {*line 5: a rect needs four numbers*}

test not-layout {a file without the magic header fails} -body {
    intrusions not_layout.mag
} -returnCodes error -match glob -result {*is not a Magic layout}

cleanupTests
