# -----------------------------------------------------------------------------
# write_low.tcl   writing s low against the pull-up
# -----------------------------------------------------------------------------

namespace eval write_low {
    variable csv_path doc/write_low.csv

    # study corners beside the signoff corners
    variable study {
        processes     {tt ss ff sf fs}
        temperatures  {27 125}
        supplies      {1.62 1.98}
    }

    # times in s, a 50 MHz clock whose first pulse stores 0
    variable timing {
        clock_slew  1e-10
        period      2e-8
        first_rise  1e-9
        tail        5e-10
    }

    # Q must reach its rail within the limit of the stored-1 row
    variable value 1
}

# =============================================================================
# Deck
# =============================================================================

proc write_low::corners {limits} {
    variable study
    return [sleep_order::corners $limits $study]
}

# Clock edges start to start, so each phase lasts half the period between
# 50% points. D rises in the middle of the low phase, and s and Q are read
# as the second pulse starts to fall, the last instant of the high phase.
proc write_low::times {} {
    variable timing
    dict with timing {}
    set ramp [expr {$clock_slew / 0.6}]
    set half_period [expr {0.5 * $period}]
    set rise [expr {$first_rise + $period}]
    return [dict create ramp $ramp first_rise $first_rise \
        first_fall [expr {$first_rise + $half_period}] \
        data [expr {$first_rise + 1.5 * $half_period}] \
        rise $rise middle [expr {$rise + 0.5 * $ramp}] \
        read [expr {$rise + $half_period}] \
        stop [expr {$rise + $half_period + $tail}]]
}

# Control block of one corner's run. The crossing times are measured only
# where the level was reached, because a failed measure stops the log.
proc write_low::control {corner limits} {
    variable value
    set vdd [dict get $corner vdd]
    set times [times]
    dict with times {}
    set edges {}
    foreach start [list $first_rise $first_fall $rise $read] level [list $vdd 0 $vdd 0] {
        set before [expr {$level == 0 ? $vdd : 0}]
        lappend edges [decks::exact $start] $before [decks::exact [expr {$start + $ramp}]] $level
    }
    set target [expr {$vdd - [dict get $limits $value]}]
    return [list \
        "alter @vclk\[pwl\] = \[ 0 0 [join $edges] \]" \
        "alter @vd\[pwl\] = \[ 0 0 [decks::exact $data] 0 [decks::exact [expr {$data + $ramp}]] $vdd \]" \
        "tran [decks::seconds $sleep_order::step] [decks::exact $stop]" \
        "meas tran m_s_before find v(xdut.s) at=[decks::exact $rise]" \
        "meas tran m_q_before find v(q) at=[decks::exact $rise]" \
        "meas tran m_s_end find v(xdut.s) at=[decks::exact $read]" \
        "meas tran m_q_end find v(q) at=[decks::exact $read]" \
        "meas tran m_s_least min v(xdut.s) from=[decks::exact $rise] to=[decks::exact $read]" \
        "meas tran m_q_most max v(q) from=[decks::exact $rise] to=[decks::exact $read]" \
        "let target = $target" \
        "let s_crossed = 0" \
        "let s_cross = 0" \
        "if m_s_least < half" \
        "  meas tran m_s_cross when v(xdut.s)=\$&half fall=1 td=[decks::exact $rise]" \
        "  let s_crossed = 1" \
        "  let s_cross = m_s_cross - [decks::exact $middle]" \
        "end" \
        "let q_reached = 0" \
        "let q_ready = 0" \
        "if m_q_most >= target" \
        "  meas tran m_q_ready when v(q)=\$&target rise=1 td=[decks::exact $rise]" \
        "  let q_reached = 1" \
        "  let q_ready = m_q_ready - [decks::exact $middle]" \
        "end" \
        "let s_before = m_s_before" \
        "let q_before = m_q_before" \
        "let s_end = m_s_end" \
        "let q_end = m_q_end" \
        "print [join [names]]"]
}

proc write_low::names {} {
    return {s_before q_before s_end q_end s_crossed s_cross q_reached q_ready}
}

