# -----------------------------------------------------------------------------
# measure.tcl   checks and tables from printed ngspice results
# -----------------------------------------------------------------------------

namespace eval measure {}

# =============================================================================
# Reading
# =============================================================================

proc measure::number {values name} {
    if {![dict exists $values $name]} {
        error "no result $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        error "result $name is not a number: \"$value\""
    }
    return $value
}

# Rows of a table printed as PREFIX_I_J, one row for each I.
proc measure::table {values prefix rows columns} {
    set table {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            lappend row [number $values ${prefix}_${i}_$j]
        }
        lappend table $row
    }
    return $table
}

# =============================================================================
# Constraint searches
# =============================================================================

# The far end of the search must work, a failing point must have been
# found, and the two must close to the tolerance within the run limit.
proc measure::boundary {values kind i j limit tolerance} {
    set point ${kind}_${i}_$j
    set high_works [number $values ${kind}_high_works_${i}_$j]
    set low_fails [number $values ${kind}_low_fails_${i}_$j]
    set steps [number $values ${kind}_steps_${i}_$j]
    set width [number $values ${kind}_width_${i}_$j]
    if {$high_works != 1} {
        error "$point does not bracket: the cell fails at the far end of the search"
    }
    if {$low_fails != 1} {
        error "$point does not bracket: the cell works at the near end of the search"
    }
    if {$steps > $limit} {
        error "$point took $steps runs, more than the limit of $limit"
    }
    # printed widths carry seven digits
    if {$width > $tolerance * (1 + 1e-6)} {
        error [format "%s did not converge within %d runs (bracket %.3g ps, tolerance %.3g ps)" \
            $point $limit [expr {$width * 1e12}] [expr {$tolerance * 1e12}]]
    }
    return [number $values $point]
}

proc measure::constraint_table {values kind rows columns limit tolerance} {
    set table {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            lappend row [boundary $values $kind $i $j $limit $tolerance]
        }
        lappend table $row
    }
    return $table
}

# =============================================================================
# Levels
# =============================================================================

# A level within 10% of the swing of its rail.
proc measure::at_rail {level rail vdd} {
    set target [expr {$rail ? $vdd : 0.0}]
    return [expr {abs($level - $target) <= 0.1 * $vdd}]
}

# Q at the end of every window of the delay run, so that each event settled,
# for every output suffix.
proc measure::settled {values rows columns vdd {suffixes {{}}}} {
    foreach suffix $suffixes {
        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                foreach {name rail} {settle_zero 0 settle_rise 1 settle_hold 1 settle_fall 0} {
                    set level [number $values $name${suffix}_${i}_$j]
                    if {![at_rail $level $rail $vdd]} {
                        error [format "Q had not settled at %s%s_%d_%d (%.3f V)" $name $suffix $i $j $level]
                    }
                }
            }
        }
    }
}

# =============================================================================
# Leakage
# =============================================================================

# Leakage power of each state in W, after checking that the operating point
# kept the stored value in every output.
proc measure::leakage {values states vdd {suffixes {{}}}} {
    set result [dict create]
    foreach state $states {
        lassign $state clock data stored
        set tag clk${clock}_d${data}_q$stored
        foreach suffix $suffixes {
            set level [number $values level${suffix}_$tag]
            if {![at_rail $level $stored $vdd]} {
                error [format "state %s was not kept: Q%s at %.3f V" $tag $suffix $level]
            }
        }
        set power [number $values leakage_$tag]
        if {$power <= 0} {
            error "leakage of state $tag is not positive: $power"
        }
        dict set result $tag $power
    }
    return $result
}

proc measure::mean {numbers} {
    if {[llength $numbers] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
}

# =============================================================================
# Capacitance
# =============================================================================

# Charge over swing. A rising input takes charge from its source, so the
# source current integrates negative, and a falling one returns it.
proc measure::capacitance {charge edge vdd} {
    switch -- $edge {
        rise {set sign -1}
        fall {set sign 1}
        default {error "unknown edge $edge"}
    }
    if {$sign * $charge <= 0} {
        error "charge of the $edge edge has the wrong sign: $charge"
    }
    return [expr {abs($charge) / $vdd}]
}

proc measure::greatest {numbers} {
    if {[llength $numbers] == 0} {
        error "no values to compare"
    }
    return [tcl::mathfunc::max {*}$numbers]
}

# =============================================================================
# Energy
# =============================================================================

# Internal energy of one event: the supply energy of its window less the
# leakage over the window, less what the supply put into the load.
proc measure::internal {energy window leakage {load 0.0}} {
    return [expr {$energy - $leakage * $window - $load}]
}
