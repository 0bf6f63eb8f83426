#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# session.tcl   tables of one cell and corner on one ngspice
# -----------------------------------------------------------------------------

foreach part {ngspice cells decks search report} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval session {
    variable constraints {setup_rise setup_fall hold_rise hold_fall}

    # the table whose first point seeds a constraint table's first point
    variable partner {setup_fall setup_rise hold_fall hold_rise}

    # the setup table whose searches give a table's settled clock-to-Q: the
    # one whose Q moves the same way
    variable settled {setup_rise setup_rise setup_fall setup_fall hold_rise setup_fall hold_fall setup_rise}
}

# =============================================================================
# Job
# =============================================================================

# A job file holds one Tcl dict: cell, corner, plan, kinds, deck and
# program, and seeds, a dict from constraint kind to the log of the same
# table of another cell, whose points start this cell's searches.
proc session::read_job {path} {
    set job [ngspice::read_text $path "job file"]
    if {[catch {dict size $job}]} {
        error "$path does not hold a dict"
    }
    foreach key {cell corner plan kinds deck program} {
        if {![dict exists $job $key]} {
            error "$path has no $key"
        }
    }
    if {![dict exists $job seeds]} {
        dict set job seeds {}
    }
    return $job
}

# =============================================================================
# Constraint tables
# =============================================================================

# Printed value of one run: whether every output is good, and the clock-to-Q
# of each good output.
proc session::probe_result {reply suffixes} {
    set names {}
    foreach suffix $suffixes {
        lappend names good$suffix delay$suffix
    }
    set values [ngspice::values $reply $names]
    set good 1
    set delays {}
    foreach suffix $suffixes {
        set flag [dict get $values good$suffix]
        if {$flag != 0 && $flag != 1} {
            error "good$suffix is $flag, not 0 or 1"
        }
        if {$flag == 0} {
            set good 0
        }
        lappend delays [dict get $values delay$suffix]
    }
    if {!$good} {
        set delays {}
    }
    return [dict create good $good delays $delays]
}

proc session::probe {sessionName cell corner plan kind clock_slew data_slew offset} {
    upvar #0 $sessionName session
    set reply [ngspice::send session [decks::probe $cell $corner $plan $kind $clock_slew $data_slew $offset]]
    return [probe_result $reply [cells::suffixes $cell]]
}

# Starting guess of point I J: the seed's same point, or else the table's
# points already found, extended linearly, with the partner table's step
# along the data slew where it has one, or else the partner table's point.
# Empty where none is known.
proc session::guess {found seed partner i j} {
    if {[dict exists $seed $i,$j]} {
        return [dict get $seed $i,$j]
    }
    set left [expr {[dict exists $found $i,[expr {$j - 1}]] ? [dict get $found $i,[expr {$j - 1}]] : ""}]
    set above [expr {[dict exists $found [expr {$i - 1}],$j] ? [dict get $found [expr {$i - 1}],$j] : ""}]
    set corner [expr {[dict exists $found [expr {$i - 1}],[expr {$j - 1}]] \
        ? [dict get $found [expr {$i - 1}],[expr {$j - 1}]] : ""}]
    if {$left ne "" && $above ne "" && $corner ne ""} {
        return [expr {$left + $above - $corner}]
    }
    if {$left ne "" && [dict exists $partner $i,$j] && [dict exists $partner $i,[expr {$j - 1}]]} {
        return [expr {$left + [dict get $partner $i,$j] - [dict get $partner $i,[expr {$j - 1}]]}]
    }
    if {$left ne ""} {
        return $left
    }
    if {$above ne ""} {
        return $above
    }
    if {[dict exists $partner $i,$j]} {
        return [dict get $partner $i,$j]
    }
    return {}
}

# Settled clock-to-Q of each output for a constraint kind at one CLK
# transition: the setup run whose Q moves the same way, at the far end of the
# range and the settled D transition.
proc session::settled_delays {sessionName cell corner plan kind clock_slew} {
    variable settled
    set settled_kind [dict get $settled $kind]
    set probe [probe $sessionName $cell $corner $plan $settled_kind $clock_slew \
        [dict get $plan settled_slew] [dict get $plan bracket]]
    if {![dict get $probe good]} {
        error "$settled_kind fails at the far end of the range at a CLK transition of $clock_slew s"
    }
    return [dict get $probe delays]
}

