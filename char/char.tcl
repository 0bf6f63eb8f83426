#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# char.tcl   characterises flip-flop slices and writes Liberty
# -----------------------------------------------------------------------------

foreach part {ngspice corners cells decks measure liberty bench report} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval char {
    # Table indices in s and F. The constraint indices span the same
    # transitions as the delay tables, and their CLK entries are close,
    # because hold with D rising bends over the whole CLK range, and a timer
    # reads the tables along straight lines. A constraint run holds its first
    # clock pulse for capture, waits gap before the tested edge and ends
    # settle after it. The searches start from the nearest point already
    # found and stop within the tolerance, and every run counts against the
    # limit.
    variable plan [dict create \
        slews           {1e-11 4e-11 1.2e-10 4e-10 1.2e-9} \
        loads           {5e-16 2e-15 6e-15 1.5e-14 4e-14} \
        phase           3e-9 \
        capture         1e-9 \
        gap             1.5e-9 \
        step            1e-11 \
        load            {kind capacitor value 2e-15} \
        clock_slews     {1e-11 3e-11 8e-11 1.5e-10 2.5e-10 4e-10 6e-10 9e-10 1.2e-9} \
        data_slews      {1e-11 3.5e-10 1.2e-9} \
        settled_slew    5e-11 \
        constraint_load {kind capacitor value 2e-15} \
        limit           20 \
        tolerance       1e-12 \
        ratio           1.1 \
        bracket         1.5e-9 \
        span            2.5e-10 \
        first_step      5e-11 \
        neighbour_step  2e-11 \
        settle          1e-9 \
        pin_slew        1e-10 \
        pin_phase       2e-9]
    variable constraints {setup_rise setup_fall hold_rise hold_fall}
    variable tables [concat delay $constraints pins]
    variable library_name iron_retain
    variable session [file join [file dirname [file normalize [info script]]] session.tcl]
}

# =============================================================================
# Jobs
# =============================================================================

proc char::netlist {cell} {
    set path [file join build extracted $cell.spice]
    if {![file readable $path]} {
        error "no extracted netlist for $cell at $path (run signoff extract first)"
    }
    return $path
}

# The session of one cell at one corner, which keeps one ngspice for its
# delay, constraint and pin tables, in the run folder CELL/CORNER/tables
# under the work folder. Seeds map a constraint kind to the log of the same
# table of another cell, whose points start this cell's searches, and the
# session then waits for the jobs named in after. A job's logs are triples
# of the table's key, the log file and the section of the log, if any.
proc char::jobs {work name corner_name corner netlists plan {only {}} {seeds {}} {after {}}} {
    variable tables
    variable session
    if {$only eq ""} {
        set only $tables
    }
    foreach kind $only {
        if {$kind ni $tables} {
            error "unknown table kind $kind"
        }
    }
    set cell [cells::get $name]
    set session_kinds [lmap kind $tables {expr {$kind in $only ? $kind : [continue]}}]
    set folder [bench::folder [file join $work $name $corner_name tables]]
    report::write [file join $folder deck.sp] [decks::bench $name $cell $corner $netlists $plan]
    report::write [file join $folder job.tcl] [dict create cell $name corner $corner plan $plan \
        kinds $session_kinds deck deck.sp program [ngspice::program] seeds $seeds]
    set job [dict create name $name/$corner_name/tables folder $folder \
        command [list [info nameofexecutable] $session job.tcl] log worker.log \
        logs [lmap kind $session_kinds {list $name/$corner_name/$kind $kind.log {}}] \
        bits [llength [dict get $cell data]]]
    if {[llength $after] > 0} {
        dict set job after $after
    }
    return [list $job]
}

# One deck for the leakage states of the cells at one corner, in the run
# folder CELL/CORNER/leakage under the work folder, named by the first cell.
# ngspice takes more than twice as long to expand two sets of copies as one,
# so a deck holds one large cell or a few small ones.
proc char::leakage_job {work names corner_name corner netlists} {
    set first [lindex $names 0]
    set folder [bench::folder [file join $work $first $corner_name leakage]]
    report::write [file join $folder deck.sp] [decks::leakage $names $corner $netlists]
    return [dict create name $first/$corner_name/leakage folder $folder deck deck.sp \
        logs [lmap name $names {list $name/$corner_name/leakage ngspice.log $name}] \
        bits [llength [dict get [cells::get $first] data]]]
}

