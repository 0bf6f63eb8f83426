#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# sleep_order.tcl   order and wake delay of the five sleep tracks
# -----------------------------------------------------------------------------

namespace eval sleep_order {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable command   "tclsh benches/sleep_order.tcl"
    variable limits    signoff/retention.limits.toml
    variable work      build/sleep_order
    variable csv_path  doc/sleep_order.csv
    variable rst_path  doc/sleep_order.rst
    variable cell      ir_dffp_sleep_1
    variable netlist   build/extracted/ir_dffp_sleep_1.spice
    variable ports     {CLK D SLEEP SLEEPB SAVE SAVEB CLAMP KAPWR VGND VPWR Q}

    # locked rows that bound Q after wake, by stored value
    variable specs {1 retain_one_sleep 0 retain_zero_sleep}

    # study corners beside the signoff corners
    variable study {
        processes     {tt ss ff sf fs}
        temperatures  {125}
        supplies      {1.62 1.98}
    }

    # times in s
    variable timing {
        clock_slew  1e-10
        capture     1e-9
        clock_high  2e-9
        data_wait   1e-9
        entry_wait  2e-9
        track_ramp  1e-9
        sleep       5e-8
        slept_read  5e-10
        read_wait   1e-8
        tail        5e-10
    }

    # entry edge of each track, in the order of the tables
    variable tracks {SAVE rise SAVEB fall SLEEP rise SLEEPB fall CLAMP rise}

    # Chosen order, as starts in s from the first edge of entry and of wake.
    # The gate's tracks reopen one wake delay after the others.
    variable entry    {SAVE 0 SAVEB 0 SLEEP 1e-9 SLEEPB 1e-9 CLAMP 2e-9}
    variable wake     {SAVE 0 SAVEB 0 SLEEP 0 SLEEPB 0 CLAMP 0}
    variable delayed  {SAVE SAVEB}

    # alternative orders, each a change to the chosen one
    variable alternatives {
        entry_together {
            entry  {SAVE 0 SAVEB 0 SLEEP 0 SLEEPB 0 CLAMP 0}
            label  "Entry with all five tracks together"
        }
        entry_clamp_early {
            entry  {SAVE 1e-9 SAVEB 1e-9 SLEEP 0 SLEEPB 0 CLAMP 0}
            label  "Entry with CLAMP and SLEEP before the gate closes"
        }
        entry_sleep_early {
            entry  {SAVE 1e-9 SAVEB 1e-9 SLEEP 0 SLEEPB 0 CLAMP 2e-9}
            label  "Entry with SLEEP before the gate closes, CLAMP last"
        }
        wake_no_delay {
            delay  0
            label  "Wake with the gate reopening at once"
        }
    }

    # least wake delay, halved within a count of runs
    variable search {bottom 0 top 5e-9 tolerance 1e-11 limit 12}

    # published delay, the greatest least delay plus the margin, rounded up
    variable margin 3e-10
    variable grain  1e-10

    # one edge moved at a time, both ways
    variable move 3e-10
}

source [file join $sleep_order::root char char.tcl]

namespace eval sleep_order {
    # every run carries the largest load of the delay table
    variable load [measure::greatest [dict get $char::plan loads]]
    variable step [dict get $char::plan step]
}

# =============================================================================
# Set-up
# =============================================================================

# Netlist from -netlist PATH, and the pool size from the other options.
proc sleep_order::options {arguments} {
    variable netlist
    lassign [bench::take_option $arguments -netlist path $netlist] path rest
    return [list $path [bench::pool_size $rest]]
}

# The subcircuit's ports, in order, from its .subckt line and the lines
# that continue it.
proc sleep_order::subckt_ports {path name} {
    set text [ngspice::read_text $path netlist]
    set lines [split $text \n]
    set found {}
    set index 0
    foreach line $lines {
        incr index
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> subckt rest]} continue
        if {![string equal -nocase $subckt $name]} continue
        foreach next [lrange $lines $index end] {
            if {![regexp {^\s*\+(.*)$} $next -> more]} break
            append rest " " $more
        }
        lappend found [lmap word [regexp -all -inline {\S+} $rest] {
            expr {[string match *=* $word] ? [break] : [string toupper $word]}
        }]
    }
    if {[llength $found] == 0} {
        error "$path has no subcircuit $name"
    }
    if {[llength $found] > 1} {
        error "$path defines $name [llength $found] times"
    }
    return [lindex $found 0]
}

proc sleep_order::check_netlist {path} {
    variable cell
    variable ports
    set found [subckt_ports $path $cell]
    if {$found ne $ports} {
        error "$path gives $cell the ports \"$found\", not \"$ports\""
    }
}

