# -----------------------------------------------------------------------------
# liberty_reader.test   Liberty reading, lookup and table interpolation
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases liberty]
source [file join [file dirname $here] char liberty_reader.tcl]

# =============================================================================
# Helpers
# =============================================================================

proc library {name} {
    return [liberty::read [file join $::cases $name]]
}

# one timing group of a pin of the case flip-flop
proc flop_timing {pin related type} {
    set cell [liberty::find_cell [library flop.lib] case_dff]
    return [lindex [liberty::find_timing [liberty::find_pin $cell $pin] $related $type] 0]
}

proc flop_table {pin related type name} {
    return [liberty::read_table [flop_timing $pin $related $type] $name]
}

proc rounded {value} {
    return [format %.6f $value]
}

# =============================================================================
# Structure
# =============================================================================

test library-group {the library group, its attributes and children} -body {
    set lib [library flop.lib]
    list [dict get $lib type] [dict get $lib args] [dict get $lib line] \
        [dict get $lib attributes] [dict get $lib complex] \
        [lmap group [dict get $lib groups] {list [dict get $group type] [dict get $group args]}]
} -result {library case_flop 3 {delay_model table_lookup time_unit 1ns} {capacitive_load_unit {1 pf}} {{lu_table_template delay_3x3} {cell case_dff}}}

test comment-skipped {quotes, braces and semicolons inside a comment are skipped} -body {
    set template [lindex [dict get [library flop.lib] groups] 0]
    list [dict get $template attributes] [dict get $template complex]
} -result {{variable_1 input_net_transition variable_2 total_output_net_capacitance} {index_1 {{1, 2, 3}} index_2 {{1, 2, 3}}}}

test continuation-in-string {a backslash line break inside a string joins the lines} -body {
    dict get [flop_table Q CLK rising_edge cell_rise] index_1
} -result {0.05 0.15 0.6}

test continuation-between-strings {values split over lines keep one row per string} -body {
    set timing [flop_timing Q CLK rising_edge]
    set table [lindex [dict get $timing groups] 0]
    list [dict get $table type] [dict get $table line] [liberty::complex $table values]
} -result {cell_rise 69 {{0.210, 0.220, 0.230} {0.310, 0.320, 0.330} {0.410, 0.420, 0.430}}}

test kit-style-groups {empty arguments, quoted names and line numbers} -body {
    set timing [flop_timing D CLK hold_rising]
    list [dict get $timing args] [dict get $timing line] [dict get $timing attributes]
} -result {{} 47 {related_pin CLK timing_type hold_rising}}

# =============================================================================
# Lookup
# =============================================================================

test find-cell {a cell by name} -body {
    dict get [liberty::find_cell [library flop.lib] case_dff] attributes
} -result {area 50.048}

test find-cell-missing {a missing cell is named} -body {
    liberty::find_cell [library flop.lib] case_dff_2
} -returnCodes error -result {no cell case_dff_2 in library case_flop}

test find-pin {a pin by name} -body {
    set cell [liberty::find_cell [library flop.lib] case_dff]
    dict get [liberty::find_pin $cell Q] attributes
} -result {direction output function IQ}

test find-pin-missing {a missing pin is named} -body {
    set cell [liberty::find_cell [library flop.lib] case_dff]
    liberty::find_pin $cell SLEEP
} -returnCodes error -result {no pin SLEEP in cell case_dff}

test find-timing {setup and hold of D are told apart by timing type} -body {
    set cell [liberty::find_cell [library flop.lib] case_dff]
    set pin [liberty::find_pin $cell D]
    list [lmap group [liberty::find_timing $pin CLK setup_rising] {dict get $group line}] \
        [lmap group [liberty::find_timing $pin CLK hold_rising] {dict get $group line}]
} -result {29 47}

test find-timing-none {a missing timing type or related pin gives no group} -body {
    set cell [liberty::find_cell [library flop.lib] case_dff]
    set pin [liberty::find_pin $cell D]
    list [llength [liberty::find_timing $pin CLK setup_falling]] \
        [llength [liberty::find_timing $pin D setup_rising]]
} -result {0 0}

# =============================================================================
# Tables
# =============================================================================