# Table sessions before leakage decks, and wider cells first, so that the
# longest runs start early.
proc char::ordered {jobs} {
    set ranked {}
    foreach job $jobs {
        foreach key {name logs folder} {
            if {![dict exists $job $key]} {
                error "job \"[expr {[dict exists $job name] ? [dict get $job name] : $job}]\" has no $key"
            }
        }
        set session [dict exists $job command]
        set bits [expr {[dict exists $job bits] ? [dict get $job bits] : 1}]
        lappend ranked [list [expr {$session ? 0 : 1}] [expr {-$bits}] $job]
    }
    return [lmap entry [lsort -integer -index 0 [lsort -integer -index 1 $ranked]] {
        lindex $entry 2
    }]
}

# Runs the jobs and reads each table's log. Any job that did not exit
# cleanly, any log that reports a problem, and any analysis at another
# temperature stops the build.
proc char::run {jobs size corners {program {}}} {
    bench::check $jobs [ngspice::pool $jobs $size $program]

    set logs [dict create]
    foreach job $jobs {
        set texts [dict create]
        foreach entry [dict get $job logs] {
            lassign $entry key file section
            lassign [split $key /] cell corner_name kind
            set log [file join [dict get $job folder] $file]
            if {![dict exists $texts $file]} {
                try {
                    set text [ngspice::clean_log $log]
                } on error {message} {
                    error "$key: $message"
                }
                # a session runs as many analyses as its searches need
                set seen [ngspice::temperatures $text]
                if {[llength $seen] == 0} {
                    error "$key: $log shows no analysis"
                }
                try {
                    bench::check_temperatures $log $seen \
                        [lrepeat [llength $seen] [dict get $corners $corner_name temp]]
                } on error {message} {
                    error "$key: $message"
                }
                dict set texts $file $text
            }
            set text [dict get $texts $file]
            if {$section ne ""} {
                try {
                    set text [decks::section $text $section]
                } on error {message} {
                    error "$key: $message in $log"
                }
            }
            dict set logs $key $text
        }
    }
    return $logs
}

proc char::printed {text names} {
    return [ngspice::values $text $names]
}

# =============================================================================
# Results
# =============================================================================

proc char::names {prefixes rows columns} {
    set names {}
    foreach prefix $prefixes {
        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                lappend names ${prefix}_${i}_$j
            }
        }
    }
    return $names
}

proc char::log {logs key kind} {
    if {![dict exists $logs $key/$kind]} {
        error "no $kind log for $key"
    }
    return [dict get $logs $key/$kind]
}

# Delay tables of every output and event energies, after checking that
# every output settled in every window of every run.
proc char::delay_values {logs key vdd plan {outputs {{}}}} {
    set rows [llength [dict get $plan slews]]
    set columns [llength [dict get $plan loads]]
    set prefixes {}
    foreach output $outputs {
        foreach group {cell_rise rise_transition cell_fall fall_transition
                       settle_zero settle_rise settle_hold settle_fall} {
            lappend prefixes $group$output
        }
    }
    lappend prefixes energy_q_rise energy_q_fall window_q_rise window_q_fall
    set first {}
    foreach event {d_rise clk_fall clk_rise d_fall} {
        lappend first energy_$event window_$event
    }
    set values [printed [log $logs $key delay] [concat [names $prefixes $rows $columns] [names $first $rows 1]]]
    measure::settled $values $rows $columns $vdd $outputs
    return $values
}

proc char::constraint_tables {logs key plan {outputs {{}}}} {
    variable constraints
    set rows [llength [dict get $plan clock_slews]]
    set columns [llength [dict get $plan data_slews]]
    set tables [dict create]
    foreach kind $constraints {
        set suffixes {{} _width _steps _high_works _low_fails}
        foreach output $outputs {
            lappend suffixes _reference$output
        }
        set kind_names [names [lmap suffix $suffixes {string cat $kind $suffix}] $rows $columns]
        set values [printed [log $logs $key $kind] $kind_names]
        dict set tables $kind [measure::constraint_table $values $kind \
            $rows $columns [dict get $plan limit] [dict get $plan tolerance]]
    }
    return $tables
}

