# -----------------------------------------------------------------------------
# search.tcl   constraint boundary from the clock-to-Q degradation
# -----------------------------------------------------------------------------

namespace eval search {
    variable required {near far tolerance limit ratio}
}

# A probe is a command prefix, called with one offset, that returns a dict
# with good, 1 where every output ended at its good level, and delays, the
# clock-to-Q of each output where it is good. Offsets grow towards the side
# where the cell works. The far end must work and gives the settled
# clock-to-Q of each output, and a point works where every output is good
# and none is slower than ratio times its settled value.
#
# The search keeps the least working and the greatest failing offset. It
# interpolates on the degradation, the worst ratio of clock-to-Q to its
# settled value, and falls back to halving where an estimate cannot be made
# or lands outside the bracket. With a guess, the probes first stay within
# span of it, and the search widens to the far or near end only when that
# narrow bracket does not hold the boundary. It ends when the two offsets lie
# within the tolerance, and fails after limit runs, where the far end fails
# or where the near end works.
proc search::boundary {probe settings} {
    variable required
    foreach key $required {
        if {![dict exists $settings $key]} {
            error "search setting $key is missing"
        }
        set $key [dict get $settings $key]
    }
    if {!($near < $far) || !($tolerance > 0) || !($ratio > 1)} {
        error "search settings are out of order: near $near, far $far,\
            tolerance $tolerance, ratio $ratio"
    }
    set slope [expr {[dict exists $settings slope] ? [dict get $settings slope] : ""}]
    set state [dict create probe $probe limit $limit ratio $ratio steps 0 \
        trace {} points {} high {} low {} probed {} slope $slope]

    # settled clock-to-Q, run at the far end unless another search gave it
    if {[dict exists $settings reference]} {
        set reference [dict get $settings reference]
        dict set state high $far
    } else {
        set run [Run state $far reference]
        if {![dict get $run good]} {
            error "the cell fails at the far end of the search ([Ps $far] ps)"
        }
        set reference [dict get $run delays]
        dict set state reference $reference
        Record state $far $run
    }
    if {[llength $reference] == 0} {
        error "the search has no settled clock-to-Q"
    }
    foreach delay $reference {
        if {![string is double -strict $delay] || !($delay > 0)} {
            error "the settled clock-to-Q \"$delay\" is not a delay"
        }
    }
    dict set state reference $reference

    # narrow bracket around the guess, or the whole range
    if {[dict exists $settings guess]} {
        if {![dict exists $settings span]} {
            error "search setting span is missing for the guess"
        }
        set guess [dict get $settings guess]
        set span [dict get $settings span]
        if {!($guess > $near && $guess < $far)} {
            set guess [expr {0.5 * ($near + $far)}]
        }
        set floor [expr {max($near, $guess - $span)}]
        set ceiling [expr {min($far, $guess + $span)}]
        set next $guess
        set method guess
    } else {
        set floor $near
        set ceiling $far
        set next $near
        set method near
    }

    set hunt [expr {[dict exists $settings step] ? [dict get $settings step] : 0.99 * $tolerance}]
    set history {}
    while {1} {
        set run [Run state $next $method]
        Record state $next $run
        set low [dict get $state low]
        set high [dict get $state high]
        if {$method eq "near" && $low eq ""} {
            error "the cell works at the near end of the search ([Ps $near] ps)"
        }
        if {$low ne "" && $high - $low <= $tolerance} {
            break
        }
        set estimate [Estimate $state]

        # No failing offset yet: step down from the least working one, each
        # step four times the last, and past the narrow bracket to the near end.
        if {$low eq ""} {
            if {$estimate ne "" && $estimate >= $floor && $estimate < $high} {
                set next [expr {$high - $estimate < 0.5 * $tolerance ? $high - 0.99 * $tolerance : $estimate}]
                set method interpolate
            } elseif {$high > $floor} {
                set next [expr {max($floor, $high - $hunt)}]
                set hunt [expr {4 * $hunt}]
                set method hunt
            } elseif {$floor > $near} {
                set floor $near
                set next $near
                set method near
            } else {
                error "the cell works at the near end of the search ([Ps $near] ps)"
            }
            continue
        }

        # No working offset inside the narrow bracket: step up from the
        # greatest failing one, and past the bracket to the far end.
        if {$high > $ceiling} {
            if {$estimate ne "" && $estimate > $low && $estimate <= $ceiling} {
                set next [expr {$estimate - $low < 0.5 * $tolerance ? $low + 0.99 * $tolerance : $estimate}]
                set method interpolate
                continue
            }
            if {$low < $ceiling} {
                set next [expr {min($ceiling, $low + $hunt)}]
                set hunt [expr {4 * $hunt}]
                set method hunt
                continue
            }
            set ceiling $far
        }

        # Both ends known. A bracket under two tolerances closes at its
        # middle. After two interpolations that fell on the same side, the
        # next probe goes past the estimate, and after three that did not
        # halve the bracket, it halves it.
        set width [expr {$high - $low}]
        set usable [expr {$estimate ne "" && $estimate > $low - 0.5 * $tolerance
            && $estimate < $high + 0.5 * $tolerance}]
        set recent [lrange [lmap entry $history {lindex $entry 0}] end-2 end]
        set slow [expr {[llength $recent] == 3 && "halve" ni $recent
            && $width > 0.5 * [lindex $history end-2 1]}]
        if {$width < 1.98 * $tolerance} {
            set next [expr {0.5 * ($low + $high)}]
            set method close
        } elseif {!$usable || $slow} {
            set next [expr {0.5 * ($low + $high)}]
            set method halve
        } else {
            set estimate [expr {min(max($estimate, $low), $high)}]
            set next [Close $estimate $low $high $tolerance]
            set method [expr {$next == $estimate ? "interpolate" : "close"}]
            set trace [dict get $state trace]
            set sides [lsort -unique [lmap step [lrange $trace end-1 end] {lindex $step 2}]]
            set methods [lsort -unique [lmap step [lrange $trace end-1 end] {lindex $step 0}]]
            if {$method eq "interpolate" && $methods eq "interpolate" && [llength $sides] == 1} {
                set push [expr {min(abs($estimate - [lindex $trace end 1]), 0.25 * $width)}]
                set push [expr {max($push, 0.99 * $tolerance)}]
                set next [expr {$sides ? $estimate - $push : $estimate + $push}]
                set next [expr {min(max($next, $low + 0.5 * $tolerance), $high - 0.5 * $tolerance)}]
                set method push
            }
        }
        lappend history [list $method $width]
    }

    # a far end taken as working without a run of its own
    if {[dict get $state high] == $far && $far ni [dict get $state probed]} {
        set run [Run state $far far]
        Record state $far $run
        if {[dict get $state high] != $far} {
            error "the cell fails at the far end of the search ([Ps $far] ps)"
        }
    }

    return [dict create \
        value      [dict get $state high] \
        low        [dict get $state low] \
        width      [expr {[dict get $state high] - [dict get $state low]}] \
        steps      [dict get $state steps] \
        reference  $reference \
        slope      [Slope $state] \
        high_works 1 \
        low_fails  1 \
        trace      [dict get $state trace]]
}

