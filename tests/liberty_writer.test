# -----------------------------------------------------------------------------
# liberty_writer.test   Liberty tables and library of a flip-flop
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root char char.tcl]
source [file join $root char liberty_reader.tcl]

# a flip-flop with 2 by 2 tables and made-up results in SI units
proc small_cell {} {
    set plan [dict create slews {1e-11 1e-10} loads {1e-15 1e-14} \
        clock_slews {5e-11 5e-10} data_slews {5e-11 5e-10}]
    set leakage [dict create]
    set power 1e-10
    foreach state [decks::states] {
        dict set leakage [decks::state_tag {*}$state] $power
        set power [expr {$power + 1e-10}]
    }
    set table {{1e-10 2e-10} {3e-10 4e-10}}
    set results [dict create \
        delay [dict create Q [dict create cell_rise $table rise_transition $table \
            cell_fall {{1.5e-10 2.5e-10} {3.5e-10 4.5e-10}} fall_transition $table]] \
        leakage $leakage \
        energy [dict create clock_rise {-2e-15 -3e-15} clock_fall {2.5e-14 2.4e-14} \
            data_rise {1.6e-14 1.5e-14} data_fall {2.3e-14 2.2e-14} \
            output_rise {{1.6e-14 1.7e-14} {1.6e-14 1.7e-14}} \
            output_fall {{2e-14 2e-14} {2e-14 2e-14}}] \
        constraint [dict create setup_rise {{1.5e-10 2.4e-10} {1.7e-10 2.9e-10}} \
            setup_fall {{1.7e-10 2.9e-10} {2.5e-10 3.6e-10}} \
            hold_rise {{-4e-11 -1.3e-10} {5e-12 -6e-11}} \
            hold_fall {{-1.5e-10 -2.6e-10} {-2.7e-10 -3.5e-10}}] \
        capacitance [dict create CLK {rise 7.8e-15 fall 7.0e-15} D {rise 2.1e-15 fall 2.2e-15} \
            SLEEP {rise 5e-16 fall 5e-16}]]
    set cell [cells::get ir_dffp_c2mos_1]
    dict set cell through SLEEP
    dict set cell name ir_dffp_c2mos_1
    dict set cell plan $plan
    dict set cell results $results
    return $cell
}

# the same results for a 4-bit column, with a delay table of each output
proc column_cell {} {
    set slice [small_cell]
    set cell [cells::get ir_col4_c2mos]
    dict set cell name ir_col4_c2mos
    dict set cell plan [dict get $slice plan]
    set results [dict get $slice results]
    set delay [dict create]
    set capacitance [dict create CLK {rise 3.1e-14 fall 2.8e-14} SLEEP {rise 5e-16 fall 5e-16} \
        SLEEPB {rise 5e-16 fall 5e-16} SAVE {rise 5e-16 fall 5e-16} SAVEB {rise 5e-16 fall 5e-16} \
        CLAMP {rise 5e-16 fall 5e-16}]
    set scale 1.0
    foreach output [dict get $cell output] data [dict get $cell data] {
        dict set delay $output [dict map {group table} [dict get $results delay Q] {
            lmap row $table {lmap value $row {expr {$value * $scale}}}
        }]
        dict set capacitance $data {rise 2.1e-15 fall 2.2e-15}
        set scale [expr {$scale + 0.1}]
    }
    dict set results delay $delay
    dict set results capacitance $capacitance
    dict set cell results $results
    return $cell
}

proc column_library {} {
    set corner [dict create name tt process tt vdd 1.80 temp 27]
    return [liberty_writer::library small__tt_027C_1v80 $corner [list [small_cell] [column_cell]]]
}

proc small_library {} {
    set corner [dict create name tt process tt vdd 1.80 temp 27]
    return [liberty_writer::library small__tt_027C_1v80 $corner [list [small_cell]]]
}

# =============================================================================
# Tables and numbers
# =============================================================================

test table-one-index {a one-index table} -body {
    liberty_writer::table 0 rise_power energy_2 {0.01 0.1} {1 2}
} -result "rise_power (\"energy_2\") \{\n    index_1 (\"0.01, 0.1\");\n    values (\"1, 2\");\n\}"