# First 16 hex digits of the netlist's SHA-256, which ties a report to the
# netlist that it ran on.
proc sleep_order::fingerprint {path} {
    if {[catch {exec sha256sum $path} text] || ![regexp {^([0-9a-f]{64})\s} $text -> sum]} {
        error "cannot take the SHA-256 of $path: $text"
    }
    return [string range $sum 0 15]
}

# Schematic or extracted, as the report names the netlist.
proc sleep_order::netlist_kind {path} {
    return [expr {[string tolower [file extension $path]] eq ".cdl" ? "schematic" : "extracted"}]
}

# Signoff corners first, then the study corners by process, temperature and
# supply.
proc sleep_order::corners {limits study} {
    set result [corners::read $limits]
    foreach process [dict get $study processes] {
        foreach celsius [dict get $study temperatures] {
            foreach vdd [dict get $study supplies] {
                set corner [dict create process $process vdd $vdd temp $celsius]
                set name [corners::label $corner]
                dict set corner name $name
                if {[dict exists $result $name]} {
                    error "study corner $name is given twice"
                }
                dict set result $name $corner
            }
        }
    }
    return $result
}

# The max of the [[spec]] row NAME in a TOML limits file, in V.
proc sleep_order::spec_max {path name} {
    set rows [corners::tables $path spec]
    set matches [lmap row $rows {
        expr {[dict exists $row name] && [dict get $row name] eq $name ? $row : [continue]}
    }]
    if {[llength $matches] != 1} {
        error "$path holds [llength $matches] spec rows named $name, not 1"
    }
    set row [lindex $matches 0]
    if {![dict exists $row unit] || [dict get $row unit] ne "V"} {
        error "$path: spec $name is not in V"
    }
    if {![dict exists $row max]} {
        error "$path: spec $name has no max"
    }
    set value [dict get $row max]
    if {![string is double -strict $value] || !($value > 0)} {
        error "$path: spec $name has max \"$value\", not a positive number"
    }
    return $value
}

# Limit on Q's distance from its rail, by stored value.
proc sleep_order::limits {path} {
    variable specs
    set result [dict create]
    dict for {value name} $specs {
        dict set result $value [spec_max $path $name]
    }
    return $result
}

# =============================================================================
# Runs
# =============================================================================

# Start of the capture pulse, the data change, entry and wake, in s. Wake
# follows the chosen entry's last edge by the sleep.
proc sleep_order::times {} {
    variable timing
    variable entry
    dict with timing {}
    set clock_ramp [expr {$clock_slew / 0.6}]
    set rise $capture
    set fall [expr {$rise + $clock_high}]
    set data [expr {$fall + $clock_ramp + $data_wait}]
    set start [expr {$data + $clock_ramp + $entry_wait}]
    set wake_start [expr {$start + [measure::greatest [dict values $entry]] + $track_ramp + $sleep}]
    return [dict create clock_ramp $clock_ramp rise $rise fall $fall data $data \
        entry $start wake $wake_start slept [expr {$wake_start - $slept_read}]]
}

# Every run as a case: the chosen order, the alternatives and the edge moves.
# A case without a delay takes the published one.
proc sleep_order::cases {} {
    variable entry
    variable wake
    variable tracks
    variable alternatives
    variable move
    set chosen [dict create group order entry $entry wake $wake delay "" \
        label "Chosen order"]
    set result [dict create chosen $chosen]
    dict for {name change} $alternatives {
        dict set result $name [dict merge $chosen $change]
    }
    foreach phase {entry wake} {
        foreach {track edge} $tracks {
            foreach {way sign} {late 1 early -1} {
                set case [dict merge $chosen [dict create group move]]
                set starts [dict get $case $phase]
                dict set starts $track [expr {[dict get $starts $track] + $sign * $move}]
                dict set case $phase $starts
                dict set case label "$track $way at $phase"
                dict set case phase $phase
                dict set case track $track
                dict set case way $way
                dict set result move_${phase}_[string tolower $track]_$way $case
            }
        }
    }
    return $result
}

proc sleep_order::tag {name value} {
    return ${name}_[expr {$value ? "one" : "zero"}]
}

# PWL sources of the five tracks for a case. Wake starts are vectors, so
# that the gate's tracks can follow the vector delay.
proc sleep_order::track_lines {case times vdd} {
    variable tracks
    variable delayed
    variable timing
    set ramp [dict get $timing track_ramp]
    set lines {}
    foreach {track edge} $tracks {
        set node [string tolower $track]
        set awake [expr {$edge eq "rise" ? 0 : $vdd}]
        set asleep [expr {$edge eq "rise" ? $vdd : 0}]
        set on [expr {[dict get $times entry] + [dict get $case entry $track]}]
        set off [decks::exact [expr {[dict get $times wake] + [dict get $case wake $track]}]]
        if {$track in $delayed} {
            set off "$off + delay"
        }
        lappend lines "let wake_$node = $off" "let wake_${node}_end = wake_$node + [decks::exact $ramp]"
        lappend lines [format "alter @v%s\[pwl\] = \[ 0 %s %s %s %s %s \$&wake_%s %s \$&wake_%s_end %s \]" \
            $node $awake [decks::exact $on] $awake [decks::exact [expr {$on + $ramp}]] $asleep \
            $node $asleep $node $awake]
    }
    return $lines
}

