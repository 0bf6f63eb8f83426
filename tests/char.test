# -----------------------------------------------------------------------------
# char.test   characteriser corners, decks, checks and runs
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases char]
source [file join $root char char.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# a printed search result of one table point
proc search_values {args} {
    set values [dict create \
        setup_rise_0_0             1.5e-10 \
        setup_rise_width_0_0       7.3e-13 \
        setup_rise_steps_0_0       12 \
        setup_rise_high_works_0_0  1 \
        setup_rise_low_fails_0_0   1 \
        setup_rise_reference_0_0   1.3e-10]
    foreach {key value} $args {
        dict set values setup_rise_${key}_0_0 $value
    }
    return $values
}

# =============================================================================
# Corners
# =============================================================================

test corners-read {both corners with their values} -body {
    set corners [corners::read [case limits.toml]]
    list [dict keys $corners] [dict get $corners ss_cold vdd] [dict get $corners ss_cold res]
} -result {{tt ss_cold} 1.62 high}

test corners-locked {the locked limits hold tt and ss_hot} -body {
    dict keys [corners::read [file join $root signoff retention.limits.toml]]
} -result {tt ss_hot}

test corners-label {kit-style names, cold and warm} -body {
    set corners [corners::read [case limits.toml]]
    list [corners::label [dict get $corners tt]] [corners::label [dict get $corners ss_cold]]
} -result {tt_027C_1v80 ss_n40C_1v62}

test corners-missing-file {a missing limits file fails} -body {
    corners::read [case no_such.toml]
} -returnCodes error -match glob -result {no limits file at *}

test corners-no-vdd {a corner without vdd fails} -body {
    corners::read [case limits_no_vdd.toml]
} -returnCodes error -match glob -result {*corner has no vdd}

test corners-garbled {a line without = fails} -body {
    corners::read [case limits_garbled.toml]
} -returnCodes error -match glob -result {*garbled corner line*}

test corners-twice {a corner given twice fails} -body {
    corners::read [case limits_twice.toml]
} -returnCodes error -match glob -result {*corner tt is given twice}

test corners-process {an unknown process fails} -body {
    corners::read [case limits_nokit.toml]
} -returnCodes error -match glob -result {*unknown process "nokit"}

test corners-none {a file without corners fails} -body {
    corners::read [case limits_empty.toml]
} -returnCodes error -match glob -result {*holds no corner}

test corners-text-number {a value that is neither quoted nor a number fails} -body {
    corners::read [case limits_text_vdd.toml]
} -returnCodes error -match glob -result {*vdd has no readable value*}

# =============================================================================
# Decks
# =============================================================================

test fill-values {placeholders are replaced} -body {
    decks::fill "tran @STEP@ @STOP@" {STEP 10p STOP 20n}
} -result {tran 10p 20n}

test fill-unknown {a value for no placeholder fails} -body {
    decks::fill "tran @STEP@" {STEP 10p STOP 20n}
} -returnCodes error -result {template has no placeholder @STOP@}

test fill-left {a placeholder without a value fails} -body {
    decks::fill "tran @STEP@ @STOP@" {STEP 10p}
} -returnCodes error -result {placeholder @STOP@ has no value}

test netlist-missing {a missing netlist stops the deck} -body {
    set corner [dict get [corners::read [case limits.toml]] tt]
    decks::header title $corner [list [case no_such.spice]] {} {}
} -returnCodes error -match glob -result {no netlist at *no_such.spice}

test netlist-not-extracted {a cell without an extracted netlist stops the run} -body {
    cd [makeDirectory empty]
    char::netlist no_such_cell
} -cleanup {
    cd $root
} -returnCodes error -match glob -result {no extracted netlist for no_such_cell*}

test dut-nodes {ports in subcircuit order, held inputs on their own nodes} -body {
    decks::dut ir_dffp_c2mos_1 [cells::get ir_dffp_c2mos_1]
} -result {clk d sleep sleepb save saveb clamp vdd 0 vdd q ir_dffp_c2mos_1}

test storage-levels {latch nodes of the baseline with the clock high} -body {
    cells::storage [cells::get ir_dffp_c2mos_1] 1 0 1
} -result {m 0 mb 1 n 0}

test storage-transparent {the master follows D with the clock low} -body {
    cells::storage [cells::get ir_dffp_c2mos_1] 0 0 1
} -result {m 1 mb 0 n 0}

test unknown-cell {a cell without pin roles fails} -body {
    cells::get nokit_cell
} -returnCodes error -result {no pin roles for cell nokit_cell}

test constraint-kind {an unknown constraint kind fails} -body {
    set corner [dict get [corners::read [case limits.toml]] tt]
    decks::probe [cells::get ir_dffp_c2mos_1] $corner $char::plan recovery_rise 5e-11 5e-11 0.0
} -returnCodes error -result {unknown constraint kind recovery_rise}

# lead and tail of a run, in ps, as the probe writes them
proc reach {kind offset} {
    set corner [dict get [corners::read [case limits.toml]] tt]
    set text [decks::probe [cells::get ir_dffp_c2mos_1] $corner $char::plan $kind 5e-11 5e-11 $offset]
    regexp -line {^let edge = .* \+ (\S+) \+ 1.5n$} $text -> lead
    regexp -line {^let stop = tc \+ (\S+) \+ 0.5 \* dramp} $text -> tail
    return [list [expr {round($lead * 1e12)}] [expr {round($tail * 1e12)}]]
}

test probe-setup-reach {a setup run reaches as far before the clock as its offset} -body {
    list [reach setup_rise 150e-12] [reach setup_fall -20e-12]
} -result {{150 0} {0 20}}

test probe-hold-reach {a hold run reaches as far after the clock as its offset} -body {
    list [reach hold_rise 30e-12] [reach hold_fall -150e-12]
} -result {{0 30} {150 0}}

test probe-offset-exact {the offset is written so that ngspice reads the same double} -body {
    set corner [dict get [corners::read [case limits.toml]] tt]
    set offset [expr {1.0 / 3.0 * 1e-10}]
    set text [decks::probe [cells::get ir_dffp_c2mos_1] $corner $char::plan setup_rise 5e-11 5e-11 $offset]
    regexp -line {^let offset = (\S+)$} $text -> written
    expr {$written == $offset}
} -result 1

test commands-comments {comment lines are left out, also where indented} -body {
    decks::commands "* title\nlet a = 1\n    * the load is a cell\nprint a\n"
} -result "let a = 1\nprint a\n"

test set-load-kind {a load of another kind than the bench's fails} -body {
    decks::set_load [cells::get ir_dffp_c2mos_1] {kind nand2} {kind capacitor value 2e-15}
} -returnCodes error -result {a capacitor load cannot be set on a bench built with a nand2 load}

test set-load-column {every output of a column gets the load} -body {
    split [string trim [decks::set_load [cells::get ir_col4_c2mos] {kind capacitor value 2e-15} {kind capacitor value 0}]] \n
} -result {{alter cload_q0 = 0f} {alter cload_q1 = 0f} {alter cload_q2 = 0f} {alter cload_q3 = 0f}}

# =============================================================================
# Columns
# =============================================================================

test column-nodes {a column's bits get nodes of their own, in bit order} -body {
    decks::dut ir_col4_c2mos [cells::get ir_col4_c2mos]
} -result {clk data0 data1 data2 data3 sleep sleepb save saveb clamp vdd 0 vdd q0 q1 q2 q3 ir_col4_c2mos}

test column-suffixes {one bit has no suffix, a column one for each output} -body {
    list [cells::suffixes [cells::get ir_dffp_c2mos_1]] [cells::suffixes [cells::get ir_col4_c2mos]]
} -result {{{}} {_q0 _q1 _q2 _q3}}

test column-uneven {a column with fewer outputs than data pins fails} -body {
    set cell [cells::get ir_col4_c2mos]
    dict set cell output {Q[0] Q[1] Q[2]}
    cells::nodes $cell
} -returnCodes error -result {cell has 3 outputs for 4 data pins}

test column-storage {every bit's latch nodes take the state} -body {
    llength [cells::storage [cells::get ir_col4_c2mos] 1 0 1]
} -result 24

test column-loads {every output has its load} -body {
    split [decks::load {kind capacitor value 2e-15} [cells::get ir_col4_c2mos]] \n
} -result {{cload_q0 q0 0 2f} {cload_q1 q1 0 2f} {cload_q2 q2 0 2f} {cload_q3 q3 0 2f}}

test column-sense {every data pin of a column has a sense source} -body {
    split [decks::sense [cells::get ir_col4_c2mos]] \n
} -result {{vsense_data0 data0 d 0} {vsense_data1 data1 d 0} {vsense_data2 data2 d 0} {vsense_data3 data3 d 0}}

test column-one-bit-load {one bit has one load and no sense source} -body {
    list [decks::load {kind capacitor value 2e-15} [cells::get ir_dffp_c2mos_1]] \
        [string match {\**} [decks::sense [cells::get ir_dffp_c2mos_1]]]
} -result {{cload q 0 2f} 1}

test column-deck-sense {the column's bench feeds each data pin through its sense source} -body {
    set corner [dict get [corners::read [case limits.toml]] tt]
    set netlist [makeFile "* stand-in netlist" column.spice]
    set text [decks::bench ir_col4_c2mos [cells::get ir_col4_c2mos] $corner [list $netlist] $char::plan]
    regexp -all -line {^vsense_data[0-3] data[0-3] d 0$} $text
} -result 4

test column-load-kind {an unknown load kind fails} -body {
    decks::load {kind resistor value 1e3} [cells::get ir_col4_c2mos]
} -returnCodes error -result {unknown load kind resistor}

test column-check-every-bit {a search run reports every bit's level and clock-to-Q} -body {
    set text [decks::constraint_check [cells::get ir_col4_c2mos] "qend > 0.9 * supply"]
    list [regexp {print good_q0 delay_q0 good_q1 delay_q1 good_q2 delay_q2 good_q3 delay_q3} $text] \
        [regexp {if qend_q3 > 0.9 \* supply} $text] [regexp -all {meas tran m_qlast_q} $text]
} -result {1 1 4}

test column-check-one-bit {one bit keeps the plain names} -body {
    set text [decks::constraint_check [cells::get ir_dffp_c2mos_1] "qend < 0.1 * supply"]
    list [regexp {if qend < 0.1 \* supply} $text] [regexp {works_} $text]
} -result {1 0}

test column-delay-measures {the delay deck measures every output} -body {
    set text [decks::delay_measures [cells::get ir_col4_c2mos]]
    list [regexp -all {meas tran rise_delay_q} $text] [regexp {targ v\(q2\)} $text]
} -result {4 1}

test column-pin-sources {each data pin's charge is taken at its own sense source} -body {
    set text [decks::pin_data_measures [cells::get ir_col4_c2mos]]
    list [regexp -all {integ i\(vsense_data[0-3]\)} $text] [regexp {i\(vd\)} $text]
} -result {16 0}

test column-deck-filled {every placeholder of the column's decks is filled} -body {
    set corner [dict get [corners::read [case limits.toml]] tt]
    set cell [cells::get ir_col4_c2mos]
    set netlist [makeFile "* stand-in netlist" column.spice]
    set texts [list [decks::bench ir_col4_c2mos $cell $corner [list $netlist] $char::plan] \
        [decks::delay ir_col4_c2mos $cell $corner $char::plan] \
        [decks::pins $cell $corner $char::plan] \
        [decks::leakage ir_col4_c2mos $corner [list $netlist]]]
    foreach kind $char::constraints {
        lappend texts [decks::probe $cell $corner $char::plan $kind 5e-11 5e-10 -1e-10]
    }
    llength [lsearch -all -regexp $texts {@[A-Z_]+@}]
} -result 0

test column-leakage-levels {the leakage deck sets and prints every output} -body {
    set corner [dict get [corners::read [case limits.toml]] tt]
    set netlist [makeFile "* stand-in netlist" column.spice]
    set text [decks::leakage ir_col4_c2mos $corner [list $netlist]]
    list [regexp -all {print level_q[0-3]_clk} $text] [regexp {v\(q3_clk1_d0_q1\)=1.8} $text] \
        [regexp {v\(x_clk1_d0_q1.xbit3_mb\)=1.8} $text]
} -result {32 1 1}

test leakage-two-cells {a second cell's copies are named after its place, its results after its name} -body {
    set corner [dict get [corners::read [case limits.toml]] tt]
    set netlist [makeFile "* stand-in netlist" column.spice]
    set text [decks::leakage {ir_dffp_c2mos_1 ir_col4_c2mos} $corner [list $netlist]]
    list [regexp -line {^x_c1_clk0_d1_q0 } $text] [regexp -line {^x_clk0_d1_q0 } $text] \
        [regexp -all -line {^echo @@cell } $text] [regexp -all -line {^vhold_} $text]
} -result {1 1 2 5}

test leakage-held-conflict {cells that hold an input at different levels fail} -body {
    set corner [dict get [corners::read [case limits.toml]] tt]
    set saved $cells::table
    dict set cells::table ir_col4_c2mos held {SLEEP 1 SLEEPB 1}
    decks::leakage {ir_dffp_c2mos_1 ir_col4_c2mos} $corner {}
} -cleanup {
    set cells::table $saved
} -returnCodes error -result {cells of one leakage deck hold SLEEP at different levels}

test section-found {a cell's section runs to the next marker} -body {
    decks::section "op\n@@cell a\nx = 1\n@@cell b\nx = 2\n" a
} -result "x = 1"

test section-last {the last section runs to the end} -body {
    decks::section "op\n@@cell a\nx = 1\n@@cell b\nx = 2\n" b
} -result "x = 2\n"

test section-missing {a cell without a section fails} -body {
    decks::section "op\n@@cell a\nx = 1\n" c
} -returnCodes error -result {the log has no results of c}

# =============================================================================
# Printed searches
# =============================================================================

test boundary-converged {a closed bracket gives the passing end} -body {
    measure::boundary [search_values] setup_rise 0 0 14 1e-12
} -result 1.5e-10

test boundary-at-tolerance {a bracket exactly at the tolerance passes} -body {
    measure::boundary [search_values width 1e-12] setup_rise 0 0 14 1e-12
} -result 1.5e-10

test boundary-open {a bracket just wider than the tolerance fails} -body {
    measure::boundary [search_values width 1.01e-12 steps 14] setup_rise 0 0 14 1e-12
} -returnCodes error -match glob -result {setup_rise_0_0 did not converge within 14 runs*}

test boundary-one-more {one run more than the limit fails} -body {
    measure::boundary [search_values steps 15] setup_rise 0 0 14 1e-12
} -returnCodes error -result {setup_rise_0_0 took 15 runs, more than the limit of 14}

test boundary-far-end {a cell failing at the far end does not bracket} -body {
    measure::boundary [search_values high_works 0] setup_rise 0 0 14 1e-12
} -returnCodes error -match glob -result {*does not bracket: the cell fails at the far end*}

test boundary-near-end {a cell working at the near end does not bracket} -body {
    measure::boundary [search_values low_fails 0] setup_rise 0 0 14 1e-12
} -returnCodes error -match glob -result {*does not bracket: the cell works at the near end*}

test boundary-missing {a missing result fails} -body {
    set values [search_values]
    dict unset values setup_rise_width_0_0
    measure::boundary $values setup_rise 0 0 14 1e-12
} -returnCodes error -result {no result setup_rise_width_0_0}

test boundary-garbled {a result that is no number fails} -body {
    measure::boundary [search_values width 7.3e-13x] setup_rise 0 0 14 1e-12
} -returnCodes error -match glob -result {result setup_rise_width_0_0 is not a number*}

# =============================================================================
# Levels, leakage and capacitance
# =============================================================================

proc settle_values {name level} {
    set values [dict create settle_zero_0_0 0.0 settle_rise_0_0 1.8 settle_hold_0_0 1.8 settle_fall_0_0 0.0]
    dict set values ${name}_0_0 $level
    return $values
}

test settled-inside {a low level just inside 10% passes} -body {
    measure::settled [settle_values settle_zero 0.179] 1 1 1.8
} -result {}

test settled-outside {a low level just past 10% fails} -body {
    measure::settled [settle_values settle_zero 0.181] 1 1 1.8
} -returnCodes error -match glob -result {Q had not settled at settle_zero_0_0*}

test settled-high {a high level just past 10% fails} -body {
    measure::settled [settle_values settle_rise 1.619] 1 1 1.8
} -returnCodes error -match glob -result {Q had not settled at settle_rise_0_0*}

test settled-column-bit {one unsettled bit of a column fails, named by its suffix} -body {
    set values [dict create]
    foreach suffix {_q0 _q1} {
        dict for {name level} [settle_values settle_zero 0.0] {
            dict set values [string map [list settle_zero settle_zero$suffix settle_rise settle_rise$suffix \
                settle_hold settle_hold$suffix settle_fall settle_fall$suffix] $name] $level
        }
    }
    dict set values settle_fall_q1_0_0 0.181
    measure::settled $values 1 1 1.8 {_q0 _q1}
} -returnCodes error -match glob -result {Q had not settled at settle_fall_q1_0_0*}

test settled-column-first-bit {the first bit of a column is read too} -body {
    set values [dict create]
    foreach suffix {_q0 _q1} {
        foreach {name level} {settle_zero 0.0 settle_rise 1.8 settle_hold 1.8 settle_fall 0.0} {
            dict set values $name${suffix}_0_0 $level
        }
    }
    dict set values settle_rise_q0_0_0 1.619
    measure::settled $values 1 1 1.8 {_q0 _q1}
} -returnCodes error -match glob -result {Q had not settled at settle_rise_q0_0_0*}

proc leakage_values {args} {
    set values [dict create]
    foreach state [decks::states] {
        set tag [decks::state_tag {*}$state]
        dict set values leakage_$tag 5e-10
        dict set values level_$tag [expr {[lindex $state 2] ? 1.8 : 0.0}]
    }
    foreach {key value} $args {
        dict set values $key $value
    }
    return $values
}

test leakage-states {eight states, each kept} -body {
    dict size [measure::leakage [leakage_values] [decks::states] 1.8]
} -result 8

test leakage-lost {a state whose Q flipped fails} -body {
    measure::leakage [leakage_values level_clk1_d0_q1 0.2] [decks::states] 1.8
} -returnCodes error -match glob -result {state clk1_d0_q1 was not kept*}

test leakage-column-bit {a state lost in one bit of a column fails} -body {
    set values [leakage_values]
    foreach state [decks::states] {
        set tag [decks::state_tag {*}$state]
        foreach suffix {_q0 _q1} {
            dict set values level${suffix}_$tag [expr {[lindex $state 2] ? 1.8 : 0.0}]
        }
    }
    dict set values level_q1_clk0_d1_q1 0.9
    measure::leakage $values [decks::states] 1.8 {_q0 _q1}
} -returnCodes error -match glob -result {state clk0_d1_q1 was not kept: Q_q1 at 0.900 V}

test leakage-negative {a negative leakage fails} -body {
    measure::leakage [leakage_values leakage_clk0_d0_q0 -1e-12] [decks::states] 1.8
} -returnCodes error -match glob -result {leakage of state clk0_d0_q0 is not positive*}

test leakage-missing {a missing state fails} -body {
    set values [leakage_values]
    dict unset values leakage_clk0_d1_q1
    measure::leakage $values [decks::states] 1.8
} -returnCodes error -result {no result leakage_clk0_d1_q1}

test capacitance-rise {a rising edge takes charge from its source} -body {
    format %.3g [measure::capacitance -3.6e-15 rise 1.8]
} -result 2e-15

test capacitance-fall {a falling edge returns charge} -body {
    format %.3g [measure::capacitance 3.6e-15 fall 1.8]
} -result 2e-15

test capacitance-sign {charge of the wrong sign fails} -body {
    measure::capacitance 3.6e-15 rise 1.8
} -returnCodes error -match glob -result {charge of the rise edge has the wrong sign*}

# charges of the slice's pin run, each edge and pin with its own value
set pin_charges {
    charge_d_rise_clk_low   -3.6e-15  charge_d_rise_clk_high  -1.8e-15
    charge_d_fall_clk_low    1.8e-15  charge_d_fall_clk_high   5.4e-15
    charge_clk_rise         -1.8e-15  charge_clk_fall          7.2e-15
    charge_sleep_rise       -9e-16    charge_sleep_fall        2.7e-15
    charge_sleepb_rise      -4.5e-15  charge_sleepb_fall       1.08e-14
    charge_save_rise        -1.8e-15  charge_save_fall         3.6e-15
    charge_saveb_rise       -2.7e-15  charge_saveb_fall        9e-16
    charge_clamp_rise       -7.2e-15  charge_clamp_fall        5.4e-15
}

proc capacitances {values} {
    set result {}
    dict for {pin edges} [char::pin_capacitances [cells::get ir_dffp_c2mos_1] $values 1.8] {
        lappend result $pin [dict map {edge value} $edges {format %.3g $value}]
    }
    return $result
}

test pin-capacitances {every pin and edge, D at the greater clock level, low for rise and high for fall} -body {
    capacitances $pin_charges
} -result {D {rise 2e-15 fall 3e-15} CLK {rise 1e-15 fall 4e-15} SLEEP {rise 5e-16 fall 1.5e-15} SLEEPB {rise 2.5e-15 fall 6e-15} SAVE {rise 1e-15 fall 2e-15} SAVEB {rise 1.5e-15 fall 5e-16} CLAMP {rise 4e-15 fall 3e-15}}

test pin-capacitances-missing {a missing fall charge fails} -body {
    capacitances [dict remove $pin_charges charge_clk_fall]
} -returnCodes error -result {no result charge_clk_fall}

test greatest-first {the greatest first} -body {
    measure::greatest {3e-15 2e-15}
} -result 3e-15

test greatest-last {the greatest last} -body {
    measure::greatest {2e-15 3e-15}
} -result 3e-15

test greatest-empty {nothing to compare fails} -body {
    measure::greatest {}
} -returnCodes error -result {no values to compare}

test mean-empty {nothing to average fails} -body {
    measure::mean {}
} -returnCodes error -result {no values to average}

test internal-energy {leakage over the window and the load are taken off} -body {
    format %.4g [measure::internal 20e-15 3e-9 1e-9 3.24e-15]
} -result 1.676e-14

# =============================================================================
# Printed values
# =============================================================================

test values-read {a printed value is read} -body {
    ngspice::values "cell_rise_0_0 = 1.0897860e-10\n" cell_rise_0_0
} -result {cell_rise_0_0 1.0897860e-10}

test values-garbled {a garbled value fails} -body {
    ngspice::values "cell_rise_0_0 = 1.08978x0e-10\n" cell_rise_0_0
} -returnCodes error -match glob -result {garbled line for cell_rise_0_0*}

test values-missing {a value not printed fails} -body {
    ngspice::values "cell_rise_0_0 = 1.0e-10\n" cell_fall_0_0
} -returnCodes error -result {no line for cell_fall_0_0}

test values-twice {a value printed twice fails} -body {
    ngspice::values "cell_rise_0_0 = 1.0e-10\ncell_rise_0_0 = 1.1e-10\n" cell_rise_0_0
} -returnCodes error -result {2 lines for cell_rise_0_0}

# =============================================================================
# Runs
# =============================================================================

proc stand_in_run {script} {
    set folder [makeDirectory run_[file rootname $script]]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    set handle [open [file join $folder deck.sp] w]
    puts $handle "* stand-in deck"
    close $handle
    set jobs [list [dict create name cell/tt/delay folder $folder deck deck.sp \
        logs {{cell/tt/delay ngspice.log {}}}]]
    set corners [corners::read [case limits.toml]]
    return [char::run $jobs 1 $corners [list sh [case $script]]]
}

test run-clean {a clean run at the corner's temperature is read} -body {
    dict keys [stand_in_run clean.sh]
} -result cell/tt/delay

test run-not-converged {a transient that did not converge stops the build} -body {
    stand_in_run converge.sh
} -returnCodes error -match glob -result {cell/tt/delay: ngspice reported a problem*Timestep too small*}

test run-measure-failed {a measure that did not cross stops the build} -body {
    stand_in_run measure_failed.sh
} -returnCodes error -match glob -result {cell/tt/delay: ngspice reported a problem*failed!}

test run-crash {a non-zero exit stops the build} -body {
    stand_in_run crash.sh
} -returnCodes error -match glob -result {cell/tt/delay failed with exit status 3*}

test run-temperature {an analysis at another temperature stops the build} -body {
    stand_in_run warm.sh
} -returnCodes error -match glob -result {cell/tt/delay: an analysis ran at 25.000000 C where 27 C was set, see *}

test run-no-analysis {a log without an analysis stops the build} -body {
    stand_in_run silent.sh
} -returnCodes error -match glob -result {cell/tt/delay: *shows no analysis}

# Two jobs whose stand-in simulator is picked by the run folder, the first
# getting FIRST and the second SECOND.
proc stand_in_pair {first second} {
    set jobs {}
    foreach kind {setup_rise delay} {
        set folder [makeDirectory pair_$kind]
        file delete -force {*}[glob -nocomplain -directory $folder *]
        set handle [open [file join $folder deck.sp] w]
        puts $handle "* stand-in deck"
        close $handle
        lappend jobs [dict create name cell/tt/$kind folder $folder deck deck.sp \
            logs [list [list cell/tt/$kind ngspice.log {}]]]
    }
    set dispatch [makeFile [join [list \
        {case $(basename $(pwd)) in} \
        "  pair_setup_rise) exec sh [case $first] ;;" \
        "  *) exec sh [case $second] ;;" \
        esac] \n] dispatch.sh]
    return [char::run $jobs 1 [corners::read [case limits.toml]] [list sh $dispatch]]
}

test run-failure-last {a failure in the last job is reported, not a job left unread} -body {
    stand_in_pair clean.sh crash.sh
} -returnCodes error -match glob -result {cell/tt/delay failed with exit status 3*}

test run-failure-first {a failure in the first job stops the rest and is reported} -body {
    stand_in_pair crash.sh clean.sh
} -returnCodes error -match glob -result {cell/tt/setup_rise failed with exit status 3*}

test run-no-simulator {a simulator that cannot start stops the build} -body {
    stand_in_run_missing
} -setup {
    proc stand_in_run_missing {} {
        set folder [makeDirectory run_missing]
        set jobs [list [dict create name cell/tt/delay folder $folder deck deck.sp \
            logs {{cell/tt/delay ngspice.log {}}}]]
        char::run $jobs 1 [corners::read [case limits.toml]] [list [case no_such_program]]
    }
} -returnCodes error -match glob -result {cell/tt/delay failed with exit status -1*}

# A session job runs its own command and leaves one log per table.
proc stand_in_session {script} {
    set folder [makeDirectory session_[file rootname $script]]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    set job [dict create name cell/tt/tables folder $folder log worker.log \
        command [list sh [case $script]] \
        logs {{cell/tt/delay delay.log {}} {cell/tt/pins pins.log {}}}]
    return [char::run [list $job] 1 [corners::read [case limits.toml]]]
}

test run-session {a session's tables are read from their own logs} -body {
    set logs [stand_in_session session_clean.sh]
    list [dict keys $logs] [ngspice::values [dict get $logs cell/tt/pins] charge]
} -result {{cell/tt/delay cell/tt/pins} {charge 1.0000000e-15}}

test run-session-failed {a failed session is reported with its last line} -body {
    stand_in_session session_failed.sh
} -returnCodes error -match glob -result {cell/tt/tables failed with exit status 1,*worker.log: session.tcl: setup_rise_0_1: the search took more than 20 runs}

test run-sections {each cell of a shared deck reads its own section} -body {
    set folder [makeDirectory run_sections]
    set job [dict create name first/tt/leakage folder $folder deck deck.sp \
        logs {{first/tt/leakage ngspice.log first} {second/tt/leakage ngspice.log second}}]
    set logs [char::run [list $job] 1 [corners::read [case limits.toml]] [list sh [case sections.sh]]]
    list [ngspice::values [dict get $logs first/tt/leakage] leakage] \
        [ngspice::values [dict get $logs second/tt/leakage] leakage]
} -result {{leakage 1.0000000e-10} {leakage 2.0000000e-10}}

test run-section-missing {a cell missing from a shared deck's log fails} -body {
    set folder [makeDirectory run_sections]
    set job [dict create name first/tt/leakage folder $folder deck deck.sp \
        logs {{third/tt/leakage ngspice.log third}}]
    char::run [list $job] 1 [corners::read [case limits.toml]] [list sh [case sections.sh]]
} -returnCodes error -match glob -result {third/tt/leakage: the log has no results of third in *}

# =============================================================================
# Jobs
# =============================================================================

test ordered-sessions-first {sessions of wider cells first, then leakage decks} -body {
    set jobs [list \
        [dict create name a/tt/leakage folder . logs {} deck deck.sp bits 1] \
        [dict create name a/tt/tables folder . logs {} command true bits 1] \
        [dict create name b/tt/leakage folder . logs {} deck deck.sp bits 4] \
        [dict create name b/tt/tables folder . logs {} command true bits 4]]
    lmap job [char::ordered $jobs] {dict get $job name}
} -result {b/tt/tables a/tt/tables b/tt/leakage a/tt/leakage}

test ordered-no-logs {a job without logs fails} -body {
    char::ordered [list [dict create name a/tt/tables folder .]]
} -returnCodes error -result {job "a/tt/tables" has no logs}

test jobs-unknown-kind {a table kind that no session runs fails} -body {
    char::jobs [makeDirectory jobs] ir_dffp_c2mos_1 tt {} {} $char::plan leakage
} -returnCodes error -result {unknown table kind leakage}

test seeds-column {a column's searches start from its bit's tables} -body {
    lassign [char::seeds build/char ir_col4_c2mos tt {ir_dffp_c2mos_1 ir_col4_c2mos}] seeds after
    list [dict keys $seeds] [file tail [dict get $seeds hold_fall]] $after
} -result {{setup_rise setup_fall hold_rise hold_fall} hold_fall.log ir_dffp_c2mos_1/tt/tables}

test seeds-alone {a column characterised without its bit has no seeds} -body {
    char::seeds build/char ir_col4_c2mos tt {ir_col4_c2mos}
} -result {{} {}}

# =============================================================================
# Pool and session
# =============================================================================

proc pool_jobs {names {after {}}} {
    set jobs {}
    foreach name $names {
        set folder [makeDirectory pool_$name]
        set job [dict create name $name folder $folder command [list sh -c "echo $name"]]
        if {[dict exists $after $name]} {
            dict set job after [dict get $after $name]
        }
        lappend jobs $job
    }
    return $jobs
}

test pool-after {a job waits for the jobs it names, whatever the queue order} -body {
    set jobs [pool_jobs {second first} {second first}]
    ngspice::pool $jobs 2
    set times [ngspice::times]
    expr {[lindex [dict get $times second] 0] >= [lindex [dict get $times first] 1]}
} -result 1

test pool-after-failed {a job whose named job failed never starts} -body {
    set jobs [pool_jobs {first second} {second first}]
    lset jobs 0 [dict replace [lindex $jobs 0] command {sh -c "exit 3"}]
    ngspice::pool $jobs 2
} -result {first 3}

test pool-after-unknown {a job that waits for a job not in the pool fails} -body {
    ngspice::pool [pool_jobs {first} {first nokit}] 1
} -returnCodes error -result {job first waits for nokit, which is not in the pool}

test pool-after-circle {jobs that wait for each other fail} -body {
    ngspice::pool [pool_jobs {first second} {first second second first}] 2
} -returnCodes error -result {2 jobs wait for jobs that never finish}

proc stand_in_session_open {} {
    set transcript [makeFile {} transcript.log]
    return [ngspice::open_session $transcript [list [info nameofexecutable] [case pipe.tcl]]]
}

test session-reply {a block's reply ends at its marker} -body {
    set session [stand_in_session_open]
    set reply [ngspice::send session "source deck.sp\nprint x"]
    ngspice::close_session session
    split [string trim $reply] \n
} -result {{Circuit: stand-in deck.sp} {x = 1.0000000e+00}}

test session-problem {a reply that reports an error fails} -body {
    set session [stand_in_session_open]
    try {
        ngspice::send session "fail"
    } finally {
        ngspice::close_session session
    }
} -returnCodes error -result {ngspice reported a problem: Error: stand-in failure}

test session-ended {a simulator that ends before the marker fails} -body {
    set session [stand_in_session_open]
    ngspice::send session "print x\ndie"
} -returnCodes error -result {ngspice ended before it finished "print x"}

test session-transcript {every reply goes to the transcript} -body {
    set session [stand_in_session_open]
    ngspice::send session "print y"
    ngspice::transcript session [makeFile {} second.log]
    ngspice::note session "y_0_0 = 2.0000000e+00"
    ngspice::close_session session
    set handle [open [file join [temporaryDirectory] second.log]]
    set text [read $handle]
    close $handle
    ngspice::values $text y_0_0
} -result {y_0_0 2.0000000e+00}

# =============================================================================
# Profile
# =============================================================================

test profile-lines {a session's tables from its record, a deck as one line} -setup {
    set session [makeDirectory profile_session]
    set deck [makeDirectory profile_deck]
    makeFile "load 5200 0\ndelay 31000 25" profile.txt $session
    set ngspice::times [dict create c/tt/tables {0 40000} c/tt/leakage {500 9500}]
} -body {
    set path [file join [temporaryDirectory] profile.csv]
    char::profile [list [dict create name c/tt/tables folder $session command x] \
                       [dict create name c/tt/leakage folder $deck deck deck.sp]] 41000 $path
    ngspice::read_text $path profile
} -cleanup {
    file delete $path
} -result {job,start_s,wall_s,table,table_s,runs
c/tt/tables,0.0,40.0,load,5.2,0
c/tt/tables,0.0,40.0,delay,31.0,25
c/tt/leakage,0.5,9.0,deck,,1
all,0.0,41.0,,,
}

test profile-no-record {a session without its record fails} -setup {
    set session [makeDirectory profile_empty]
    set ngspice::times [dict create c/tt/tables {0 40000}]
} -body {
    char::profile [list [dict create name c/tt/tables folder $session command x]] 41000 \
        [file join [temporaryDirectory] profile.csv]
} -cleanup {
    file delete [file join [temporaryDirectory] profile.csv]
} -returnCodes error -match glob -result {no session profile at *profile_empty/profile.txt}

cleanupTests
