# -----------------------------------------------------------------------------
# datasheet.test   datasheet bench tables and its Liberty second source
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases datasheet]
source [file join $root benches datasheet.tcl]
source [file join $root char liberty_reader.tcl]

set committed   [file join $root doc datasheet_bench.csv]
set tt_liberty  [file join $root lib iron_retain__tt_027C_1v80.lib]
set cell        ir_dffp_c2mos_1
set corner      tt
set slew_ns     0.1

# tolerances
# Clock-to-Q is held to 5% of the Liberty figure. The bench drives a real
# nand2_1 input where the Liberty table has a capacitor, and 5% of the rise
# (about 8 ps) is what 40% more or less load would move it by. Swapped edges
# are at least 40% off and a factor of 2 at least 50%.
set clock_to_q_tolerance 0.05

# Setup and hold are held to 15 ps. The bench loads Q with a nand2_1 input
# where the tables have 2 fF, and the tables are read between their entries
# at 0.1 ns, where the D index steps from 0.01 to 0.35 ns. At tt the
# committed figures part by 3 to 7 ps, the most for hold with D rising.
# Swapped edges are at least 48 ps apart.
set constraint_tolerance_ps 15

# Leakage comes from the same deck, states and netlist as the Liberty, so
# only rounding may part them. Dropping any one state moves the mean by 1.3%
# or more.
set leakage_tolerance 0.001

# =============================================================================
# Helpers
# =============================================================================

# Difference of a datasheet figure from its Liberty figure, relative to the
# Liberty figure or absolute, or an error when it is past the tolerance.
proc compare {what figure reference tolerance {scale relative}} {
    foreach {name value} [list datasheet $figure Liberty $reference tolerance $tolerance] {
        if {![string is double -strict $value] || !(abs($value) < Inf)} {
            error "$what: $name figure \"$value\" is not a number"
        }
    }
    switch -- $scale {
        relative {
            if {$reference == 0} {
                error "$what: a Liberty figure of 0 has no relative difference"
            }
            set difference [expr {abs(double($figure) - $reference) / abs($reference)}]
        }
        absolute {
            set difference [expr {abs(double($figure) - $reference)}]
        }
        default {
            error "unknown scale $scale"
        }
    }
    if {$difference > $tolerance} {
        error [format "%s: datasheet %s and Liberty %s differ by %.4g, past the %s tolerance of %g" \
            $what $figure $reference $difference $scale $tolerance]
    }
    return $difference
}

proc read_library {path} {
    set library [liberty::read $path]
    set attributes [dict get $library attributes]
    foreach {key want} {time_unit 1ns leakage_power_unit 1nW} {
        if {![dict exists $attributes $key] || [dict get $attributes $key] ne $want} {
            error "$path: $key is not $want"
        }
    }
    set unit [liberty::complex $library capacitive_load_unit]
    if {[llength $unit] != 2 || [lindex $unit 0] != 1 || [string tolower [lindex $unit 1]] ne "pf"} {
        error "$path: capacitive_load_unit is \"$unit\", not 1 pf"
    }
    return $library
}

proc baseline {} {
    return [liberty::find_cell [read_library $::tt_liberty] $::cell]
}

proc baseline_table {pin type name} {
    set timings [liberty::find_timing [liberty::find_pin [baseline] $pin] CLK $type]
    if {[llength $timings] != 1} {
        error "$::cell pin $pin has [llength $timings] $type groups"
    }
    return [liberty::read_table [lindex $timings 0] $name]
}