# Leakage power of every state in W
proc char::leakage_states {logs key vdd {outputs {{}}}} {
    set states [decks::states]
    set tags [lmap state $states {decks::state_tag {*}$state}]
    set wanted [lmap tag $tags {string cat leakage_ $tag}]
    foreach output $outputs {
        lappend wanted {*}[lmap tag $tags {string cat level${output}_ $tag}]
    }
    set values [printed [log $logs $key leakage] $wanted]
    return [measure::leakage $values $states $vdd $outputs]
}

# A column's bits switch together, so its data and output energies are the
# run's energies shared equally among the bits, and its clock energy is the
# whole column's.
proc char::results {name corner_name corner logs plan} {
    set cell [cells::get $name]
    set vdd [dict get $corner vdd]
    set key $name/$corner_name
    set rows [llength [dict get $plan slews]]
    set columns [llength [dict get $plan loads]]
    set outputs [cells::suffixes $cell]
    set bits [llength $outputs]

    set values [delay_values $logs $key $vdd $plan $outputs]
    set delay [dict create]
    foreach pin [dict get $cell output] output $outputs {
        foreach group {cell_rise rise_transition cell_fall fall_transition} {
            dict set delay $pin $group [measure::table $values $group$output $rows $columns]
        }
    }

    set leakage [leakage_states $logs $key $vdd $outputs]
    set idle [measure::mean [dict values $leakage]]

    # energies less leakage, and the output's less its load and the clock's own
    set energy [dict create]
    foreach {event key_name} {clk_rise clock_rise clk_fall clock_fall d_rise data_rise d_fall data_fall} {
        set share [expr {[string match d_* $event] ? $bits : 1}]
        set row {}
        for {set i 0} {$i < $rows} {incr i} {
            lappend row [expr {[measure::internal \
                [measure::number $values energy_${event}_${i}_0] \
                [measure::number $values window_${event}_${i}_0] $idle] / $share}]
        }
        dict set energy $key_name $row
    }
    foreach {event key_name} {q_rise output_rise q_fall output_fall} {
        set table {}
        for {set i 0} {$i < $rows} {incr i} {
            set row {}
            set clock_energy [lindex [dict get $energy clock_rise] $i]
            for {set j 0} {$j < $columns} {incr j} {
                set load [lindex [dict get $plan loads] $j]
                set charged [expr {$event eq "q_rise" ? $bits * $load * $vdd * $vdd : 0.0}]
                set internal [measure::internal \
                    [measure::number $values energy_${event}_${i}_$j] \
                    [measure::number $values window_${event}_${i}_$j] $idle $charged]
                lappend row [expr {($internal - $clock_energy) / $bits}]
            }
            lappend table $row
        }
        dict set energy $key_name $table
    }

    set constraint [constraint_tables $logs $key $plan $outputs]

    # pin capacitance, the greater of the two clock levels for D
    set data_nodes [cells::data_nodes $cell]
    set pin_names {charge_clk_rise charge_clk_fall}
    foreach node $data_nodes {
        foreach window {rise_clk_low fall_clk_low rise_clk_high fall_clk_high} {
            lappend pin_names charge_${node}_$window
        }
    }
    foreach output $outputs {
        lappend pin_names q_low$output
    }
    set held_pins [dict keys [dict get $cell held]]
    foreach pin $held_pins {
        lappend pin_names charge_[string tolower $pin]_rise charge_[string tolower $pin]_fall
    }
    set pin_values [printed [log $logs $key pins] $pin_names]
    foreach output $outputs {
        if {![measure::at_rail [measure::number $pin_values q_low$output] 0 $vdd]} {
            error "$key: Q$output did not stay low through the pin capacitance run"
        }
    }
    set capacitance [pin_capacitances $cell $pin_values $vdd]

    return [dict create delay $delay leakage $leakage energy $energy \
        constraint $constraint capacitance $capacitance]
}

# Capacitance of every input pin and edge from the charge that its source
# gave, the greater of the two clock levels for a data pin.
proc char::pin_capacitances {cell values vdd} {
    set capacitance [dict create]
    foreach edge {rise fall} {
        foreach pin [dict get $cell data] node [cells::data_nodes $cell] {
            dict set capacitance $pin $edge [measure::greatest [list \
                [measure::capacitance [measure::number $values charge_${node}_${edge}_clk_low] $edge $vdd] \
                [measure::capacitance [measure::number $values charge_${node}_${edge}_clk_high] $edge $vdd]]]
        }
        dict set capacitance [dict get $cell clock] $edge \
            [measure::capacitance [measure::number $values charge_clk_$edge] $edge $vdd]
        foreach pin [dict keys [dict get $cell held]] {
            dict set capacitance $pin $edge \
                [measure::capacitance [measure::number $values charge_[string tolower $pin]_$edge] $edge $vdd]
        }
    }
    return $capacitance
}