# Every point of one constraint table, with the lines that report it. Each
# row takes its settled clock-to-Q from the table named in references, or
# runs it before its first point.
proc session::constraint_table {sessionName cell corner plan kind seed partner references} {
    set clock_slews [dict get $plan clock_slews]
    set data_slews [dict get $plan data_slews]
    set bracket [dict get $plan bracket]
    set settings [dict create near [expr {-$bracket}] far $bracket \
        tolerance [dict get $plan tolerance] limit [dict get $plan limit] \
        ratio [dict get $plan ratio] span [dict get $plan span]]
    set found [dict create]
    set lines {}
    set runs 0
    set slope {}
    for {set i 0} {$i < [llength $clock_slews]} {incr i} {
        for {set j 0} {$j < [llength $data_slews]} {incr j} {
            set point $settings
            set guess [guess $found $seed $partner $i $j]
            if {$slope ne ""} {
                dict set point slope $slope
            }
            if {![dict exists $references $i]} {
                dict set references $i [settled_delays $sessionName $cell $corner $plan $kind \
                    [lindex $clock_slews $i]]
                incr runs
            }
            dict set point reference [dict get $references $i]
            if {[dict exists $seed $i,$j]} {
                dict set point guess $guess
            } elseif {$guess ne ""} {
                dict set point guess $guess
                dict set point step [dict get $plan neighbour_step]
            } else {
                dict set point guess 0.0
                dict set point step [dict get $plan first_step]
            }
            set probe [list session::probe $sessionName $cell $corner $plan $kind \
                [lindex $clock_slews $i] [lindex $data_slews $j]]
            try {
                set result [search::boundary $probe $point]
            } on error {message} {
                error "${kind}_${i}_$j: $message"
            }
            dict set found $i,$j [dict get $result value]
            dict set references $i [dict get $result reference]
            if {[dict get $result slope] ne ""} {
                set slope [dict get $result slope]
            }
            incr runs [dict get $result steps]
            foreach {name key} {{} value _width width _steps steps _high_works high_works _low_fails low_fails} {
                lappend lines [format "%s%s_%d_%d = %.7e" $kind $name $i $j [dict get $result $key]]
            }
            foreach suffix [cells::suffixes $cell] delay [dict get $result reference] {
                lappend lines [format "%s_reference%s_%d_%d = %.7e" $kind $suffix $i $j $delay]
            }
            lappend lines "# ${kind}_${i}_$j trace: [lmap step [dict get $result trace] {
                format {%s %.2f %s %s} [lindex $step 0] [expr {[lindex $step 1] * 1e12}] [lindex $step 2] \
                    [expr {[lindex $step 3] eq "" ? "-" : [format %.4f [lindex $step 3]]}]
            }]"
        }
    }
    return [dict create found $found lines $lines runs $runs references $references]
}

# Points of a table printed by another cell's session, keyed I,J, from a
# log that must be clean.
proc session::seed_table {path kind plan} {
    set text [ngspice::clean_log $path]
    set names {}
    set keys {}
    for {set i 0} {$i < [llength [dict get $plan clock_slews]]} {incr i} {
        for {set j 0} {$j < [llength [dict get $plan data_slews]]} {incr j} {
            lappend names ${kind}_${i}_$j
            lappend keys $i,$j
        }
    }
    set values [ngspice::values $text $names]
    set table [dict create]
    foreach name $names key $keys {
        dict set table $key [dict get $values $name]
    }
    return $table
}

# =============================================================================
# Constraint points
# =============================================================================

# One constraint point at any CLK and D transition: a run at the check
# offset, and the boundary searched from there or from the seed. Each point is a dict of kind,
# clock and data transitions and check offset, all in s. A point with a seed,
# the same point of another cell, searches from the seed in steps under the
# tolerance, as a column's tables do.
proc session::point {sessionName cell corner plan point references} {
    foreach key {kind clock data check} {
        if {![dict exists $point $key]} {
            error "constraint point has no $key"
        }
        set $key [dict get $point $key]
    }
    set bracket [dict get $plan bracket]
    set settings [dict create near [expr {-$bracket}] far $bracket \
        tolerance [dict get $plan tolerance] limit [dict get $plan limit] \
        ratio [dict get $plan ratio] span [dict get $plan span] reference $references]
    if {[dict exists $point seed]} {
        dict set settings guess [dict get $point seed]
    } else {
        dict set settings guess $check
        dict set settings step [dict get $plan neighbour_step]
    }

    set checked [probe $sessionName $cell $corner $plan $kind $clock $data $check]
    set ratio [search::Degradation [dict create reference $references] $checked]
    if {$ratio eq ""} {
        set ratio 0.0
    }

    # a search run at the check offset takes the check run's result
    set result [search::boundary [list session::reuse $checked $check \
        [list session::probe $sessionName $cell $corner $plan $kind $clock $data]] $settings]
    set runs [dict get $result steps]
    if {$check ni [lmap step [dict get $result trace] {lindex $step 1}]} {
        incr runs
    }
    return [dict create good [dict get $checked good] ratio $ratio value [dict get $result value] \
        width [dict get $result width] steps $runs trace [dict get $result trace]]
}

# A probe that answers the offset already run from its result, and runs
# every other offset.
proc session::reuse {result offset probe at} {
    if {$at == $offset} {
        return $result
    }
    return [{*}$probe $at]
}