test table-short-row {a row one value short fails} -body {
    liberty_writer::table 0 cell_rise delay_2x2 {0.01 0.1} {{1 2} {3}} {0.001 0.01}
} -returnCodes error -result {cell_rise has a row of 1 values for 2 index_2 values}

test table-missing-row {a table one row short fails} -body {
    liberty_writer::table 0 cell_rise delay_2x2 {0.01 0.1} {{1 2}} {0.001 0.01}
} -returnCodes error -result {cell_rise has 1 rows for 2 index_1 values}

test table-one-index-short {a one-index table one value short fails} -body {
    liberty_writer::table 0 rise_power energy_2 {0.01 0.1} {1}
} -returnCodes error -result {rise_power has 1 values for 2 index_1 values}

test number-negative-zero {a negative zero is written as 0} -body {
    liberty_writer::number -0.0
} -result 0

test number-garbled {a value that is no number fails} -body {
    liberty_writer::number 1.2e-10x
} -returnCodes error -result {not a number: "1.2e-10x"}

test when-state {a state tag becomes its condition} -body {
    liberty_writer::when clk0_d1_q0
} -result {!CLK&D&!Q}

test when-garbled {an unknown state tag fails} -body {
    liberty_writer::when clk2_d1_q0
} -returnCodes error -result {unknown state tag "clk2_d1_q0"}

test when-column {a column's condition names every bit} -body {
    liberty_writer::when clk1_d0_q1 CLK {D[0] D[1]} {Q[0] Q[1]}
} -result {CLK&!D[0]&!D[1]&Q[0]&Q[1]}

test bus-name {pins in bit order make a bus} -body {
    liberty_writer::bus_name {D[0] D[1] D[2] D[3]}
} -result D

test bus-order {pins out of bit order fail} -body {
    liberty_writer::bus_name {D[0] D[2] D[1] D[3]}
} -returnCodes error -result {pin D[2] is out of bit order}

test bus-mixed {pins of two buses fail} -body {
    liberty_writer::bus_name {D[0] Q[1]}
} -returnCodes error -result {pin Q[1] is not a bit of bus D}

test bus-plain {a plain pin is no bus bit} -body {
    liberty_writer::bus_name {D[0] D}
} -returnCodes error -result {pin D is no bus bit}

test capacitance-rise-greater {the greater edge sets the capacitance, rise first} -body {
    lindex [liberty_writer::pin_capacitance {rise 3e-15 fall 2e-15}] 0
} -match glob -result {*capacitance : 0.003;}

test capacitance-fall-greater {the greater edge sets the capacitance, fall first} -body {
    lindex [liberty_writer::pin_capacitance {rise 2e-15 fall 3e-15}] 0
} -match glob -result {*capacitance : 0.003;}

# =============================================================================
# Library
# =============================================================================

test library-reads-back {the written library reads back with its values} -body {
    set path [makeFile [small_library] small.lib]
    set library [liberty::read $path]
    set cell [liberty::find_cell $library ir_dffp_c2mos_1]
    set pin [liberty::find_pin $cell Q]
    set timing [lindex [liberty::find_timing $pin CLK rising_edge] 0]
    set table [liberty::read_table $timing cell_fall]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values]
} -result {{0.01 0.1} {0.001 0.01} {{0.15 0.25} {0.35 0.45}}}

test library-leakage {leakage in nW, with the mean of the states} -body {
    set text [small_library]
    list [regexp {when : "!CLK&!D&!Q";\s+value : 0.1;} $text] \
         [regexp {cell_leakage_power : 0.45;} $text]
} -result {1 1}

test library-constraints {setup and hold in ns against the clock} -body {
    set path [makeFile [small_library] small.lib]
    set library [liberty::read $path]
    set pin [liberty::find_pin [liberty::find_cell $library ir_dffp_c2mos_1] D]
    set timing [lindex [liberty::find_timing $pin CLK hold_rising] 0]
    dict get [liberty::read_table $timing rise_constraint] values
} -result {{-0.04 -0.13} {0.005 -0.06}}