# One transient of a case with the stored value, using the vector delay.
# Q and s are read one read wait after the later gate track has reopened.
proc sleep_order::run_lines {case value times vdd} {
    variable timing
    variable delayed
    variable step
    set stored [expr {$value ? $vdd : 0}]
    set other [expr {$value ? 0 : $vdd}]
    set data [dict get $times data]
    set last [measure::greatest [lmap track $delayed {dict get $case wake $track}]]
    set read [expr {[dict get $times wake] + $last + [dict get $timing track_ramp] \
        + [dict get $timing read_wait]}]
    set lines [list [format "alter @vd\[pwl\] = \[ 0 %s %s %s %s %s \]" $stored [decks::exact $data] \
        $stored [decks::exact [expr {$data + [dict get $times clock_ramp]}]] $other]]
    lappend lines {*}[track_lines $case $times $vdd]
    lappend lines \
        "let read = [decks::exact $read] + delay" \
        "let stop = read + [decks::exact [dict get $timing tail]]" \
        "tran [decks::seconds $step] \$&stop" \
        "meas tran m_q find v(q) at=\$&read" \
        "meas tran m_s find v(xdut.s) at=\$&read" \
        "meas tran m_s_slept find v(xdut.s) at=[decks::exact [dict get $times slept]]" \
        "meas tran m_s_max max v(xdut.s) from=[decks::exact [dict get $times entry]] to=\$&read" \
        "meas tran m_s_min min v(xdut.s) from=[decks::exact [dict get $times entry]] to=\$&read"
    return $lines
}

# Sources, the cell and its load, around the control block given.
proc sleep_order::deck {title corner netlist control} {
    variable cell
    variable load
    set vdd [dict get $corner vdd]
    set lines [list [decks::header "iron-retain $title $cell" $corner [list $netlist] {} {}]]

    # sources at their awake levels
    foreach {node level} [list clk 0 d 0 sleep 0 sleepb $vdd save 0 saveb $vdd clamp 0] {
        lappend lines [format "%-8s %-7s 0  pwl(0 %s 1n %s)" v$node $node $level $level]
    }
    lappend lines [format "%-8s %s %s" xdut "clk d sleep sleepb save saveb clamp vdd 0 vdd q" $cell]
    lappend lines [format "%-8s %-7s 0  %.6gf" cload q [expr {$load * 1e15}]] ""

    lappend lines ".control" "set num_threads=1" "set rndseed=1" "set numdgt=7" \
        "let supply = $vdd" "let half = 0.5 * supply" {*}$control ".endc" "" ".end"
    return [join $lines \n]\n
}

# The capture pulse, the same in every run of a deck.
proc sleep_order::clock_line {times vdd} {
    set ramp [dict get $times clock_ramp]
    set rise [dict get $times rise]
    set fall [dict get $times fall]
    return [format "alter @vclk\[pwl\] = \[ 0 0 %s 0 %s %s %s %s %s 0 \]" \
        [decks::exact $rise] [decks::exact [expr {$rise + $ramp}]] $vdd \
        [decks::exact $fall] $vdd [decks::exact [expr {$fall + $ramp}]]]
}

# =============================================================================
# Least wake delay
# =============================================================================

# The search halves between a bottom that loses the value and a top that
# keeps it. A top that loses it ends the search, and a bottom that keeps it
# is the least delay.
namespace eval sleep_order {
    variable search_template {
let target = @TARGET@
let limit = @LIMIT@
let side = @SIDE@
let bottom = @BOTTOM@
let top = @TOP@
let low = bottom
let high = top
let runs = 0
let top_kept = 0
let bottom_lost = 0
let q_kept = 0
let s_kept = 0
let q_lost = 0
let s_lost = 0
while runs < @RUNS@
  if runs = 0
    let delay = top
  else
    if runs = 1
      let delay = bottom
    else
      let delay = 0.5 * (low + high)
    end
  end
@RUN@
  let kept = 0
  if abs(m_q - target) <= limit
    if side * (m_s - half) < 0
      let kept = 1
    end
  end
  let runs = runs + 1
  if kept = 1
    let high = delay
    let q_kept = m_q
    let s_kept = m_s
  else
    let low = delay
    let q_lost = m_q
    let s_lost = m_s
  end
  if runs = 1
    let top_kept = kept
    if kept = 0
      break
    end
  end
  if runs = 2
    let bottom_lost = 1 - kept
    if kept = 1
      break
    end
  end
  if runs > 2
    if high - low <= @TOLERANCE@
      break
    end
  end
end
let @TAG@ = high
let @TAG@_width = high - low
let @TAG@_runs = runs
let @TAG@_top_kept = top_kept
let @TAG@_bottom_lost = bottom_lost
let @TAG@_q_kept = q_kept
let @TAG@_s_kept = s_kept
let @TAG@_q_lost = q_lost
let @TAG@_s_lost = s_lost
print @TAG@ @TAG@_width @TAG@_runs @TAG@_top_kept @TAG@_bottom_lost
print @TAG@_q_kept @TAG@_s_kept @TAG@_q_lost @TAG@_s_lost
}
    variable search_suffixes {{} _width _runs _top_kept _bottom_lost _q_kept _s_kept _q_lost _s_lost}
}

