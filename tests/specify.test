# -----------------------------------------------------------------------------
# specify.test   specify blocks written from Liberty into hand models
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases liberty]
source [file join $root char specify.tcl]

# =============================================================================
# Helpers
# =============================================================================

proc case {name} {
    return [file join $::cases $name]
}

proc library {name} {
    return [liberty::read [case $name]]
}

proc scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base specify_test_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a one- or two-index table holding values as doubles, like liberty::read_table
proc table {values {index_2 {}}} {
    set numbers [lmap row $values {lmap value $row {expr {double($value)}}}]
    return [dict create name case index_1 {} index_2 $index_2 values $numbers]
}

# values of the case flip-flop, rounded as they are printed
proc printed {values} {
    dict map {key value} $values {specify::ns $value}
}

# =============================================================================
# Nearest index entry
# =============================================================================

test nearest-below {the entry below the target is nearer} -body {
    specify::nearest {0.01 0.09 0.2} 0.1
} -result 1

test nearest-above {the entry above the target is nearer} -body {
    specify::nearest {0.01 0.12 0.5} 0.1
} -result 1

test nearest-tie-transition {0.05 and 0.15 are equally near 0.1, the smaller wins} -body {
    specify::nearest {0.01 0.05 0.15 0.6} 0.1
} -result 1

test nearest-tie-load {0.004 and 0.006 are equally near 0.005, the smaller wins} -body {
    specify::nearest {0.004 0.006} 0.005
} -result 0

test nearest-past-tie {0.0051 is nearer than 0.0049 by a hair} -body {
    specify::nearest {0.0048999 0.0051} 0.005
} -result 1

test nearest-all-above {every entry above the target gives the first} -body {
    specify::nearest {0.2 0.5 1.5} 0.1
} -result 0

test nearest-all-below {every entry below the target gives the last} -body {
    specify::nearest {0.0005 0.001 0.002} 0.005
} -result 2

# =============================================================================
# Greatest entry
# =============================================================================

test greatest-first {the greatest entry first in a two-index table} -body {
    specify::greatest [table {{0.150 0.120} {0.110 0.090}} {0.01 0.5}]
} -result 0.15

test greatest-last {the greatest entry last in a two-index table} -body {
    specify::greatest [table {{0.100 0.130} {0.140 0.170}} {0.01 0.5}]
} -result 0.17

test greatest-one-index {the greatest entry of a one-index table} -body {
    list [specify::greatest [table {0.3 0.1 0.2}]] [specify::greatest [table {0.1 0.2 0.3}]]
} -result {0.3 0.3}

test greatest-negative {the greatest of negative entries is the one nearest zero} -body {
    specify::greatest [table {{-0.040 -0.010} {-0.060 -0.030}} {0.01 0.5}]
} -result -0.01

# =============================================================================
# Values from Liberty
# =============================================================================

test values-flop {delays at the nearest entries and the greatest limits} -body {
    printed [specify::timing_values [library flop.lib] case_dff]
} -result {rise 0.220 fall 0.261 setup_rise 0.150 setup_fall 0.170 hold_rise -0.010 hold_fall 0.000}

test ns-format {three decimals and no negative zero} -body {
    list [specify::ns 0.2614] [specify::ns -0.0004] [specify::ns -0.0106] [specify::ns 1.5]
} -result {0.261 0.000 -0.011 1.500}

test missing-cell {a missing cell is named} -body {
    specify::timing_values [library flop.lib] ir_dffp_c2mos_1
} -returnCodes error -result {no cell ir_dffp_c2mos_1 in library case_flop}

test missing-output-pin {an output pin passed by name and missing is named} -body {
    specify::timing_values [library flop.lib] case_dff CLK D QN
} -returnCodes error -result {no pin QN in cell case_dff}

test missing-data-pin {a data pin passed by name and missing is named} -body {
    specify::timing_values [library flop.lib] case_dff CLK DIN Q
} -returnCodes error -result {no pin DIN in cell case_dff}

test missing-clock {a clock without timing groups is named} -body {
    specify::timing_values [library flop.lib] case_dff CK D Q
} -returnCodes error -result {no rising_edge timing group related to CK on pin Q of cell case_dff}

test missing-hold {a missing hold group is named} -body {
    specify::timing_values [library no_hold.lib] case_dff
} -returnCodes error -result {no hold_rising timing group related to CLK on pin D of cell case_dff}

test missing-table {a missing delay table is named} -body {
    specify::timing_values [library no_cell_fall.lib] case_dff
} -returnCodes error -result {pin Q of cell case_dff: no table cell_fall in timing group (rising_edge, related to CLK) at line 10}

