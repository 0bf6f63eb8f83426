#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# datasheet.tcl   datasheet figures of the baseline and dfxtp_1
# -----------------------------------------------------------------------------

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable command "tclsh benches/datasheet.tcl"
    variable limits signoff/retention.limits.toml
    variable work build/datasheet
    variable csv_path doc/datasheet_bench.csv
    variable rst_path doc/datasheet_bench.rst

    variable baseline  ir_dffp_c2mos_1
    variable reference sky130_fd_sc_hd__dfxtp_1
    variable load_cell sky130_fd_sc_hd__nand2_1
    variable budget        1.5
    variable budget_corner tt

    variable kinds {setup_rise setup_fall hold_rise hold_fall delay}

    # quantity, CSV column and scale from SI
    variable quantities {
        clock_to_q_rise  clock_to_q_rise_ps  1e12
        clock_to_q_fall  clock_to_q_fall_ps  1e12
        setup_rise       setup_rise_ps       1e12
        setup_fall       setup_fall_ps       1e12
        hold_rise        hold_rise_ps        1e12
        hold_fall        hold_fall_ps        1e12
        leakage          leakage_pw          1e12
    }

    # columns that can only be positive
    variable positive {clock_to_q_rise_ps clock_to_q_fall_ps leakage_pw}
}

source [file join $datasheet::root char char.tcl]

namespace eval datasheet {
    # One point per deck: 100 ps on CLK and D, one nand2_1 input on Q.
    variable plan [dict merge $char::plan {
        slews           {1e-10}
        loads           {0}
        load            {kind nand2}
        clock_slews     {1e-10}
        data_slews      {1e-10}
        settled_slew    1e-10
        constraint_load {kind nand2}
    }]
}

# =============================================================================
# Jobs
# =============================================================================

proc datasheet::netlists {name} {
    variable load_cell
    return [list [char::netlist $name] [char::netlist $load_cell]]
}

proc datasheet::jobs {name corner_name corner plan} {
    variable work
    variable kinds
    return [char::jobs $work $name $corner_name $corner [netlists $name] $plan $kinds]
}

# One leakage deck for both cells at a corner
proc datasheet::leakage_job {names corner_name corner} {
    variable work
    return [char::leakage_job $work $names $corner_name $corner [lmap name $names {char::netlist $name}]]
}

# =============================================================================
# Results
# =============================================================================

# Figures of one cell at one corner in s and W, from the checked logs.
proc datasheet::results {name corner_name corner logs plan} {
    set key $name/$corner_name
    set vdd [dict get $corner vdd]
    foreach index {slews loads clock_slews data_slews} {
        if {[llength [dict get $plan $index]] != 1} {
            error "plan gives [llength [dict get $plan $index]] $index, the datasheet takes one"
        }
    }
    set result [dict create]

    # clock to Q
    set values [char::delay_values $logs $key $vdd $plan]
    foreach {group quantity} {cell_rise clock_to_q_rise cell_fall clock_to_q_fall} {
        set delay [measure::number $values ${group}_0_0]
        if {$delay <= 0} {
            error "$key: $group is $delay s, not a delay"
        }
        dict set result $quantity $delay
    }

    # setup and hold
    dict for {kind table} [char::constraint_tables $logs $key $plan] {
        dict set result $kind [lindex $table 0 0]
    }

    # leakage, mean of every state
    dict set result leakage [measure::mean [dict values [char::leakage_states $logs $key $vdd]]]
    return $result
}

# Greater clock-to-Q of a cell over that of the cell it is held against.
proc datasheet::ratio {cell against} {
    foreach row [list $cell $against] {
        foreach key {clock_to_q_rise clock_to_q_fall} {
            set value [expr {[dict exists $row $key] ? [dict get $row $key] : ""}]
            if {![string is double -strict $value] || !($value > 0)} {
                error "$key is \"$value\", not a delay"
            }
        }
    }
    set own [measure::greatest [list [dict get $cell clock_to_q_rise] [dict get $cell clock_to_q_fall]]]
    set other [measure::greatest [list [dict get $against clock_to_q_rise] [dict get $against clock_to_q_fall]]]
    return [expr {double($own) / $other}]
}