proc sleep_order::search_names {value} {
    variable search_suffixes
    set tag least_[expr {$value ? "one" : "zero"}]
    return [list $tag [lmap suffix $search_suffixes {string cat $tag $suffix}]]
}

# Control block of one corner's search, one stored value after the other.
proc sleep_order::search_control {corner limits} {
    variable search_template
    variable search
    set vdd [dict get $corner vdd]
    set times [times]
    set chosen [dict get [cases] chosen]
    set lines [list [clock_line $times $vdd]]
    foreach value {1 0} {
        set run [join [lmap line [run_lines $chosen $value $times $vdd] {string cat "  " $line}] \n]
        lappend lines [string trim [decks::fill $search_template [dict create \
            TARGET    [expr {$value ? $vdd : 0}] \
            LIMIT     [dict get $limits $value] \
            SIDE      [expr {$value ? 1 : -1}] \
            BOTTOM    [decks::exact [dict get $search bottom]] \
            TOP       [decks::exact [dict get $search top]] \
            RUNS      [dict get $search limit] \
            RUN       $run \
            TOLERANCE [decks::exact [dict get $search tolerance]] \
            TAG       [lindex [search_names $value] 0]]] \n]
    }
    return $lines
}

# Whether a run kept the stored value: Q within the limit of its rail, and s
# strictly on its own side of half the supply (low for a stored 1).
proc sleep_order::kept {value q s vdd limit} {
    foreach {name number} [list Q $q s $s] {
        if {![string is double -strict $number] || !(abs($number) < Inf)} {
            error "$name is \"$number\", not a level"
        }
    }
    set target [expr {$value ? $vdd : 0.0}]
    set side [expr {$value ? $s < 0.5 * $vdd : $s > 0.5 * $vdd}]
    return [expr {abs($q - $target) <= $limit && $side}]
}

# Least wake delay of one stored value from a search's printed values, in s.
# Both ends of the final bracket are judged again here, so a deck whose own
# judgement disagrees with the limits is refused.
proc sleep_order::least {values value vdd limit} {
    variable search
    variable search_suffixes
    lassign [search_names $value] tag
    set what "least wake delay of a stored $value"
    set printed [dict create]
    foreach suffix $search_suffixes {
        dict set printed [expr {$suffix eq "" ? "delay" : [string range $suffix 1 end]}] \
            [measure::number $values $tag$suffix]
    }
    dict with printed {}
    if {$top_kept != 1} {
        error [format "%s: the value is lost at the top of the search (%g ps)" \
            $what [expr {[dict get $search top] * 1e12}]]
    }
    if {$runs > [dict get $search limit]} {
        error "$what took [format %g $runs] runs, more than the limit of [dict get $search limit]"
    }
    if {![kept $value $q_kept $s_kept $vdd $limit]} {
        error [format "%s: the run at %g ps counts as kept but Q is %.4g V and s %.4g V" \
            $what [expr {$delay * 1e12}] $q_kept $s_kept]
    }
    if {$bottom_lost != 1} {
        if {$delay != [dict get $search bottom]} {
            error "$what: the bottom of the search kept the value but the least delay is $delay s"
        }
        return $delay
    }
    if {[kept $value $q_lost $s_lost $vdd $limit]} {
        error [format "%s: the run below %g ps counts as lost but Q is %.4g V and s %.4g V" \
            $what [expr {$delay * 1e12}] $q_lost $s_lost]
    }

    # printed widths carry seven digits
    if {$width > [dict get $search tolerance] * (1 + 1e-6)} {
        error [format "%s did not converge within %d runs (bracket %.3g ps)" \
            $what [dict get $search limit] [expr {$width * 1e12}]]
    }
    return $delay
}

# Least delays of both stored values from one corner's search log.
proc sleep_order::read_search {path corner limits} {
    set names {}
    foreach value {1 0} {
        lappend names {*}[lindex [search_names $value] 1]
    }
    set run [ngspice::read_log $path $names]
    set values [dict get $run values]
    set count [expr {round([measure::number $values least_one_runs] \
        + [measure::number $values least_zero_runs])}]
    bench::check_temperatures $path [dict get $run temperatures] [lrepeat $count [dict get $corner temp]]
    set result [dict create]
    foreach value {1 0} {
        try {
            dict set result $value [least $values $value [dict get $corner vdd] [dict get $limits $value]]
        } on error {message} {
            error "$message, see $path"
        }
    }
    return $result
}