# =============================================================================
# Results
# =============================================================================

# Figures of one corner's log. A stored 0 that was not made before the write
# stops the bench, because nothing was written against the pull-up.
proc write_low::read {path corner limits} {
    variable value
    set run [ngspice::read_log $path [names]]
    bench::check_temperatures $path [dict get $run temperatures] [list [dict get $corner temp]]
    set values [dict get $run values]
    set vdd [dict get $corner vdd]
    set figures [dict create]
    foreach name [names] {
        dict set figures $name [measure::number $values $name]
    }
    if {![measure::at_rail [dict get $figures s_before] 1 $vdd]
            || ![measure::at_rail [dict get $figures q_before] 0 $vdd]} {
        error [format "the stored 0 was not made before the write: s %.3f V, Q %.3f V, see %s" \
            [dict get $figures s_before] [dict get $figures q_before] $path]
    }
    foreach {flag time} {s_crossed s_cross q_reached q_ready} {
        if {[dict get $figures $flag] != 0 && [dict get $figures $flag] != 1} {
            error "$flag is [dict get $figures $flag], not 0 or 1, see $path"
        }
        if {[dict get $figures $flag] == 0} {
            dict set figures $time ""
        }
    }
    set limit [dict get $limits $value]
    dict set figures written [expr {abs([dict get $figures q_end] - $vdd) <= $limit}]
    dict set figures corner $corner
    return $figures
}

# =============================================================================
# Report
# =============================================================================

proc write_low::header {} {
    return {corner process vdd_v temperature_c s_end_v s_cross_ps q_end_v q_ready_ps result}
}

proc write_low::row {corner_name figures} {
    set corner [dict get $figures corner]
    set row [list $corner_name [dict get $corner process] [format %.2f [dict get $corner vdd]] \
        [dict get $corner temp] [format %.3f [dict get $figures s_end]]]
    lappend row [time_ps [dict get $figures s_cross]] [format %.3f [dict get $figures q_end]] \
        [time_ps [dict get $figures q_ready]] [expr {[dict get $figures written] ? "pass" : "fail"}]
    return $row
}

proc write_low::time_ps {seconds} {
    return [expr {$seconds eq "" ? "never" : [format %.0f [expr {$seconds * 1e12}]]}]
}

proc write_low::csv {run figures limits} {
    return [report::csv $sleep_order::command $run [header] \
        [lmap {corner_name entry} $figures {row $corner_name $entry}]]
}

proc write_low::rst_section {number figures limits} {
    variable timing
    variable value
    set limit [dict get $limits $value]
    set lines [report::heading "$number Writing s low"]
    lappend lines {*}[report::wrap "
        A stored 0 holds s high with the pull-up on, so writing a 1 takes four
        series nfets (the CLK and mb devices of the slave input stage and the
        two nfets of the gate) against the pull-up. The first pulse of a
        [format %g [expr {1e-6 / [dict get $timing period]}]] MHz clock stores
        0, D rises in the low phase, and the second pulse writes 1. The write
        passes when Q is within $limit V of VDD at the end of the CLK-high
        phase. Table 9 gives V(s) and Q there, and the times from the 50% point
        of the rising CLK edge to s crossing half the supply and to Q reaching
        VDD less $limit V."] ""
    set body {}
    set failed {}
    dict for {corner_name entry} $figures {
        lassign [lrange [row $corner_name $entry] 4 end] s_end s_cross q_end q_ready result
        lappend body [list $corner_name $s_end $s_cross $q_end $q_ready $result]
        if {$result ne "pass"} {
            lappend failed $corner_name
        }
    }
    lappend lines {*}[report::table "Table 9. Writing s low" \
        {Corner {s at end (V)} {s crossing (ps)} {Q at end (V)} {Q ready (ps)} Result} $body]
    if {[llength $failed] == 0} {
        lappend lines "" {*}[report::wrap "The write passed at every corner."]
    } else {
        lappend lines "" {*}[report::wrap "The write failed at [join $failed {, }]."]
    }
    return $lines
}