# Rise and fall energies differ in every pin, so that a swap shows.
test library-input-power {each input pin's rise and fall power in pJ from its own edge} -body {
    set path [makeFile [small_library] small.lib]
    set cell [liberty::find_cell [liberty::read $path] ir_dffp_c2mos_1]
    set result {}
    foreach name {CLK D} {
        set pin [liberty::find_pin $cell $name]
        set powers [lmap group [dict get $pin groups] {
            if {[dict get $group type] ne "internal_power"} continue
            set group
        }]
        set power [liberty::only $powers internal_power "pin $name"]
        foreach table {rise_power fall_power} {
            lappend result $name $table [dict get [liberty::read_table $power $table] values]
        }
    }
    set result
} -result {CLK rise_power {-0.002 -0.003} CLK fall_power {0.025 0.024} D rise_power {0.016 0.015} D fall_power {0.023 0.022}}

test library-data-power-when {data energy is stated for the low clock, clock energy for every state} -body {
    set text [small_library]
    list [regexp {pin \("D"\) \{[^\}]*internal_power \(\) \{\s+when : "!CLK";\s+rise_power} $text] \
        [regexp {pin \("CLK"\) \{[^\}]*internal_power \(\) \{\s+rise_power} $text] \
        [regexp -all {when : "!CLK";\s+rise_power} [column_library]]
} -result {1 1 5}

test library-indices-differ {cells with other table indices fail} -body {
    set first [small_cell]
    set second [small_cell]
    dict set second plan loads {1e-15 2e-14}
    set corner [dict create name tt process tt vdd 1.80 temp 27]
    liberty_writer::library small $corner [list $first $second]
} -returnCodes error -result {cells of one library must share their table indices (loads)}

test library-missing-results {a cell without a result group fails} -body {
    set cell [small_cell]
    dict unset cell results constraint
    set corner [dict create name tt process tt vdd 1.80 temp 27]
    liberty_writer::library small $corner [list $cell]
} -returnCodes error -match glob -result {*constraint*}

test column-bus-groups {a column has a bus type, an ff_bank and two buses} -body {
    set text [column_library]
    list [regexp {type \(bus_4\) \{[^\}]*bit_width : 4;[^\}]*bit_from : 3;} $text] \
        [regexp {ff_bank \("IQ", "IQN", 4\) \{\s+clocked_on : "CLK";\s+next_state : "D";} $text] \
        [regexp {bus \("D"\) \{\s+bus_type : bus_4;\s+direction : input;\s+pin \("D\[0\]"\)} $text] \
        [regexp {bus \("Q"\) \{\s+bus_type : bus_4;\s+direction : output;\s+function : "IQ";} $text]
} -result {1 1 1 1}

test column-one-type {a one-bit cell adds no bus type} -body {
    regexp {type \(} [small_library]
} -result 0

test column-own-delays {each output carries its own delay table} -body {
    set text [column_library]
    set start [string first {pin ("Q[3]")} $text]
    regexp {cell_fall \("delay_2x2"\) \{[^\}]*values \("([^"]*)"} [string range $text $start end] -> row
    set row
} -result {0.195, 0.325}

test column-leakage-when {column leakage states name every bit} -body {
    regexp {when : "CLK&D\[0\]&D\[1\]&D\[2\]&D\[3\]&Q\[0\]&Q\[1\]&Q\[2\]&Q\[3\]";} [column_library]
} -result 1

test column-sta-reads {OpenSTA reads the column's buses and arcs} -body {
    set path [makeFile [column_library] column.lib]
    set script [makeFile [join [list \
        "read_liberty $path" \
        {puts "pins [llength [get_lib_pins ir_col4_c2mos/D\[*]]]"} \
        "report_lib_cell ir_col4_c2mos" exit] \n] column_sta.tcl]
    set output [exec sta -no_init -exit $script 2>@1]
    list [regexp {pins (\d+)} $output -> count] $count [regexp {CLK -> Q\[3\]} $output] \
        [regexp {CLK -> D\[2\]\s+setup} $output] [regexp -nocase {warning|error} $output]
} -result {1 4 1 1 0}

cleanupTests
