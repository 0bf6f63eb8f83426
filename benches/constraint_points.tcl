#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# constraint_points.tcl   setup and hold off the table entries
# -----------------------------------------------------------------------------

namespace eval constraint_points {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable command "tclsh benches/constraint_points.tcl"
    variable limits signoff/retention.limits.toml
    variable work build/constraint_points
    variable csv_path doc/constraint_points.csv
    variable library_dir lib

    variable cells {ir_dffp_c2mos_1 ir_col4_c2mos}
    variable kinds {setup_rise setup_fall hold_rise hold_fall}

    # CLK and D transitions in ns, each pair taken for every kind: the ends
    # of the range, points that the tables of two entries a side read off
    # straight lines, and points between the entries of the present tables
    variable pairs {
        {0.01  0.01}
        {0.05  1.2}
        {1.2   0.05}
        {1.2   1.2}
        {0.25  0.05}
        {0.05  0.25}
        {0.25  0.25}
        {0.8   0.8}
        {0.05  0.1}
        {0.2   0.2}
        {0.32  0.7}
        {0.5   0.1}
        {0.75  0.7}
        {1.05  0.2}
    }

    # what a timer's figure may lie short of the simulated one
    variable fraction 0.05
    variable floor    2e-12

    variable columns {cell corner kind clock_ns data_ns read_ps check_ps check
                      simulated_ps short_ps allowed_ps verdict}
}

source [file join $constraint_points::root char char.tcl]
source [file join $constraint_points::root char liberty_reader.tcl]

# =============================================================================
# Limits
# =============================================================================

# Margin of a figure in s: the fraction of its size, and never under the
# floor.
proc constraint_points::margin {value} {
    variable fraction
    variable floor
    if {![string is double -strict $value]} {
        error "constraint figure \"$value\" is not a number"
    }
    return [expr {max($fraction * abs($value), $floor)}]
}

# The read figure moved by its margin to the side where the cell works,
# which is the greater offset for setup and for hold.
proc constraint_points::check_offset {read} {
    return [expr {$read + [margin $read]}]
}

# Verdict of one point from the run at the check offset and the searched
# boundary. The check works where Q ends at its good level, and for setup
# also within the degradation ratio. The table meets the point where the
# read figure lies short of the simulated one by no more than its margin.
proc constraint_points::verdict {kind read simulated good ratio limit} {
    foreach {name value} [list read $read simulated $simulated ratio $ratio limit $limit] {
        if {![string is double -strict $value]} {
            error "$name \"$value\" is not a number"
        }
    }
    if {$good ne "0" && $good ne "1"} {
        error "check result \"$good\" is not 0 or 1"
    }
    if {$good && !($ratio > 0)} {
        error "check run works with a clock-to-Q ratio of $ratio"
    }
    switch -glob -- $kind {
        setup_* {set works [expr {$good && $ratio <= $limit}]}
        hold_*  {set works $good}
        default {error "unknown constraint kind $kind"}
    }
    set short [expr {$simulated - $read}]
    set allowed [margin $simulated]
    set meets [expr {$short <= $allowed}]
    return [dict create check [expr {$works ? "works" : "fails"}] short $short allowed $allowed \
        verdict [expr {$works && $meets ? "meets" : "misses"}]]
}

# =============================================================================
# Liberty
# =============================================================================

proc constraint_points::library_path {corner} {
    variable library_dir
    return [file join $library_dir ${char::library_name}__[corners::label $corner].lib]
}

# The constraint table of a kind on the cell's first data pin, with CLK
# transition on index_1 and D transition on index_2.
proc constraint_points::table {library name kind} {
    set cell [liberty::find_cell $library $name]
    set data [lindex [dict get [cells::get $name] data] 0]
    set pin [liberty::find_pin $cell $data]
    lassign [split $kind _] check edge
    set timing [liberty::only [liberty::find_timing $pin [dict get [cells::get $name] clock] ${check}_rising] \
        "${check}_rising timing group" "pin $data of $name"]
    set table [liberty::read_table $timing ${edge}_constraint]
    liberty::check_axes $library $table {variable_1 related_pin_transition variable_2 constrained_pin_transition}
    return $table
}

# Figure in s that a timer reads at CLK and D transitions in s.
proc constraint_points::read_figure {library name kind clock data} {
    return [expr {[liberty::extrapolate [table $library $name $kind] [expr {$clock * 1e9}] \
        [expr {$data * 1e9}]] * 1e-9}]
}

# =============================================================================
# Jobs
# =============================================================================