# Every point of the job, with the lines that report it. The settled
# clock-to-Q is run once for each settled table and CLK transition.
proc session::points {sessionName cell corner plan points} {
    variable settled
    set known [dict create]
    set lines {}
    set runs 0
    set number 0
    foreach point $points {
        set kind [dict get $point kind]
        set key [dict get $settled $kind],[dict get $point clock]
        if {![dict exists $known $key]} {
            dict set known $key [settled_delays $sessionName $cell $corner $plan $kind [dict get $point clock]]
            incr runs
        }
        try {
            set result [point $sessionName $cell $corner $plan $point [dict get $known $key]]
        } on error {message} {
            error "point $number ($kind): $message"
        }
        incr runs [dict get $result steps]
        foreach name {value width steps good ratio} {
            lappend lines [format "point_%d_%s = %.7e" $number $name [dict get $result $name]]
        }
        lappend lines "# point_$number trace: [lmap step [dict get $result trace] {
            format {%s %.2f %s} [lindex $step 0] [expr {[lindex $step 1] * 1e12}] [lindex $step 2]
        }]"
        incr number
    }
    return [dict create lines $lines runs $runs]
}

# The points with the values that another cell's session printed for the
# same points, from a log that must be clean.
proc session::seed_points {path points} {
    set names {}
    for {set number 0} {$number < [llength $points]} {incr number} {
        lappend names point_${number}_value
    }
    set values [ngspice::values [ngspice::clean_log $path] $names]
    set seeded {}
    foreach point $points name $names {
        lappend seeded [dict replace $point seed [dict get $values $name]]
    }
    return $seeded
}

# =============================================================================
# Session
# =============================================================================

proc session::run {job} {
    variable constraints
    variable partner
    variable settled
    set name [dict get $job cell]
    set cell [cells::get $name]
    set corner [dict get $job corner]
    set plan [dict get $job plan]
    set bench_load [dict get $plan load]

    set started [clock milliseconds]
    set ::session::ngspice [ngspice::open_session session.log [dict get $job program]]
    set reply [ngspice::send ::session::ngspice "source [dict get $job deck]"]
    if {![regexp {Circuit: } $reply]} {
        error "ngspice loaded no circuit from [dict get $job deck]"
    }
    ngspice::send ::session::ngspice "set num_threads=1\nset rndseed=1\nset numdgt=7"
    set profile [list [format "load %d 0" [expr {[clock milliseconds] - $started}]]]

    # the pin run changes the held inputs, so it comes last
    set kinds [dict get $job kinds]
    if {"pins" in $kinds} {
        set kinds [concat [lsearch -all -inline -not -exact $kinds pins] pins]
    }
    set found [dict create]
    set settled_by [dict create]
    foreach kind $kinds {
        set started [clock milliseconds]
        ngspice::transcript ::session::ngspice $kind.log
        switch -- $kind {
            delay {
                ngspice::send ::session::ngspice [decks::set_load $cell $bench_load $bench_load]
                ngspice::send ::session::ngspice [decks::delay $name $cell $corner $plan]
                set runs [expr {[llength [dict get $plan slews]] * [llength [dict get $plan loads]]}]
            }
            points {
                if {![dict exists $job points]} {
                    error "job has no points"
                }
                ngspice::send ::session::ngspice [decks::set_load $cell $bench_load [dict get $plan constraint_load]]
                set points [dict get $job points]
                if {[dict exists $job seeds points]} {
                    set points [seed_points [dict get $job seeds points] $points]
                }
                set table [points ::session::ngspice $cell $corner $plan $points]
                foreach line [dict get $table lines] {
                    ngspice::note ::session::ngspice $line
                }
                set runs [dict get $table runs]
            }
            pins {
                if {[dict get $bench_load kind] eq "capacitor"} {
                    ngspice::send ::session::ngspice [decks::set_load $cell $bench_load {kind capacitor value 0}]
                }
                ngspice::send ::session::ngspice [decks::pins $cell $corner $plan]
                set runs 1
            }
            default {
                if {$kind ni $constraints} {
                    error "unknown table kind $kind"
                }
                ngspice::send ::session::ngspice [decks::set_load $cell $bench_load [dict get $plan constraint_load]]
                set seed {}
                if {[dict exists $job seeds $kind]} {
                    set seed [seed_table [dict get $job seeds $kind] $kind $plan]
                }
                set other {}
                if {[dict exists $partner $kind] && [dict exists $found [dict get $partner $kind]]} {
                    set other [dict get $found [dict get $partner $kind]]
                }
                set references {}
                if {[dict exists $settled_by [dict get $settled $kind]]} {
                    set references [dict get $settled_by [dict get $settled $kind]]
                }
                set table [constraint_table ::session::ngspice $cell $corner $plan $kind $seed $other $references]
                dict set found $kind [dict get $table found]
                dict set settled_by $kind [dict get $table references]
                foreach line [dict get $table lines] {
                    ngspice::note ::session::ngspice $line
                }
                set runs [dict get $table runs]
            }
        }
        lappend profile [format "%s %d %d" $kind [expr {[clock milliseconds] - $started}] $runs]
    }
    ngspice::transcript ::session::ngspice session.log a
    ngspice::close_session ::session::ngspice

    report::write profile.txt [join $profile \n]\n
}

proc session::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: session.tcl JOBFILE"
    }
    run [read_job [lindex $arguments 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {session::main $argv} message]} {
        puts stderr "session.tcl: $message"
        exit 1
    }
}