test table-two-index {index_1, index_2 and one row of values per index_1 entry} -body {
    set table [flop_table Q CLK rising_edge cell_fall]
    list [dict get $table template] [dict get $table index_1] [dict get $table index_2] \
        [dict get $table values]
} -result {delay_3x3 {0.01 0.12 0.5} {0.003 0.0055 0.02} {{0.19 0.195 0.24} {0.25 0.261 0.3} {0.35 0.36 0.4}}}

test table-one-index {a one-index table has no index_2 and a flat list of values} -body {
    set table [flop_table CLK CLK min_pulse_width rise_constraint]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values]
} -result {{0.01 0.5 1.5} {} {0.2 0.8 2.4}}

test table-missing {a missing table is named with its timing group} -body {
    flop_table CLK CLK min_pulse_width fall_constraint
} -returnCodes error -result {no table fall_constraint in timing group (min_pulse_width, related to CLK) at line 18}

test values-short-two-index {3 values for a 2 x 2 table fail} -body {
    set cell [liberty::find_cell [library short_values.lib] case_dff]
    set timing [liberty::find_timing [liberty::find_pin $cell Q] CLK rising_edge]
    liberty::read_table [lindex $timing 0] cell_rise
} -returnCodes error -result {table cell_rise at line 8: 3 values, expected 2 x 2 = 4}

test values-long-two-index {5 values for a 2 x 2 table fail} -body {
    set cell [liberty::find_cell [library short_values.lib] case_dff]
    set timing [liberty::find_timing [liberty::find_pin $cell Q] CLK rising_edge]
    liberty::read_table [lindex $timing 0] cell_fall
} -returnCodes error -result {table cell_fall at line 14: 5 values, expected 2 x 2 = 4}

test values-short-one-index {2 values for a 3-entry index fail} -body {
    set cell [liberty::find_cell [library short_values.lib] case_dff]
    set timing [liberty::find_timing [liberty::find_pin $cell CLK] CLK min_pulse_width]
    liberty::read_table [lindex $timing 0] rise_constraint
} -returnCodes error -result {table rise_constraint at line 26: 2 values, expected 3}

test values-not-number {a value that is not a number fails} -body {
    set cell [liberty::find_cell [library bad_numbers.lib] case_dff]
    set timing [liberty::find_timing [liberty::find_pin $cell Q] CLK rising_edge]
    liberty::read_table [lindex $timing 0] cell_rise
} -returnCodes error -result {table cell_rise at line 7: values holds '0.3O', not a number}

test index-not-increasing {an index that steps back fails} -body {
    set cell [liberty::find_cell [library bad_numbers.lib] case_dff]
    set timing [liberty::find_timing [liberty::find_pin $cell Q] CLK rising_edge]
    liberty::read_table [lindex $timing 0] cell_fall
} -returnCodes error -result {table cell_fall at line 13: index_1 is not increasing: 0.5 0.01}

# =============================================================================
# Interpolation
# =============================================================================

test linear-middle {linear interpolation between two entries} -body {
    rounded [liberty::interpolate [flop_table CLK CLK min_pulse_width rise_constraint] 0.255]
} -result 0.500000

test linear-ends {both end points of the index pass} -body {
    set table [flop_table CLK CLK min_pulse_width rise_constraint]
    list [rounded [liberty::interpolate $table 0.01]] [rounded [liberty::interpolate $table 1.5]]
} -result {0.200000 2.400000}