# The corner, stored value and delay of the greatest least delay. Of equal
# delays the first in corner order is taken.
proc sleep_order::limiting {least} {
    if {[dict size $least] == 0} {
        error "no least delays to compare"
    }
    set found {}
    dict for {corner_name by_value} $least {
        dict for {value delay} $by_value {
            if {![string is double -strict $delay] || !($delay >= 0)} {
                error "least delay of a stored $value at $corner_name is \"$delay\""
            }
            if {$found eq "" || $delay > [lindex $found 2]} {
                set found [list $corner_name $value $delay]
            }
        }
    }
    return $found
}

# The greatest least delay plus the margin, rounded up to the grain. A sum
# within a millionth of a grain of a whole count is that count.
proc sleep_order::published {greatest} {
    variable margin
    variable grain
    if {![string is double -strict $greatest] || !($greatest >= 0)} {
        error "greatest least delay \"$greatest\" is not a delay"
    }
    set count [expr {($greatest + $margin) / $grain}]
    return [expr {ceil($count - 1e-6) * $grain}]
}

# =============================================================================
# Order and edge moves
# =============================================================================

proc sleep_order::check_names {tag} {
    return [lmap prefix {q_read s_read s_slept s_max s_min} {string cat ${prefix}_ $tag}]
}

# Control block of one corner's fixed runs, every case with both values.
proc sleep_order::check_control {corner cases delay} {
    set vdd [dict get $corner vdd]
    set times [times]
    set lines [list [clock_line $times $vdd]]
    dict for {name case} $cases {
        set case_delay [expr {[dict get $case delay] eq "" ? $delay : [dict get $case delay]}]
        foreach value {1 0} {
            set names [check_names [tag $name $value]]
            lappend lines "let delay = [decks::exact $case_delay]" {*}[run_lines $case $value $times $vdd]
            foreach name_printed $names measured {m_q m_s m_s_slept m_s_max m_s_min} {
                lappend lines "let $name_printed = $measured"
            }
            lappend lines "print [join $names]"
        }
    }
    return $lines
}

# Each case's levels for both values and whether each value was kept.
proc sleep_order::read_checks {path corner cases limits} {
    set names {}
    dict for {name case} $cases {
        foreach value {1 0} {
            lappend names {*}[check_names [tag $name $value]]
        }
    }
    set run [ngspice::read_log $path $names]
    bench::check_temperatures $path [dict get $run temperatures] \
        [lrepeat [expr {2 * [dict size $cases]}] [dict get $corner temp]]
    set values [dict get $run values]
    set vdd [dict get $corner vdd]
    set result [dict create]
    dict for {name case} $cases {
        foreach value {1 0} {
            set figures [dict create]
            foreach key {q s slept high low} printed [check_names [tag $name $value]] {
                dict set figures $key [measure::number $values $printed]
            }
            dict set figures kept [kept $value [dict get $figures q] [dict get $figures s] \
                $vdd [dict get $limits $value]]
            dict set result $name $value $figures
        }
    }
    return $result
}

# Kept, or the stored values lost.
proc sleep_order::verdict {by_value} {
    set lost [lmap value {1 0} {expr {[dict get $by_value $value kept] ? [continue] : $value}}]
    if {[llength $lost] == 0} {
        return kept
    }
    return "lost [join $lost { and }]"
}

# =============================================================================
# Result table
# =============================================================================

proc sleep_order::header {} {
    variable alternatives
    return [list corner process vdd_v temperature_c least_one_ps least_zero_ps margin_ps \
        chosen {*}[dict keys $alternatives] moves_lost]
}

# Rows in CSV units, one for each corner.
proc sleep_order::rows {corners least published outcomes} {
    variable alternatives
    set rows {}
    dict for {corner_name corner} $corners {
        set one [dict get $least $corner_name 1]
        set zero [dict get $least $corner_name 0]
        set row [list $corner_name [dict get $corner process] [format %.2f [dict get $corner vdd]] \
            [dict get $corner temp] [format %.1f [expr {$one * 1e12}]] [format %.1f [expr {$zero * 1e12}]] \
            [format %.1f [expr {($published - max($one, $zero)) * 1e12}]]]
        foreach name [concat chosen [dict keys $alternatives]] {
            lappend row [verdict [dict get $outcomes $corner_name $name]]
        }
        set lost 0
        dict for {name by_value} [dict get $outcomes $corner_name] {
            if {[string match move_* $name]} {
                foreach value {1 0} {
                    incr lost [expr {![dict get $by_value $value kept]}]
                }
            }
        }
        lappend row $lost
        lappend rows $row
    }
    return $rows
}