# Every kind at every pair, with the figure read from the library.
proc constraint_points::points {library name} {
    variable kinds
    variable pairs
    set points {}
    foreach kind $kinds {
        foreach pair $pairs {
            lassign $pair clock data
            set clock [expr {$clock * 1e-9}]
            set data [expr {$data * 1e-9}]
            set read [read_figure $library $name $kind $clock $data]
            lappend points [dict create kind $kind clock $clock data $data read $read \
                check [check_offset $read]]
        }
    }
    return $points
}

# One session of a cell at a corner, in the run folder CELL/CORNER. A column
# whose slice is run too waits for it and searches from its figures.
proc constraint_points::job {name corner_name corner points names} {
    variable work
    set cell [cells::get $name]
    set folder [bench::folder [file join $work $name $corner_name]]
    report::write [file join $folder deck.sp] \
        [decks::bench $name $cell $corner [list [char::netlist $name]] $char::plan]
    set seeds {}
    if {[dict exists $cell bit] && [dict get $cell bit] in $names} {
        set bit [dict get $cell bit]
        set seeds [dict create points [file normalize [file join $work $bit $corner_name points.log]]]
    }
    report::write [file join $folder job.tcl] [dict create cell $name corner $corner plan $char::plan \
        kinds points deck deck.sp program [ngspice::program] points $points seeds $seeds]
    set job [dict create name $name/$corner_name/points folder $folder \
        command [list [info nameofexecutable] $char::session job.tcl] log worker.log \
        logs [list [list $name/$corner_name/points points.log {}]] \
        bits [llength [dict get $cell data]]]
    if {[dict size $seeds] > 0} {
        dict set job after [list $bit/$corner_name/points]
    }
    return $job
}

# =============================================================================
# Results
# =============================================================================

# One row of the result table for each point, in CSV units.
proc constraint_points::rows {name corner_name points text} {
    set names {}
    for {set number 0} {$number < [llength $points]} {incr number} {
        foreach field {value good ratio} {
            lappend names point_${number}_$field
        }
    }
    set values [ngspice::values $text $names]
    set rows {}
    set number 0
    foreach point $points {
        set simulated [dict get $values point_${number}_value]
        set verdict [verdict [dict get $point kind] [dict get $point read] $simulated \
            [expr {int([dict get $values point_${number}_good])}] \
            [dict get $values point_${number}_ratio] [dict get $char::plan ratio]]
        lappend rows [list $name $corner_name [dict get $point kind] \
            [format %g [expr {[dict get $point clock] * 1e9}]] \
            [format %g [expr {[dict get $point data] * 1e9}]] \
            [format %.1f [expr {[dict get $point read] * 1e12}]] \
            [format %.1f [expr {[dict get $point check] * 1e12}]] \
            [dict get $verdict check] \
            [format %.1f [expr {$simulated * 1e12}]] \
            [format %.1f [expr {[dict get $verdict short] * 1e12}]] \
            [format %.1f [expr {[dict get $verdict allowed] * 1e12}]] \
            [dict get $verdict verdict]]
        incr number
    }
    return $rows
}

proc constraint_points::misses {rows} {
    variable columns
    set at [lsearch -exact $columns verdict]
    return [lmap row $rows {expr {[lindex $row $at] eq "meets" ? [continue] : $row}}]
}

# =============================================================================
# Run
# =============================================================================

proc constraint_points::main {arguments} {
    variable root
    variable limits
    variable cells
    variable columns
    variable command
    variable csv_path
    variable library_dir

    lassign [bench::take_option $arguments -lib folder $library_dir] library_dir rest
    set size [bench::pool_size $rest]
    cd $root
    set program [ngspice::program]
    set run [bench::run_name $program]
    set corners [corners::read $limits]

    set jobs {}
    set planned [dict create]
    dict for {corner_name corner} $corners {
        set library [liberty::read [library_path $corner]]
        foreach name $cells {
            set points [points $library $name]
            dict set planned $name $corner_name $points
            lappend jobs [job $name $corner_name $corner $points $cells]
        }
    }
    set jobs [char::ordered $jobs]

    puts "running [llength $jobs] ngspice sessions, $size at a time"
    set start [clock seconds]
    set logs [char::run $jobs $size $corners]
    set elapsed [expr {[clock seconds] - $start}]

    set rows {}
    dict for {corner_name corner} $corners {
        foreach name $cells {
            lappend rows {*}[rows $name $corner_name [dict get $planned $name $corner_name] \
                [dict get $logs $name/$corner_name/points]]
        }
    }
    report::write [file join $root $csv_path] [report::csv $command $run $columns $rows]
    puts "sessions ran in $elapsed s"
    puts "wrote $csv_path"

    set missed [misses $rows]
    foreach row $missed {
        puts [join $row ,]
    }
    if {[llength $missed] > 0} {
        error "[llength $missed] of [llength $rows] points miss"
    }
    puts "all [llength $rows] points meet"
}

bench::command_line [info script] constraint_points::main