test linear-past-high {a point just above the index range fails} -body {
    liberty::interpolate [flop_table CLK CLK min_pulse_width rise_constraint] 1.500001
} -returnCodes error -result {index_1 point 1.500001 is outside the table's range 0.01 to 1.5}

test linear-past-low {a point just below the index range fails} -body {
    liberty::interpolate [flop_table CLK CLK min_pulse_width rise_constraint] 0.009999
} -returnCodes error -result {index_1 point 0.009999 is outside the table's range 0.01 to 1.5}

test linear-no-second {a one-index table takes no second coordinate} -body {
    liberty::interpolate [flop_table CLK CLK min_pulse_width rise_constraint] 0.1 0.005
} -returnCodes error -result {table rise_constraint has one index, no x2 is taken}

test bilinear-middle {bilinear interpolation inside one cell of the grid} -body {
    rounded [liberty::interpolate [flop_table Q CLK rising_edge cell_rise] 0.1 0.00275]
} -result 0.265000

test bilinear-grid-points {grid points give their own entries} -body {
    set table [flop_table Q CLK rising_edge cell_fall]
    list [rounded [liberty::interpolate $table 0.12 0.0055]] \
        [rounded [liberty::interpolate $table 0.5 0.003]]
} -result {0.261000 0.350000}

test bilinear-corners {the corners of the table pass} -body {
    set table [flop_table Q CLK rising_edge cell_rise]
    list [rounded [liberty::interpolate $table 0.05 0.001]] \
        [rounded [liberty::interpolate $table 0.6 0.0056]]
} -result {0.210000 0.430000}

test bilinear-past-index-1 {a transition just above index_1 fails} -body {
    liberty::interpolate [flop_table Q CLK rising_edge cell_rise] 0.600001 0.005
} -returnCodes error -result {index_1 point 0.600001 is outside the table's range 0.05 to 0.6}

test bilinear-past-index-2 {a load just above index_2 fails} -body {
    liberty::interpolate [flop_table Q CLK rising_edge cell_rise] 0.1 0.0056001
} -returnCodes error -result {index_2 point 0.0056001 is outside the table's range 0.001 to 0.0056}

test bilinear-below-index-2 {a load just below index_2 fails} -body {
    liberty::interpolate [flop_table Q CLK rising_edge cell_rise] 0.1 0.000999
} -returnCodes error -result {index_2 point 0.000999 is outside the table's range 0.001 to 0.0056}

test bilinear-no-second {a two-index table needs a second coordinate} -body {
    liberty::interpolate [flop_table Q CLK rising_edge cell_rise] 0.1
} -returnCodes error -result {table cell_rise needs a number for x2, not ''}

# =============================================================================
# Bad input
# =============================================================================

test missing-file {a missing file fails} -body {
    library none.lib
} -returnCodes error -match glob -result {no Liberty file *none.lib}

test garbled-line {an attribute without its colon fails on its line} -body {
    library garbled.lib
} -returnCodes error -match glob -result {*garbled.lib line 4: expected ':' or '(' after area: area 50.048 ;}

# The file ends without a newline, so the quoted line runs to the end of the
# text.
test garbled-last-line {a garbled last line without a newline is quoted} -body {
    library garbled_last.lib
} -returnCodes error -match glob -result {*garbled_last.lib line 3: expected ':' or '(' after area: area 50.048 ; \}}

test unbalanced-open {a group that is never closed fails} -body {
    library unbalanced_open.lib
} -returnCodes error -match glob -result {*unbalanced_open.lib line 1: unbalanced brace, group library opened here is never closed: library (case_open) \{}

test unbalanced-close {a closing brace too many fails} -body {
    library unbalanced_close.lib
} -returnCodes error -match glob -result {*unbalanced_close.lib line 6: unbalanced brace, '\}' closes no group: \}}

test unterminated-string {a string without its closing quote fails} -body {
    library unterminated_string.lib
} -returnCodes error -match glob -result {*unterminated_string.lib line 4: unterminated string: function : "IQ ;}

test unterminated-comment {a comment without its end fails} -body {
    library unterminated_comment.lib
} -returnCodes error -match glob -result {*unterminated_comment.lib line 4: unterminated comment: /\* the pins are missing}

# =============================================================================
# Buses
# =============================================================================

test bus-bit {a bus bit is found inside its bus} -body {
    set cell [liberty::find_cell [library column.lib] case_col2]
    dict get [liberty::find_pin $cell {Q[1]}] args
} -result {{Q[1]}}

test bus-bit-missing {a bit the bus lacks fails} -body {
    set cell [liberty::find_cell [library column.lib] case_col_uneven]
    liberty::find_pin $cell {Q[1]}
} -returnCodes error -match glob -result {no pin Q\[1\] in *case_col_uneven*}

test bus-bits {a bus gives its bits in the order written} -body {
    liberty::bits [liberty::find_cell [library column.lib] case_col2] D
} -result {{D[0]} {D[1]}}

test bus-plain-pin {a plain pin is its own one bit} -body {
    liberty::bits [liberty::find_cell [library column.lib] case_col2] CLK
} -result CLK

test bus-none {a name with neither pin nor bus fails} -body {
    liberty::bits [liberty::find_cell [library column.lib] case_col2] SLEEP
} -returnCodes error -match glob -result {*has 0 pins and 0 buses named SLEEP, expected one}

cleanupTests