# The kit's capacitance of nand2_1 pin A at 25 C in pF, the only figure taken
# from the kit's Liberty. It is read once, because the kit's file takes
# seconds to parse.
proc load_capacitance {} {
    global load_pf
    if {[info exists load_pf]} {
        return $load_pf
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set library [read_library $path]
    if {[dict get $library attributes nom_temperature] != 25} {
        error "$path is not the kit's 25 C library"
    }
    set pin [liberty::find_pin [liberty::find_cell $library sky130_fd_sc_hd__nand2_1] A]
    set value [dict get $pin attributes capacitance]
    if {![string is double -strict $value] || !($value > 0)} {
        error "$path: nand2_1 pin A capacitance is \"$value\""
    }
    set load_pf $value
    return $value
}

# Datasheet and Liberty clock-to-Q of one edge in ps.
proc clock_to_q {path edge} {
    set figure [datasheet::entry [datasheet::read_csv $path] $::cell $::corner clock_to_q_${edge}_ps]
    set table [baseline_table Q rising_edge cell_$edge]
    set reference [expr {1000.0 * [liberty::interpolate $table $::slew_ns [load_capacitance]]}]
    return [list $figure $reference]
}

proc check_clock_to_q {path edge} {
    lassign [clock_to_q $path $edge] figure reference
    return [compare "clock-to-Q $edge" $figure $reference $::clock_to_q_tolerance]
}

# Datasheet and Liberty setup or hold in ps, kind as in decks::constraint.
proc constraint {path kind} {
    lassign [split $kind _] check edge
    set figure [datasheet::entry [datasheet::read_csv $path] $::cell $::corner ${kind}_ps]
    set table [baseline_table D ${check}_rising ${edge}_constraint]
    set reference [expr {1000.0 * [liberty::interpolate $table $::slew_ns $::slew_ns]}]
    return [list $figure $reference]
}

proc check_constraint {path kind} {
    lassign [constraint $path $kind] figure reference
    return [compare $kind $figure $reference $::constraint_tolerance_ps absolute]
}

proc case_logs {{edits {}}} {
    set logs [dict create]
    foreach kind {delay setup_rise setup_fall hold_rise hold_fall leakage} {
        set handle [open [file join $::cases logs $kind.out]]
        set text [read $handle]
        close $handle
        if {[dict exists $edits $kind]} {
            set edited [string map [dict get $edits $kind] $text]
            if {$edited eq $text} {
                error "edit of the $kind log matched nothing"
            }
            set text $edited
        }
        dict set logs $::cell/$::corner/$kind $text
    }
    return $logs
}

proc case_results {{edits {}}} {
    set corners [corners::read [file join $::root signoff retention.limits.toml]]
    return [datasheet::results $::cell $::corner [dict get $corners $::corner] \
        [case_logs $edits] $datasheet::plan]
}

proc case_table {name} {
    return [datasheet::read_csv [file join $::cases $name]]
}

proc case_rows {} {
    set rows {}
    dict for {name by_corner} [dict get [case_table table.csv] rows] {
        dict for {corner_name entry} $by_corner {
            lappend rows [list $name $corner_name {*}[dict values $entry]]
        }
    }
    return $rows
}

proc delays {rise fall} {
    return [dict create clock_to_q_rise $rise clock_to_q_fall $fall]
}

# =============================================================================
# Compare
# =============================================================================

test compare-relative-above-inside {4.99% above the Liberty figure passes} -body {
    expr {[compare q 1.0499 1.0 0.05] < 0.05}
} -result 1

test compare-relative-above-past {5.01% above the Liberty figure fails} -body {
    compare q 1.0501 1.0 0.05
} -returnCodes error -match glob -result {q: datasheet 1.0501 and Liberty 1.0 differ by 0.0501, past*}

test compare-relative-below-inside {4.99% below the Liberty figure passes} -body {
    expr {[compare q 0.9501 1.0 0.05] < 0.05}
} -result 1

test compare-relative-below-past {5.01% below the Liberty figure fails} -body {
    compare q 0.9499 1.0 0.05
} -returnCodes error -match glob -result {q: datasheet 0.9499 and Liberty 1.0 differ by 0.0501, past*}

test compare-absolute-above-inside {14.9 ps above passes} -body {
    format %.1f [compare hold -25.1 -40.0 15 absolute]
} -result 14.9

test compare-absolute-above-past {15.1 ps above fails} -body {
    compare hold -24.9 -40.0 15 absolute
} -returnCodes error -match glob -result {hold: datasheet -24.9 and Liberty -40.0 differ by 15.1, past the absolute tolerance of 15}

test compare-absolute-below-inside {14.9 ps below passes} -body {
    format %.1f [compare hold -54.9 -40.0 15 absolute]
} -result 14.9

test compare-absolute-below-past {15.1 ps below fails} -body {
    compare hold -55.1 -40.0 15 absolute
} -returnCodes error -match glob -result {hold: datasheet -55.1 and Liberty -40.0 differ by 15.1, past*}

test compare-garbled {a figure that is not a number fails} -body {
    compare q 15O.0 150.0 0.05
} -returnCodes error -result {q: datasheet figure "15O.0" is not a number}

test compare-empty {an empty Liberty figure fails} -body {
    compare q 150.0 {} 0.05
} -returnCodes error -result {q: Liberty figure "" is not a number}

test compare-zero-reference {a relative compare against 0 fails} -body {
    compare q 0.0 0.0 0.05
} -returnCodes error -result {q: a Liberty figure of 0 has no relative difference}

# =============================================================================
# Second source, baseline at tt
# =============================================================================

test load-kit-figure {the load is the kit's nand2_1 pin A capacitance at 25 C} -body {
    load_capacitance
} -result 0.0023150000

test clock-to-q-rise {datasheet clock-to-Q rise agrees with the Liberty} -body {
    expr {[check_clock_to_q $committed rise] <= $clock_to_q_tolerance}
} -result 1

test clock-to-q-fall {datasheet clock-to-Q fall agrees with the Liberty} -body {
    expr {[check_clock_to_q $committed fall] <= $clock_to_q_tolerance}
} -result 1

test clock-to-q-swapped-rise {datasheet rise against the Liberty fall fails} -body {
    set figure [lindex [clock_to_q $committed rise] 0]
    set reference [lindex [clock_to_q $committed fall] 1]
    compare swapped $figure $reference $clock_to_q_tolerance
} -returnCodes error -match glob -result {swapped: datasheet * past the relative tolerance of 0.05}

test clock-to-q-swapped-fall {datasheet fall against the Liberty rise fails} -body {
    set figure [lindex [clock_to_q $committed fall] 0]
    set reference [lindex [clock_to_q $committed rise] 1]
    compare swapped $figure $reference $clock_to_q_tolerance
} -returnCodes error -match glob -result {swapped: datasheet * past the relative tolerance of 0.05}

test clock-to-q-doubled {twice the datasheet rise fails} -body {
    lassign [clock_to_q $committed rise] figure reference
    compare doubled [expr {2 * $figure}] $reference $clock_to_q_tolerance
} -returnCodes error -match glob -result {doubled: datasheet * past the relative tolerance of 0.05}

test clock-to-q-halved {half the datasheet fall fails} -body {
    lassign [clock_to_q $committed fall] figure reference
    compare halved [expr {$figure / 2}] $reference $clock_to_q_tolerance
} -returnCodes error -match glob -result {halved: datasheet * past the relative tolerance of 0.05}

test clock-to-q-missing-file {a missing result table fails} -body {
    check_clock_to_q [file join $cases absent.csv] rise
} -returnCodes error -match glob -result {no result table at *absent.csv}

test clock-to-q-missing-row {a table without the baseline at tt fails} -body {
    check_clock_to_q [file join $cases missing_row.csv] rise
} -returnCodes error -match glob -result {*missing_row.csv has no row for ir_dffp_c2mos_1 at tt}

test clock-to-q-garbled {a garbled clock-to-Q fails} -body {
    check_clock_to_q [file join $cases garbled_number.csv] rise
} -returnCodes error -match glob -result {*garbled_number.csv: clock_to_q_rise_ps of ir_dffp_c2mos_1 at tt is "15O.0", not a number}

test leakage {datasheet average leakage agrees with cell_leakage_power} -body {
    set figure [datasheet::entry [datasheet::read_csv $committed] $cell $corner leakage_pw]
    set reference [expr {1000.0 * [dict get [baseline] attributes cell_leakage_power]}]
    expr {[compare leakage $figure $reference $leakage_tolerance] <= $leakage_tolerance}
} -result 1

foreach kind {setup_rise setup_fall hold_rise hold_fall} {
    test constraint-$kind "datasheet $kind agrees with the Liberty table at 0.1 ns" -body {
        expr {[check_constraint $committed $kind] <= $constraint_tolerance_ps}
    } -result 1
}

foreach {kind other} {setup_rise setup_fall setup_fall setup_rise hold_rise hold_fall hold_fall hold_rise} {
    test constraint-swapped-$kind "datasheet $kind against the Liberty $other fails" -body {
        set figure [lindex [constraint $committed $kind] 0]
        set reference [lindex [constraint $committed $other] 1]
        compare swapped $figure $reference $constraint_tolerance_ps absolute
    } -returnCodes error -match glob -result {swapped: datasheet * past the absolute tolerance of 15}
}

# =============================================================================
# Result table
# =============================================================================

test table-read {every row of a table is read with its run} -body {
    set table [case_table table.csv]
    list [dict get $table run] [dict keys [dict get $table rows]] \
        [dict get $table rows sky130_fd_sc_hd__dfxtp_1 ss_hot]
} -result {{hand-written case} {ir_dffp_c2mos_1 sky130_fd_sc_hd__dfxtp_1} {clock_to_q_rise_ps 490.0 clock_to_q_fall_ps 510.0 setup_rise_ps 130.0 setup_fall_ps 195.0 hold_rise_ps -70.0 hold_fall_ps -55.0 leakage_pw 150.0}}

test table-committed-run {the committed table names its run} -body {
    regexp {^\d{4}-\d\d-\d\dT\d\d:\d\dZ, ngspice-\S+, \d+ host cores$} \
        [dict get [datasheet::read_csv $committed] run]
} -result 1

test table-round-trip {a written table reads back the same} -body {
    set rows [case_rows]
    set path [makeFile [datasheet::csv "2026-12-20T12:00Z, ngspice-45, 8 host cores" $rows] round_trip.csv]
    set table [datasheet::read_csv $path]
    list [dict get $table run] [datasheet::entry $table ir_dffp_c2mos_1 ss_hot hold_fall_ps] \
        [expr {[dict get $table rows] eq [dict get [case_table table.csv] rows]}]
} -cleanup {
    removeFile round_trip.csv
} -result {{2026-12-20T12:00Z, ngspice-45, 8 host cores} -220.0 1}

test table-first-lines {the written table says how it was made and names the run} -body {
    lrange [split [datasheet::csv "2026-12-20T12:00Z, ngspice-45, 8 host cores" [case_rows]] \n] 0 1
} -result {{# Generated by "tclsh benches/datasheet.tcl", do not edit.} {# Run 2026-12-20T12:00Z, ngspice-45, 8 host cores.}}

test table-no-run {a table that does not name its run fails} -body {
    case_table no_run.csv
} -returnCodes error -match glob -result {*no_run.csv does not name its run}

test table-header {a table with another header fails} -body {
    set handle [open [file join $cases table.csv]]
    set text [string map {leakage_pw leakage_nw} [read $handle]]
    close $handle
    datasheet::read_csv [makeFile $text header.csv]
} -cleanup {
    removeFile header.csv
} -returnCodes error -match glob -result {result table *header.csv has header "*leakage_nw", not "*leakage_pw"}

test table-no-header {a table of comments only fails} -body {
    datasheet::read_csv [makeFile "# Run hand-written case.\n" comments.csv]
} -cleanup {
    removeFile comments.csv
} -returnCodes error -match glob -result {result table *comments.csv has no header}

test table-missing-column {an entry of no column fails} -body {
    datasheet::entry [case_table table.csv] ir_dffp_c2mos_1 tt leakage_nw
} -returnCodes error -match glob -result {*table.csv has no column leakage_nw}

test rows-exact-fields {a row of exactly nine fields passes} -body {
    datasheet::check_rows {{a tt 1 1 0 0 0 0 1}}
} -result {}

test rows-short {a row one field short fails} -body {
    datasheet::check_rows {{a tt 1 1 0 0 0 0}}
} -returnCodes error -result {row "a,tt,1,1,0,0,0,0" has 8 fields, not 9}

test rows-long {a row one field long fails} -body {
    datasheet::check_rows {{a tt 1 1 0 0 0 0 1 1}}
} -returnCodes error -result {row "a,tt,1,1,0,0,0,0,1,1" has 10 fields, not 9}

test rows-delay-least {a clock-to-Q of 0.1 ps passes} -body {
    datasheet::check_rows {{a tt 0.1 0.1 0 0 0 0 1}}
} -result {}

test rows-delay-zero {a clock-to-Q of 0 ps fails} -body {
    datasheet::check_rows {{a tt 0.1 0.0 0 0 0 0 1}}
} -returnCodes error -result {clock_to_q_fall_ps of a at tt is 0.0, not positive}

test rows-leakage-negative {a leakage of -0.1 pW fails} -body {
    datasheet::check_rows {{a tt 1 1 0 0 0 0 -0.1}}
} -returnCodes error -result {leakage_pw of a at tt is -0.1, not positive}

test rows-negative-constraints {negative setup and hold pass} -body {
    datasheet::check_rows {{a tt 1 1 -0.1 -0.1 -0.1 -0.1 1}}
} -result {}

test rows-not-finite {an infinite figure fails} -body {
    datasheet::check_rows {{a tt 1 1 Inf 0 0 0 1}}
} -returnCodes error -result {setup_rise_ps of a at tt is "Inf", not a number}

test rows-twice {a cell given twice at one corner fails} -body {
    datasheet::check_rows {{a tt 1 1 0 0 0 0 1} {a tt 1 1 0 0 0 0 1}}
} -returnCodes error -result {a at tt is given twice}

test rows-no-cell {a row without a cell name fails} -body {
    datasheet::check_rows {{{} tt 1 1 0 0 0 0 1}}
} -returnCodes error -result {row ",tt,1,1,0,0,0,0,1" has no cell and corner}

test rows-scaled {figures in s and W are written in ps and pW} -body {
    set figures [dict create a [dict create tt [dict create \
        clock_to_q_rise 1.5332710e-10 clock_to_q_fall 2.5635990e-10 \
        setup_rise 1.4794922e-10 setup_fall 2e-10 hold_rise -4.32e-11 \
        hold_fall -1.845703e-10 leakage 6.5754e-10]]]
    datasheet::rows $figures a tt
} -result {{a tt 153.3 256.4 147.9 200.0 -43.2 -184.6 657.5}}

test rows-missing-figure {a missing figure fails, never a blank entry} -body {
    set figures [dict create a [dict create tt [dict create \
        clock_to_q_rise 1e-10 clock_to_q_fall 1e-10 setup_rise 0 setup_fall 0 \
        hold_rise 0 leakage 1e-10]]]
    datasheet::rows $figures a tt
} -returnCodes error -result {no hold_fall for a at tt}

test rows-missing-corner {a corner that did not run fails} -body {
    set figures [dict create a [dict create tt [dict create \
        clock_to_q_rise 1e-10 clock_to_q_fall 1e-10 setup_rise 0 setup_fall 0 \
        hold_rise 0 hold_fall 0 leakage 1e-10]]]
    datasheet::rows $figures a {tt ss_hot}
} -returnCodes error -result {no clock_to_q_rise for a at ss_hot}

# =============================================================================
# Results from the logs
# =============================================================================

test results-case {the case logs give every figure} -body {
    set result [case_results]
    lmap key {clock_to_q_rise clock_to_q_fall setup_rise setup_fall hold_rise hold_fall leakage} {
        format %.4g [dict get $result $key]
    }
} -result {1.533e-10 2.564e-10 1.479e-10 2e-10 -4.321e-11 -1.846e-10 6.575e-10}

test results-steps-at-limit {a search of 14 iterations passes} -body {
    set result [case_results {setup_rise {{setup_rise_steps_0_0 = 1.2000000e+01} {setup_rise_steps_0_0 = 1.4000000e+01}}}]
    format %.4g [dict get $result setup_rise]
} -result 1.479e-10

test results-steps-past-limit {a search of 21 runs fails} -body {
    case_results {setup_rise {{setup_rise_steps_0_0 = 1.2000000e+01} {setup_rise_steps_0_0 = 2.1000000e+01}}}
} -returnCodes error -result {setup_rise_0_0 took 2.1000000e+01 runs, more than the limit of 20}

test results-not-bracketed {a search whose far end fails stops the bench} -body {
    case_results {hold_fall {{hold_fall_high_works_0_0 = 1.0000000e+00} {hold_fall_high_works_0_0 = 0.0000000e+00}}}
} -returnCodes error -result {hold_fall_0_0 does not bracket: the cell fails at the far end of the search}

test results-not-converged {a bracket wider than 1 ps fails} -body {
    case_results {hold_rise {{hold_rise_width_0_0 = 7.3242188e-13} {hold_rise_width_0_0 = 1.0100000e-12}}}
} -returnCodes error -match glob -result {hold_rise_0_0 did not converge within 20 runs*}

test results-state-lost {a leakage state that was not kept fails} -body {
    case_results {leakage {{level_clk1_d1_q1 = 1.8000000e+00} {level_clk1_d1_q1 = 3.7004160e-07}}}
} -returnCodes error -result {state clk1_d1_q1 was not kept: Q at 0.000 V}

test results-not-settled {Q that had not settled fails} -body {
    case_results {delay {{settle_rise_0_0 = 1.7999950e+00} {settle_rise_0_0 = 1.5000000e+00}}}
} -returnCodes error -result {Q had not settled at settle_rise_0_0 (1.500 V)}

test results-missing-value {a missing clock-to-Q line fails} -body {
    case_results {delay {{cell_fall_0_0 = 2.5635990e-10} {}}}
} -returnCodes error -result {no line for cell_fall_0_0}

test results-garbled-value {a garbled setup line fails} -body {
    case_results {setup_fall {{setup_fall_0_0 = } {setup_fall_0_0 = x}}}
} -returnCodes error -match glob -result {garbled line for setup_fall_0_0: *}

test results-zero-delay {a clock-to-Q of 0 fails} -body {
    case_results {delay {{cell_rise_0_0 = 1.5332710e-10} {cell_rise_0_0 = 0.0000000e+00}}}
} -returnCodes error -result {ir_dffp_c2mos_1/tt: cell_rise is 0.0000000e+00 s, not a delay}

test results-missing-log {a deck without a log fails} -body {
    set corners [corners::read [file join $root signoff retention.limits.toml]]
    set logs [case_logs]
    dict unset logs $cell/$corner/leakage
    datasheet::results $cell $corner [dict get $corners $corner] $logs $datasheet::plan
} -returnCodes error -result {no leakage log for ir_dffp_c2mos_1/tt}

test results-table-plan {a plan of two clock transitions fails} -body {
    set corners [corners::read [file join $root signoff retention.limits.toml]]
    datasheet::results $cell $corner [dict get $corners $corner] [case_logs] \
        [dict replace $datasheet::plan clock_slews {1e-10 2e-10}]
} -returnCodes error -result {plan gives 2 clock_slews, the datasheet takes one}

# =============================================================================
# Ratio and jobs
# =============================================================================

test ratio-rise-greater {the rise is taken where it is the greater} -body {
    datasheet::ratio [delays 3e-10 2e-10] [delays 2e-10 1e-10]
} -result 1.5

test ratio-fall-greater {the fall is taken where it is the greater} -body {
    datasheet::ratio [delays 2e-10 3e-10] [delays 1e-10 2e-10]
} -result 1.5

test ratio-mixed {rise greater in one cell, fall in the other} -body {
    list [datasheet::ratio [delays 3e-10 1e-10] [delays 1e-10 4e-10]] \
        [datasheet::ratio [delays 1e-10 3e-10] [delays 4e-10 1e-10]]
} -result {0.75 0.75}

test ratio-missing {a missing delay fails} -body {
    datasheet::ratio [dict create clock_to_q_rise 1e-10] [delays 1e-10 1e-10]
} -returnCodes error -result {clock_to_q_fall is "", not a delay}

test ratio-garbled {a garbled delay fails} -body {
    datasheet::ratio [delays 1e-10 1e-10] [delays 1e-10 x]
} -returnCodes error -result {clock_to_q_fall is "x", not a delay}

test jobs-kinds {the bench's session runs the delay and constraint tables, a deck the leakage} -body {
    set corner [dict get [corners::read [file join $root signoff retention.limits.toml]] tt]
    set work $datasheet::work
    set datasheet::work [file join [temporaryDirectory] datasheet_jobs]
    set saved [info body char::netlist]
    proc char::netlist {cell} {return [makeFile "* stand-in netlist" $cell.spice]}
    set tables [datasheet::jobs ir_dffp_c2mos_1 tt $corner $datasheet::plan]
    set leakage [datasheet::leakage_job {ir_dffp_c2mos_1 sky130_fd_sc_hd__dfxtp_1} tt $corner]
    list [lmap entry [dict get [lindex $tables 0] logs] {lindex $entry 0}] \
        [lmap entry [dict get $leakage logs] {lindex $entry 2}]
} -cleanup {
    proc char::netlist {cell} $saved
    file delete -force $datasheet::work
    set datasheet::work $work
} -result {{ir_dffp_c2mos_1/tt/delay ir_dffp_c2mos_1/tt/setup_rise ir_dffp_c2mos_1/tt/setup_fall ir_dffp_c2mos_1/tt/hold_rise ir_dffp_c2mos_1/tt/hold_fall} {ir_dffp_c2mos_1 sky130_fd_sc_hd__dfxtp_1}}

# =============================================================================
# Document
# =============================================================================

test rst-table {the document holds every figure of both cells side by side} -body {
    set corners [corners::read [file join $root signoff retention.limits.toml]]
    set text [datasheet::rst "hand-written case" [case_rows] $corners]
    list [regexp -line {^   Clock-to-Q, Q falling +ps +250\.0 +370\.0 +300\.0 +510\.0$} $text] \
        [regexp -line {^   Average leakage +pW +650\.0 +13000\.0 +15\.0 +150\.0$} $text] \
        [regexp -line {^   Ratio +0\.781$} $text]
} -result {1 1 1}

test rst-held {the held inputs of the baseline read as one list} -body {
    set corners [corners::read [file join $root signoff retention.limits.toml]]
    set text [regsub -all {\s+} [datasheet::rst "hand-written case" [case_rows] $corners] " "]
    regexp {held inputs of the baseline are ([^.]*)\.} $text -> held
    set held
} -result {SLEEP low, SLEEPB high, SAVE low, SAVEB high and CLAMP low}

test rst-missing-corner {a cell without every corner fails} -body {
    set corners [corners::read [file join $root signoff retention.limits.toml]]
    datasheet::rst "hand-written case" [lrange [case_rows] 0 2] $corners
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1 has rows for tt, not every corner}

cleanupTests