test time-unit-ps {a time unit other than 1ns fails} -body {
    specify::timing_values [library ps_unit.lib] case_dff
} -returnCodes error -result {library case_ps has time_unit 1ps, 1ns is required}

test time-unit-missing {a library without a time unit fails} -body {
    specify::timing_values [library short_values.lib] case_dff
} -returnCodes error -result {library case_short has no time_unit, 1ns is required}

test load-unit-ff {a load unit other than 1 pF fails} -body {
    specify::timing_values [library ff_load.lib] case_dff
} -returnCodes error -result {library case_ff_load has capacitive_load_unit (1, ff), (1, pf) is required}

test swapped-axes {a delay template with load on index_1 fails} -body {
    specify::timing_values [library swapped_axes.lib] case_dff
} -returnCodes error -result {lu_table_template load_first of table cell_rise has variable_1 total_output_net_capacitance, expected input_net_transition}

# =============================================================================
# Written model
# =============================================================================

test write-flop {the specify block written from the case library} -setup {
    set folder [scratch]
} -body {
    set out [file join $folder case_dff.v]
    specify::generate [case flop.lib] case_dff [case model.v] $out
    lrange [split [read_text $out] \n] 0 end
} -cleanup {
    file delete -force $folder
} -result [list \
    {// Generated by "tclsh char/specify.tcl" from flop.lib and the hand model model.v; do not edit.} \
    {// case hand model with one pair of markers} \
    {module case_dff (CLK, D, Q);} \
    {    input  wire CLK;} \
    {    input  wire D;} \
    {    output reg  Q;} \
    {    reg notifier;} \
    {} \
    {    always @(posedge CLK)} \
    {        Q <= D;} \
    {} \
    {    // specify from Liberty: begin} \
    {    specify} \
    {        (posedge CLK => (Q +: D)) = (0.220, 0.261);} \
    {        $setuphold(posedge CLK, posedge D, 0.150, -0.010, notifier);} \
    {        $setuphold(posedge CLK, negedge D, 0.170, 0.000, notifier);} \
    {    endspecify} \
    {    // specify from Liberty: end} \
    {} \
    {endmodule} \
    {}]

test write-names {clock, data and output names passed in appear in the block} -body {
    join [specify::block {rise 0.3 fall 0.28 setup_rise 0.15 hold_rise 0.02 setup_fall 0.17 hold_fall 0.01} \
              "" CK DIN QOUT] \n
} -result {specify
    (posedge CK => (QOUT +: DIN)) = (0.300, 0.280);
    $setuphold(posedge CK, posedge DIN, 0.150, 0.020, notifier);
    $setuphold(posedge CK, negedge DIN, 0.170, 0.010, notifier);
endspecify}

test write-command {the command line writes the model} -setup {
    set folder [scratch]
} -body {
    set out [file join $folder case_dff.v]
    set printed [exec [info nameofexecutable] [file join $root char specify.tcl] \
                     [case flop.lib] case_dff [case model.v] $out]
    list [string map [list $out OUT] $printed] [lindex [split [read_text $out] \n] 13]
} -cleanup {
    file delete -force $folder
} -result {{wrote OUT} {        (posedge CLK => (Q +: D)) = (0.220, 0.261);}}

test write-command-usage {the command line without its four arguments fails} -body {
    exec [info nameofexecutable] [file join $root char specify.tcl] [case flop.lib] case_dff
} -returnCodes error -result {specify: usage: tclsh char/specify.tcl LIBERTY CELL HAND_VERILOG OUT_VERILOG}

test write-nothing-on-failure {a failed run leaves an existing output as it was} -setup {
    set folder [scratch]
} -body {
    set out [file join $folder case_dff.v]
    write_text $out "earlier output\n"
    set code [catch {specify::generate [case no_hold.lib] case_dff [case model.v] $out}]
    list $code [read_text $out] [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result [list 1 "earlier output\n" case_dff.v]

test write-column {a column has one path to its whole bus and a notifier per bit} -body {
    set library [liberty::read [file join $here cases liberty column.lib]]
    join [specify::bits_block [specify::bits_values $library case_col2] "" CLK] \n
} -result {specify
    (posedge CLK *> (Q +: D)) = (0.300, 0.350);
    $setuphold(posedge CLK, posedge D[0], 0.150, 0.020, notifier_0);
    $setuphold(posedge CLK, negedge D[0], 0.170, -0.010, notifier_0);
    $setuphold(posedge CLK, posedge D[1], 0.150, 0.020, notifier_1);
    $setuphold(posedge CLK, negedge D[1], 0.170, -0.010, notifier_1);
endspecify}

# bit values for the path cases, limits alike
proc bit {data output rise fall} {
    list $data $output [dict create rise $rise fall $fall setup_rise 0.1 hold_rise 0 setup_fall 0.1 hold_fall 0]
}

test path-greatest-first {the greatest rise on bit 0 and fall on bit 1} -body {
    specify::path [list [bit {D[0]} {Q[0]} 0.21 0.25] [bit {D[1]} {Q[1]} 0.20 0.26]] CLK
} -result {(posedge CLK *> (Q +: D)) = (0.210, 0.260);}

test path-greatest-last {the greatest rise on bit 1 and fall on bit 0} -body {
    specify::path [list [bit {D[0]} {Q[0]} 0.19 0.31] [bit {D[1]} {Q[1]} 0.21 0.29]] CLK
} -result {(posedge CLK *> (Q +: D)) = (0.210, 0.310);}

test path-one-bit {a single bit has a parallel path} -body {
    specify::path [list [bit D Q 0.19 0.29]] CK
} -result {(posedge CK => (Q +: D)) = (0.190, 0.290);}

test path-two-buses {bits of two output buses fail} -body {
    specify::path [list [bit {D[0]} {Q[0]} 0.2 0.25] [bit {D[1]} {QN[1]} 0.2 0.25]] CLK
} -returnCodes error -result {bits of D and Q, QN are not one data bus and one output bus}

test notifier-names {a bus bit has a notifier of its own, a scalar pin the plain one} -body {
    list [specify::notifier D] [specify::notifier {D[0]}] [specify::notifier {D[12]}]
} -result {notifier notifier_0 notifier_12}

test write-column-uneven {a column with more D bits than Q bits fails} -body {
    set library [liberty::read [file join $here cases liberty column.lib]]
    specify::bits_values $library case_col_uneven
} -returnCodes error -match glob -result {*has 2 bits of D and 1 of Q}

# =============================================================================
# Markers
# =============================================================================

test markers-missing {a model without its end marker fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    set out [file join $folder case_dff.v]
    set code [catch {specify::generate [case flop.lib] case_dff [case markers_missing.v] $out} message]
    list $code [string map [list $::cases CASES] $message] [file exists $out]
} -cleanup {
    file delete -force $folder
} -result {1 {CASES/markers_missing.v has 0 lines '// specify from Liberty: end', expected exactly one} 0}

test markers-doubled {a model with its begin marker twice fails} -body {
    specify::splice [read_text [case markers_doubled.v]] {} markers_doubled.v
} -returnCodes error -result {markers_doubled.v has 2 lines '// specify from Liberty: begin' (lines 11, 12), expected exactly one}

test markers-swapped {a model with the end marker first fails} -body {
    specify::splice [read_text [case markers_swapped.v]] {} markers_swapped.v
} -returnCodes error -result {markers_swapped.v has '// specify from Liberty: end' on line 12 before '// specify from Liberty: begin' on line 13}

test missing-model {a missing hand model fails} -body {
    specify::generate [case flop.lib] case_dff [case none.v] [file join [scratch] case_dff.v]
} -cleanup {
    file delete -force [scratch]
} -returnCodes error -match glob -result {no hand model at *none.v}

# =============================================================================
# Hand model
# =============================================================================

set model [file join $root char models ir_dffp_c2mos_1.v]

test model-markers {the baseline model holds one pair of markers and an empty block} -body {
    set values {rise 0 fall 0 setup_rise 0 hold_rise 0 setup_fall 0 hold_fall 0}
    set spliced [specify::splice [read_text $model] $values ir_dffp_c2mos_1.v]
    regexp -all -line {^\s*(specify|endspecify)$} $spliced
} -result 2

# The port list with the supply pins must follow the schematic's subcircuit.
test model-ports {the model's ports with USE_POWER_PINS follow the CDL} -body {
    set text [read_text $model]
    regexp {module\s+ir_dffp_c2mos_1\s*\(([^;]*)\);} $text -> list
    set ports [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [regsub -all {`(ifdef|endif)[^\n]*} $list ""]]
    regexp -line {^\.SUBCKT\s+ir_dffp_c2mos_1\s+(.*)$} \
        [read_text [file join $root cells ir_dffp_c2mos_1 ir_dffp_c2mos_1.cdl]] -> subckt
    list $ports [expr {$ports eq [string trim $subckt]}]
} -result {{CLK D SLEEP SLEEPB SAVE SAVEB CLAMP KAPWR VGND VPWR Q} 1}

cleanupTests