# =============================================================================
# Command line
# =============================================================================

# A column's constraint searches start from the same points of its bit's
# tables, where that bit is characterised in the same run. The column's
# session then waits for the bit's, and its values depend on the bit's
# within the tolerance, so a column is characterised with its bit.
proc char::seeds {work name corner_name names} {
    variable constraints
    set cell [cells::get $name]
    if {![dict exists $cell bit] || [dict get $cell bit] ni $names} {
        return {{} {}}
    }
    set bit [dict get $cell bit]
    set folder [file normalize [file join $work $bit $corner_name tables]]
    set seeds {}
    foreach kind $constraints {
        lappend seeds $kind [file join $folder $kind.log]
    }
    return [list $seeds [list $bit/$corner_name/tables]]
}

# One line for each table of each job: the job's wall time, the table's time
# and its number of transient runs, from the sessions' own records.
proc char::profile {jobs elapsed path} {
    set lines [list "job,start_s,wall_s,table,table_s,runs"]
    set times [ngspice::times]
    foreach job $jobs {
        set name [dict get $job name]
        lassign [dict get $times $name] start finish
        set prefix [format "%s,%.1f,%.1f" $name [expr {$start / 1000.0}] [expr {($finish - $start) / 1000.0}]]
        if {[dict exists $job command]} {
            set record [ngspice::read_text [file join [dict get $job folder] profile.txt] "session profile"]
            foreach line [split [string trim $record] \n] {
                lassign $line table milliseconds runs
                lappend lines [format "%s,%s,%.1f,%d" $prefix $table [expr {$milliseconds / 1000.0}] $runs]
            }
        } else {
            lappend lines "$prefix,deck,,1"
        }
    }
    lappend lines [format "all,0.0,%.1f,,," [expr {$elapsed / 1000.0}]]
    report::write $path [join $lines \n]\n
}

proc char::usage {} {
    return "usage: char.tcl ?-jobs N? ?-limits FILE? ?-work DIR? ?-out DIR? CELL..."
}

proc char::main {arguments} {
    variable plan
    variable library_name
    set size $bench::jobs
    set limits signoff/retention.limits.toml
    set work build/char
    set out build/lib
    set names {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -jobs   {set arguments [lassign $arguments size]}
            -limits {set arguments [lassign $arguments limits]}
            -work   {set arguments [lassign $arguments work]}
            -out    {set arguments [lassign $arguments out]}
            default {
                if {[string match -* $word]} {
                    error "unknown option $word\n[usage]"
                }
                lappend names $word
            }
        }
    }
    if {[llength $names] == 0} {
        error [usage]
    }

    set corners [corners::read $limits]
    set netlists [lmap name $names {netlist $name}]
    set jobs {}
    dict for {corner_name corner} $corners {
        foreach name $names netlist $netlists {
            lassign [seeds $work $name $corner_name $names] seeds after
            lappend jobs {*}[jobs $work $name $corner_name $corner [list $netlist] $plan {} $seeds $after]
        }
        foreach name $names netlist $netlists {
            lappend jobs [leakage_job $work [list $name] $corner_name $corner [list $netlist]]
        }
    }

    set started [clock milliseconds]
    set logs [run [ordered $jobs] $size $corners]
    profile $jobs [expr {[clock milliseconds] - $started}] [file join $work profile.csv]

    dict for {corner_name corner} $corners {
        set cells {}
        foreach name $names {
            set cell [cells::get $name]
            dict set cell name $name
            dict set cell plan $plan
            dict set cell results [results $name $corner_name $corner $logs $plan]
            lappend cells $cell
        }
        set library ${library_name}__[corners::label $corner]
        report::write [file join $out $library.lib] [liberty_writer::library $library $corner $cells]
        puts "wrote [file join $out $library.lib]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char.tcl: $message"
        exit 1
    }
}