proc sleep_order::csv {run rows} {
    variable command
    return [report::csv $command $run [header] $rows]
}

# =============================================================================
# Document
# =============================================================================

proc sleep_order::ps {seconds} {
    return [format %.0f [expr {$seconds * 1e12}]]
}

proc sleep_order::ns {seconds} {
    return [format %.1f [expr {$seconds * 1e9}]]
}

# Corners at which a case lost a value, by stored value, or "kept".
proc sleep_order::where_lost {outcomes name} {
    set parts {}
    foreach value {1 0} {
        set at {}
        dict for {corner_name by_case} $outcomes {
            if {![dict get $by_case $name $value kept]} {
                lappend at $corner_name
            }
        }
        if {[llength $at] == [dict size $outcomes]} {
            lappend parts "$value at every corner"
        } elseif {[llength $at] > 0} {
            lappend parts "$value at [join $at {, }]"
        }
    }
    return [expr {[llength $parts] == 0 ? "kept" : "lost [join $parts {; }]"}]
}

proc sleep_order::rst {run corners limits least published outcomes netlist fingerprint write_low_figures elapsed size} {
    variable command
    variable cell
    variable tracks
    variable entry
    variable wake
    variable delayed
    variable alternatives
    variable timing
    variable search
    variable margin
    variable grain
    variable move
    variable load
    variable specs
    variable csv_path

    set kind [netlist_kind $netlist]
    set lines [report::title $command $run "Sleep track order of $cell"]
    lappend lines "" {*}[report::wrap "
        The sleep-embedded flip-flop $cell keeps its value on the storage node s
        behind a state-saving gate, which SAVE and SAVEB close and reopen. CLAMP
        holds the slave node n low in sleep, and SLEEP and SLEEPB put every other
        path to sleep. This bench drives the five tracks of one slice from
        sources, checks their order and the alternatives to it, finds the
        least wake delay at every corner and moves each edge against the
        others. A stored 1 is s low, held by leakage only, and a stored 0 is s
        high, held by the pull-up."]
    if {$kind eq "schematic"} {
        lappend lines "" {*}[report::wrap "
            Note that this run used the schematic netlist $netlist (SHA-256
            $fingerprint...), not the extracted layout, so it holds no layout
            parasitics. Every figure must be taken again on the extracted
            netlist."]
    } else {
        lappend lines "" {*}[report::wrap "
            This run used the extracted netlist $netlist (SHA-256 $fingerprint...)."]
    }

    # conditions
    lappend lines {*}[report::heading "1 Conditions"]
    lappend lines {*}[report::wrap "
        The signoff corners come from the locked limits file, and the study
        corners add every process at 125 C at both ends of the supply range.
        Each corner sets the models, the supply (VPWR and KAPWR) and the
        temperature. Table 1 lists the corners."] ""
    set names [dict keys $corners]
    set corner_rows {}
    dict for {corner_name corner} $corners {
        lappend corner_rows [list $corner_name [dict get $corner process] \
            [format %.2f [dict get $corner vdd]] [dict get $corner temp]]
    }
    lappend lines {*}[report::table "Table 1. Corners" {Corner Process {VDD (V)} {Temperature (C)}} \
        $corner_rows]
    lappend lines "" {*}[report::wrap "Table 2 gives the conditions of every run."] ""
    set conditions [list \
        [list "Load on Q" "[format %g [expr {$load * 1e15}]] fF, the largest load of the delay table"] \
        [list "CLK and D transition" "[format %g [expr {[dict get $timing clock_slew] * 1e12}]] ps, 20 to 80%"] \
        [list "Track edges" "[ns [dict get $timing track_ramp]] ns straight ramps, 0 V to VDD"] \
        [list "Sleep" "[ns [dict get $timing sleep]] ns from the chosen entry's last edge to wake"] \
        [list "Read" "[ns [dict get $timing read_wait]] ns after the gate has reopened"] \
        [list "Limit on Q, stored 1" "[dict get $limits 1] V from VDD ([dict get $specs 1])"] \
        [list "Limit on Q, stored 0" "[dict get $limits 0] V from 0 V ([dict get $specs 0])"]]
    lappend lines {*}[report::table "Table 2. Bench conditions" {Condition Value} $conditions]
    lappend lines "" {*}[report::wrap "
        Each run clocks in the stored value with one CLK pulse, then sets D to
        the other value and keeps CLK low until the read. A value is kept when
        Q is within the limit of its rail and s lies on its own side of half the
        supply at the read."]

    # chosen order
    lappend lines {*}[report::heading "2 Chosen order"]
    lappend lines {*}[report::wrap "
        Entry closes the gate first, then puts the paths to sleep, and raises
        CLAMP last, so the clamp on n never meets an open gate. Wake releases
        the paths and CLAMP together and reopens the gate one wake delay
        later, once the slave has driven CLKB, Q and n to their levels. Table 3
        gives the start of each edge, all edges being [ns [dict get $timing track_ramp]] ns
        ramps."] ""
    set order_rows {}
    foreach {track edge} $tracks {
        set wake_start "t1 + [ns [dict get $wake $track]] ns"
        if {$track in $delayed} {
            append wake_start " + wake delay"
        }
        lappend order_rows [list $track [expr {$edge eq "rise" ? "rises" : "falls"}] \
            "t0 + [ns [dict get $entry $track]] ns" $wake_start]
    }
    lappend lines {*}[report::table "Table 3. Chosen order of the tracks" \
        {Track {Entry edge} {Entry start} {Wake start}} $order_rows]

    # orders
    lappend lines {*}[report::heading "3 Orders"]
    lappend lines {*}[report::wrap "
        The chosen order and each alternative ran at every corner with both
        stored values, with the published wake delay of section 4 unless the
        alternative sets it. Table 4 names the alternatives and Table 5 gives
        the result at each corner as kept or as the stored values lost."] ""
    set alternative_rows [list [list chosen "Chosen order, Table 3"]]
    dict for {name change} $alternatives {
        lappend alternative_rows [list $name [dict get $change label]]
    }
    lappend lines {*}[report::table "Table 4. Orders" {Order Change} $alternative_rows] ""
    set order_names [concat chosen [dict keys $alternatives]]
    set body {}
    foreach corner_name $names {
        lappend body [concat $corner_name [lmap name $order_names {
            verdict [dict get $outcomes $corner_name $name]
        }]]
    }
    lappend lines {*}[report::table "Table 5. Stored value after wake" [concat Corner $order_names] $body]
    lappend lines "" {*}[order_summary $outcomes $order_names]

    # least delay
    lassign [limiting $least] limiting_corner limiting_value greatest
    lappend lines {*}[report::heading "4 Wake delay"]
    lappend lines {*}[report::wrap "
        The least wake delay is found by halving between
        [ns [dict get $search bottom]] and [ns [dict get $search top]] ns to
        [ps [dict get $search tolerance]] ps, with the rest of the chosen order
        fixed, at every corner and for each stored value. A value lost at the
        top of the range stops the bench. The published wake delay is the
        greatest least delay plus [ps $margin] ps, rounded up to [ps $grain] ps,
        and the margin of a corner is the published delay less the greater of its
        two least delays. Table 6 gives the figures."] ""
    set body {}
    foreach corner_name $names {
        set one [dict get $least $corner_name 1]
        set zero [dict get $least $corner_name 0]
        lappend body [list $corner_name [ps $one] [ps $zero] [ps [expr {$published - max($one, $zero)}]]]
    }
    lappend lines {*}[report::table "Table 6. Least wake delay" \
        {Corner {Stored 1 (ps)} {Stored 0 (ps)} {Margin (ps)}} $body]
    lappend lines "" {*}[report::wrap "
        The greatest least delay is [ps $greatest] ps, for a stored $limiting_value
        at $limiting_corner. The published wake delay is [ns $published] ns."]

    # edge moves
    lappend lines {*}[report::heading "5 Edge moves"]
    lappend lines {*}[report::wrap "
        With the published wake delay, each edge of the chosen order was moved
        [ps $move] ps later and earlier against the others, one edge at a time,
        at entry and at wake, at every corner with both stored values. Table 7
        gives the corners at which a stored value was lost."] ""
    set body {}
    set first_corner [lindex $names 0]
    foreach name [dict keys [dict get $outcomes $first_corner]] {
        if {![string match move_* $name]} continue
        set case [dict get [cases] $name]
        lappend body [list [dict get $case phase] [dict get $case track] \
            "[expr {[dict get $case way] eq "late" ? "+" : "-"}][ps $move]" [where_lost $outcomes $name]]
    }
    lappend lines {*}[report::table "Table 7. Edge moves" {Phase Track {Move (ps)} Result} $body]

    # lost values
    lappend lines {*}[report::heading "6 Lost values"]
    set lost_rows {}
    foreach corner_name $names {
        dict for {name by_value} [dict get $outcomes $corner_name] {
            foreach value {1 0} {
                set figures [dict get $by_value $value]
                if {[dict get $figures kept]} continue
                set extreme [dict get $figures [expr {$value ? "high" : "low"}]]
                lappend lost_rows [list $corner_name $name $value \
                    [format %.3f [dict get $figures slept]] [format %.3f $extreme] \
                    [format %.3f [dict get $figures s]] [format %.3f [dict get $figures q]]]
            }
        }
    }
    if {[llength $lost_rows] == 0} {
        lappend lines {*}[report::wrap "Every run kept its stored value."]
    } else {
        lappend lines {*}[report::wrap "
            Table 8 gives every run that lost its value, with V(s) just before
            wake, the furthest V(s) went towards the other side between entry
            and the read (its greatest for a stored 1, its least for a stored 0),
            and V(s) and Q at the read, all in V."] ""
        lappend lines {*}[report::table "Table 8. Runs that lost the stored value" \
            {Corner Run Stored {s before wake} {s furthest} {s at read} {Q at read}} $lost_rows]
    }

    # write low
    lappend lines {*}[write_low::rst_section 7 $write_low_figures $limits]

    # run
    lappend lines {*}[report::heading "8 Run"]
    lappend lines {*}[report::wrap "
        The figures come from the run of $run, made with ``$command -netlist
        $netlist -jobs $size`` from the repository's root in $elapsed s. Each
        corner's search, fixed runs and write run are one ngspice process of
        one thread each, in run folders under build/sleep_order/. The run
        writes $csv_path, [set write_low::csv_path] and this file. Any failed run,
        problem line, missing or garbled value, unconverged search, value lost
        at the top of the search or wrong temperature stops it without writing
        them."]
    return [join $lines \n]\n
}

# One sentence for each order: kept everywhere, or where it lost a value.
proc sleep_order::order_summary {outcomes names} {
    set sentences {}
    foreach name $names {
        set where [where_lost $outcomes $name]
        set subject [expr {$name eq "chosen" ? "The chosen order" : "The order $name"}]
        if {$where eq "kept"} {
            lappend sentences "$subject kept both stored values at every corner."
        } else {
            lappend sentences "$subject [string map {"lost 1" "lost a stored 1" "lost 0" "lost a stored 0" "; 0" ", and a stored 0" "; 1" ", and a stored 1"} $where]."
        }
    }
    return [report::wrap [join $sentences " "]]
}

# =============================================================================
# Run
# =============================================================================

source [file join $sleep_order::root benches write_low.tcl]

proc sleep_order::main {arguments} {
    variable root
    variable work
    variable limits
    variable study
    variable csv_path
    variable rst_path

    lassign [options $arguments] netlist size
    cd $root
    set program [ngspice::program]
    set run [bench::run_name $program]
    check_netlist $netlist
    set fingerprint [fingerprint $netlist]
    set corners [corners $limits $study]
    set bounds [limits $limits]
    set write_corners [write_low::corners $limits]
    set started [clock seconds]

    # least wake delay and the write of s low
    set jobs {}
    dict for {corner_name corner} $corners {
        set deck [deck "wake delay search" $corner $netlist [search_control $corner $bounds]]
        lappend jobs [bench::job [file join $work search] $corner_name $deck]
    }
    dict for {corner_name corner} $write_corners {
        set deck [deck "write low" $corner $netlist [write_low::control $corner $bounds]]
        lappend jobs [bench::job [file join $work write_low] $corner_name $deck]
    }
    puts "running [llength $jobs] ngspice decks, $size at a time"
    bench::check $jobs [ngspice::pool $jobs $size $program]
    set least [dict create]
    foreach job [lrange $jobs 0 [expr {[dict size $corners] - 1}]] {
        set corner_name [file tail [dict get $job folder]]
        dict set least $corner_name [read_search [bench::log $job] [dict get $corners $corner_name] $bounds]
    }
    set written [dict create]
    foreach job [lrange $jobs [dict size $corners] end] {
        set corner_name [file tail [dict get $job folder]]
        dict set written $corner_name [write_low::read [bench::log $job] \
            [dict get $write_corners $corner_name] $bounds]
    }
    set published [published [lindex [limiting $least] 2]]
    puts "published wake delay [ns $published] ns"

    # orders and edge moves at the published delay
    set cases [cases]
    set jobs {}
    dict for {corner_name corner} $corners {
        set deck [deck "sleep order" $corner $netlist [check_control $corner $cases $published]]
        lappend jobs [bench::job [file join $work check] $corner_name $deck]
    }
    puts "running [llength $jobs] ngspice decks, $size at a time"
    bench::check $jobs [ngspice::pool $jobs $size $program]
    set outcomes [dict create]
    foreach job $jobs {
        set corner_name [file tail [dict get $job folder]]
        dict set outcomes $corner_name [read_checks [bench::log $job] \
            [dict get $corners $corner_name] $cases $bounds]
    }
    set elapsed [expr {[clock seconds] - $started}]

    set rows [rows $corners $least $published $outcomes]
    report::write [file join $root $csv_path] [csv $run $rows]
    report::write [file join $root $write_low::csv_path] [write_low::csv $run $written $bounds]
    report::write [file join $root $rst_path] \
        [rst $run $corners $bounds $least $published $outcomes $netlist $fingerprint $written $elapsed $size]
    puts "benches ran in $elapsed s"
    puts "wrote $csv_path, $write_low::csv_path and $rst_path"
}

bench::command_line [info script] sleep_order::main
