# -----------------------------------------------------------------------------
# ir_col4x2_c2mos.tcl   two baseline columns abutted side by side
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] column.tcl]

drawPair ir_col4x2_c2mos ir_col4_c2mos
