# -----------------------------------------------------------------------------
# ir_col4_c2mos.tcl   layout of the 4-bit baseline column
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] column.tcl]

drawColumn ir_col4_c2mos ir_dffp_c2mos_1