# =============================================================================
# Steps
# =============================================================================

proc search::Ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# One run of the probe, counted against the limit.
proc search::Run {stateName offset method} {
    upvar 1 $stateName state
    if {[dict get $state steps] >= [dict get $state limit]} {
        error "the search took more than [dict get $state limit] runs\
            (bracket [Ps [dict get $state low]] to [Ps [dict get $state high]] ps)"
    }
    dict incr state steps
    set run [{*}[dict get $state probe] $offset]
    foreach key {good delays} {
        if {![dict exists $run $key]} {
            error "the probe at [Ps $offset] ps gave no $key"
        }
    }
    if {[dict get $run good] ni {0 1}} {
        error "the probe at [Ps $offset] ps gave good \"[dict get $run good]\""
    }
    dict lappend state probed $offset
    dict set run method $method
    return $run
}

# Worst ratio of clock-to-Q to its settled value, empty where an output
# ended at the wrong level.
proc search::Degradation {state run} {
    if {![dict get $run good]} {
        return {}
    }
    set delays [dict get $run delays]
    set reference [dict get $state reference]
    if {[llength $delays] != [llength $reference]} {
        error "the probe gave [llength $delays] delays for [llength $reference] outputs"
    }
    set worst 0.0
    foreach delay $delays settled $reference {
        if {![string is double -strict $delay]} {
            error "the probe gave the delay \"$delay\""
        }
        set worst [expr {max($worst, $delay / $settled)}]
    }
    return $worst
}