# =============================================================================
# Result table
# =============================================================================

proc datasheet::header {} {
    variable quantities
    set columns {cell corner}
    foreach {quantity column scale} $quantities {
        lappend columns $column
    }
    return $columns
}

# Rows in CSV units, one for each cell and corner in the order given.
proc datasheet::rows {figures cells corner_names} {
    variable quantities
    set rows {}
    foreach name $cells {
        foreach corner_name $corner_names {
            set row [list $name $corner_name]
            foreach {quantity column scale} $quantities {
                if {![dict exists $figures $name $corner_name $quantity]} {
                    error "no $quantity for $name at $corner_name"
                }
                set value [dict get $figures $name $corner_name $quantity]
                if {![string is double -strict $value]} {
                    error "$quantity for $name at $corner_name is \"$value\""
                }
                lappend row [format %.1f [expr {$value * $scale}]]
            }
            lappend rows $row
        }
    }
    check_rows $rows
    return $rows
}

proc datasheet::check_rows {rows} {
    variable positive
    set header [header]
    set seen {}
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "row \"[join $row ,]\" has [llength $row] fields, not [llength $header]"
        }
        lassign $row name corner_name
        if {![regexp {^\w+$} $name] || ![regexp {^\w+$} $corner_name]} {
            error "row \"[join $row ,]\" has no cell and corner"
        }
        if {"$name $corner_name" in $seen} {
            error "$name at $corner_name is given twice"
        }
        lappend seen "$name $corner_name"
        foreach column [lrange $header 2 end] value [lrange $row 2 end] {
            if {![string is double -strict $value] || !(abs($value) < Inf)} {
                error "$column of $name at $corner_name is \"$value\", not a number"
            }
            if {$column in $positive && !($value > 0)} {
                error "$column of $name at $corner_name is $value, not positive"
            }
        }
    }
}

proc datasheet::csv {run rows} {
    variable command
    check_rows $rows
    return [report::csv $command $run [header] $rows]
}

# The run and the rows of a result table, keyed by cell and corner.
proc datasheet::read_csv {path} {
    set csv [report::read_csv $path "result table" [header]]
    set run [dict get $csv run]
    if {$run eq ""} {
        error "$path does not name its run"
    }
    set rows [lmap {number fields} [dict get $csv rows] {set fields}]
    try {
        check_rows $rows
    } on error {message} {
        error "$path: $message"
    }

    set table [dict create]
    foreach row $rows {
        set entry [dict create]
        foreach column [lrange [header] 2 end] value [lrange $row 2 end] {
            dict set entry $column $value
        }
        dict set table [lindex $row 0] [lindex $row 1] $entry
    }
    return [dict create run $run path $path rows $table]
}

# One figure of a read table, in CSV units.
proc datasheet::entry {table name corner_name column} {
    set path [dict get $table path]
    if {![dict exists $table rows $name $corner_name]} {
        error "$path has no row for $name at $corner_name"
    }
    set row [dict get $table rows $name $corner_name]
    if {![dict exists $row $column]} {
        error "$path has no column $column"
    }
    return [dict get $row $column]
}

# =============================================================================
# Document
# =============================================================================