proc search::Record {stateName offset run} {
    upvar 1 $stateName state
    set ratio [dict get $state ratio]
    set degradation [Degradation $state $run]
    set works [expr {$degradation ne "" && $degradation <= $ratio}]
    if {$degradation ne ""} {
        dict lappend state points [list $offset $degradation]
    }
    if {$works} {
        set high [dict get $state high]
        if {$high eq "" || $offset < $high} {
            dict set state high $offset
        }
    } else {
        set low [dict get $state low]
        if {$low eq "" || $offset > $low} {
            dict set state low $offset
        }
    }
    dict lappend state trace [list [dict get $run method] $offset $works $degradation]
}

# Offset where the degradation reaches the ratio. The excess of the
# degradation over 1 grows about exponentially towards the boundary, so the
# line runs through its logarithm: through the least working and the
# greatest failing run, or else through the two runs nearest to the boundary
# on one side, or else from the one run with an excess along the slope that
# a neighbouring point left. Only runs whose excess is at least a fiftieth of
# the ratio's are used, because a smaller one is mostly the simulator's
# noise. Empty where no such line falls towards the boundary.
proc search::Estimate {state} {
    set ratio [dict get $state ratio]
    set target [expr {log($ratio - 1)}]
    set least [expr {($ratio - 1) / 50.0}]
    set working {}
    set failing {}
    foreach point [lsort -real -index 0 [dict get $state points]] {
        lassign $point offset degradation
        if {$degradation - 1 < $least} continue
        set level [expr {log($degradation - 1)}]
        if {$degradation <= $ratio} {
            lappend working [list $offset $level]
        } else {
            lappend failing [list $offset $level]
        }
    }
    if {[llength $working] > 0 && [llength $failing] > 0} {
        set pair [list [lindex $failing end] [lindex $working 0]]
    } elseif {[llength $working] > 1} {
        set pair [lrange $working 0 1]
    } elseif {[llength $failing] > 1} {
        set pair [lrange $failing end-1 end]
    } else {
        set slope [dict get $state slope]
        set single [concat $working $failing]
        if {[llength $single] != 1 || $slope eq "" || !($slope < 0)} {
            return {}
        }
        lassign [lindex $single 0] x1 y1
        return [expr {$x1 + ($target - $y1) / $slope}]
    }
    lassign $pair first second
    lassign $first x1 y1
    lassign $second x2 y2
    if {!($x1 < $x2) || !($y1 > $y2)} {
        return {}
    }
    return [expr {$x1 + ($target - $y1) * ($x2 - $x1) / ($y2 - $y1)}]
}

# Slope of the logarithm of the excess, per second, between the least
# working and the greatest failing run where both have one, for the next
# point's search. Empty where they have not.
proc search::Slope {state} {
    set points [dict get $state points]
    set upper [lsearch -inline -exact -real -index 0 $points [dict get $state high]]
    set lower [lsearch -inline -exact -real -index 0 $points [dict get $state low]]
    if {$upper eq "" || $lower eq ""} {
        return {}
    }
    lassign $upper x2 d2
    lassign $lower x1 d1
    if {!($d2 > 1) || !($d1 > $d2) || !($x2 > $x1)} {
        return {}
    }
    return [expr {(log($d2 - 1) - log($d1 - 1)) / ($x2 - $x1)}]
}

# Next offset inside the bracket from an estimate: the estimate itself, or,
# where it lies within half the tolerance of an end, one tolerance from that
# end, so that a good estimate closes the bracket with the next run.
proc search::Close {estimate low high tolerance} {
    set step [expr {0.99 * $tolerance}]
    if {$high - $estimate < 0.5 * $tolerance && $high - $step > $low} {
        return [expr {$high - $step}]
    }
    if {$estimate - $low < 0.5 * $tolerance && $low + $step < $high} {
        return [expr {$low + $step}]
    }
    return $estimate
}