# items as an English list, the last one joined by "and"
proc datasheet::listed {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc datasheet::rst {run rows corners} {
    variable command
    variable limits
    variable baseline
    variable reference
    variable load_cell
    variable budget
    variable budget_corner
    variable plan

    check_rows $rows
    set table [dict create]
    foreach row $rows {
        dict set table [lindex $row 0] [lindex $row 1] [lrange $row 2 end]
    }
    set cells [dict keys $table]
    foreach name [list $baseline $reference] {
        if {$name ni $cells} {
            error "no rows for $name"
        }
    }
    dict for {name by_corner} $table {
        if {[lsort [dict keys $by_corner]] ne [lsort [dict keys $corners]]} {
            error "$name has rows for [dict keys $by_corner], not every corner"
        }
    }
    set held {}
    dict for {pin level} [dict get [cells::get $baseline] held] {
        lappend held "$pin [expr {$level ? "high" : "low"}]"
    }
    set clock_ps [format %g [expr {[lindex [dict get $plan clock_slews] 0] * 1e12}]]
    set data_ps [format %g [expr {[lindex [dict get $plan data_slews] 0] * 1e12}]]
    set slew_ps [format %g [expr {[lindex [dict get $plan slews] 0] * 1e12}]]
    if {$clock_ps != $slew_ps || $data_ps != $slew_ps} {
        error "plan drives the delay deck at $slew_ps ps and the searches at $clock_ps and $data_ps ps"
    }

    set lines [report::title $command $run "Datasheet bench"]
    lappend lines "" {*}[report::wrap "
        The baseline slice $baseline and the kit's $reference are measured on
        the same decks, which the characteriser writes from its templates, and
        on the netlists that signoff extract gives for each cell. Every figure
        is taken at one point, with $slew_ps ps transitions on CLK and D and one
        $load_cell input on Q."]

    # conditions
    lappend lines {*}[report::heading "1 Conditions"]
    lappend lines {*}[report::wrap "
        Each corner takes its models, supply and temperature from the locked
        limits file $limits. The inputs are straight ramps whose 20 to 80% time is the
        transition given, and delays and offsets are taken between 50% points.
        The load is input A of one $load_cell with input B high. The held
        inputs of the baseline are [listed $held]."] ""
    lappend lines "Table 1 gives the conditions." ""
    set conditions {}
    dict for {corner_name corner} $corners {
        lappend conditions [list "Corner $corner_name" \
            "[dict get $corner process] models, [format %.2f [dict get $corner vdd]] V, [dict get $corner temp] C"]
    }
    lappend conditions \
        [list "CLK transition" "$clock_ps ps"] \
        [list "D transition" "$data_ps ps"] \
        [list "Load on Q" "$load_cell, input A"] \
        [list "Setup and hold resolution" "[format %g [expr {[dict get $plan tolerance] * 1e12}]] ps"] \
        [list "Setup and hold search range" "+/- [format %g [expr {[dict get $plan bracket] * 1e12}]] ps"] \
        [list "Leakage states" "8 (CLK, D and stored value)"] \
        [list "Leakage gmin" "1e-18 S"]
    lappend lines {*}[report::table "Table 1. Bench conditions" {Condition Value} $conditions]

    lappend lines "" {*}[report::wrap "
        Clock-to-Q is taken from the rising CLK edge to Q, for Q rising and
        for Q falling. A setup or hold time is the offset between the 50%
        points of D and of the rising CLK edge, counted before the edge for
        setup and after it for hold, so a negative hold allows D to change
        before the edge. It is found by bisection as the least offset at which
        Q still takes the new value with a clock-to-Q of at most 1.1 times the
        one at the far end of the search. Rise and fall name the edge of D. The
        leakage is the mean supply power over the eight states at an operating
        point, and the level of Q shows that each state was kept."]
    lappend lines "" {*}[report::wrap "
        Note that the kit's Liberty leakage of $reference must never be used as
        a reference. Its leakage here comes from the same deck as the
        baseline's."]

    # results
    lappend lines {*}[report::heading "2 Results"]
    lappend lines {*}[report::wrap "Table 2 gives both cells at both corners, from
        the run of $run."] ""
    set header {Quantity Unit}
    set order {}
    foreach name [list $baseline $reference] {
        dict for {corner_name corner} $corners {
            lappend header "$name $corner_name"
            lappend order $name $corner_name
        }
    }
    set labels {
        {Clock-to-Q, Q rising}  ps
        {Clock-to-Q, Q falling} ps
        {Setup, D rising}       ps
        {Setup, D falling}      ps
        {Hold, D rising}        ps
        {Hold, D falling}       ps
        {Average leakage}       pW
    }
    set body {}
    set index 0
    foreach {label unit} $labels {
        set row [list $label $unit]
        foreach {name corner_name} $order {
            lappend row [lindex [dict get $table $name $corner_name] $index]
        }
        lappend body $row
        incr index
    }
    lappend lines {*}[report::table "Table 2. Datasheet figures" $header $body]

    # budget
    set figures [dict create]
    foreach name [list $baseline $reference] {
        set values [dict get $table $name $budget_corner]
        dict set figures $name [dict create \
            clock_to_q_rise [lindex $values 0] clock_to_q_fall [lindex $values 1]]
    }
    set greater [lmap name [list $baseline $reference] {
        measure::greatest [dict values [dict get $figures $name]]
    }]
    set ratio [ratio [dict get $figures $baseline] [dict get $figures $reference]]
    lappend lines {*}[report::heading "3 Clock-to-Q budget"]
    lappend lines {*}[report::wrap "
        The budget holds each retaining variant to at most $budget times the
        clock-to-Q of $reference on this bench at $budget_corner, each taken as
        the greater of rise and fall. Table 3 gives the baseline's ratio."] ""
    lappend lines {*}[report::table "Table 3. Clock-to-Q at $budget_corner against $reference" \
        {Quantity Value} [list \
            [list "$baseline, greater of rise and fall" "[lindex $greater 0] ps"] \
            [list "$reference, greater of rise and fall" "[lindex $greater 1] ps"] \
            [list "Ratio" [format %.3f $ratio]] \
            [list "Budget of a retaining variant" "at most $budget"]]]

    # run
    lappend lines {*}[report::heading "4 Run"]
    lappend lines {*}[report::wrap "
        The figures come from the run of $run, made with ``$command`` from the
        repository's root. It runs every deck of both cells at both corners in
        one pool of ngspice processes ($bench::jobs unless ``-jobs N`` is
        given), in run folders under build/datasheet/, and writes
        doc/datasheet_bench.csv and
        this file. Any failed run, problem line, missing or garbled value,
        unbracketed or unconverged search, lost leakage state or wrong
        temperature stops it without writing either."]
    lappend lines "" {*}[report::wrap "
        tests/datasheet.test compares the baseline's $budget_corner figures in
        doc/datasheet_bench.csv with lib/iron_retain__tt_027C_1v80.lib."]
    return [join $lines \n]\n
}

# =============================================================================
# Run
# =============================================================================

proc datasheet::main {arguments} {
    variable root
    variable limits
    variable baseline
    variable reference
    variable budget_corner
    variable plan
    variable csv_path
    variable rst_path

    set size [bench::pool_size $arguments]
    cd $root
    set program [ngspice::program]
    set run [bench::run_name $program]
    set corners [corners::read $limits]
    if {![dict exists $corners $budget_corner]} {
        error "$limits has no corner $budget_corner"
    }
    set cells [list $baseline $reference]

    set jobs {}
    dict for {corner_name corner} $corners {
        foreach name $cells {
            lappend jobs {*}[jobs $name $corner_name $corner $plan]
        }
        lappend jobs [leakage_job $cells $corner_name $corner]
    }
    set jobs [char::ordered $jobs]

    puts "running [llength $jobs] ngspice sessions and decks, $size at a time"
    set start [clock seconds]
    set logs [char::run $jobs $size $corners]
    set elapsed [expr {[clock seconds] - $start}]

    set figures [dict create]
    dict for {corner_name corner} $corners {
        foreach name $cells {
            dict set figures $name $corner_name [results $name $corner_name $corner $logs $plan]
        }
    }
    set rows [rows $figures $cells [dict keys $corners]]
    set csv [csv $run $rows]
    set rst [rst $run $rows $corners]
    report::write [file join $root $csv_path] $csv
    report::write [file join $root $rst_path] $rst

    set ratio [ratio [dict get $figures $baseline $budget_corner] [dict get $figures $reference $budget_corner]]
    puts [format "clock-to-Q of %s over %s at %s: %.3f" $baseline $reference $budget_corner $ratio]
    puts "decks ran in $elapsed s"
    puts "wrote $csv_path and $rst_path"
}

bench::command_line [info script] datasheet::main
