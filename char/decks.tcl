# -----------------------------------------------------------------------------
# decks.tcl   characterisation decks written from templates
# -----------------------------------------------------------------------------

namespace eval decks {
    variable templates [file join [file dirname [file normalize [info script]]] templates]
}

# =============================================================================
# Templates
# =============================================================================

proc decks::template {name} {
    variable templates
    return [ngspice::read_text [file join $templates $name.sp] "deck template $name"]
}

# Replaces every @KEY@ by its value. A key that the template does not hold,
# or a placeholder left without a value, is an error.
proc decks::fill {text values} {
    set map {}
    dict for {key value} $values {
        if {[string first @$key@ $text] < 0} {
            error "template has no placeholder @$key@"
        }
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@\w+@} $text left]} {
        error "placeholder $left has no value"
    }
    return $text
}

# =============================================================================
# Common parts
# =============================================================================

proc decks::header {title corner netlists options held} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    foreach path $netlists {
        if {![file readable $path]} {
            error "no netlist at $path"
        }
    }
    set includes {}
    foreach path [lrange $netlists 1 end] {
        lappend includes ".include \"[file normalize $path]\""
    }
    return [fill [template header] [dict create \
        TITLE    $title \
        PDK_ROOT $env(PDK_ROOT) \
        PROCESS  [dict get $corner process] \
        NETLIST  [file normalize [lindex $netlists 0]] \
        INCLUDES [join $includes \n] \
        TEMP     [dict get $corner temp] \
        OPTIONS  [join $options \n] \
        VDD      [dict get $corner vdd] \
        HELD     [join $held \n]]]
}

# DC sources of the held inputs
proc decks::held {cell corner} {
    set vdd [dict get $corner vdd]
    set lines {}
    dict for {port level} [dict get $cell held] {
        set node [string tolower $port]
        lappend lines [format "vhold_%-8s %-8s 0  %s" $node $node [expr {$level ? $vdd : 0}]]
    }
    return $lines
}

proc decks::dut {name cell} {
    return "[join [cells::nodes $cell]] $name"
}

# Every output's load is a capacitor, which the delay deck alters, or one
# input of a kit cell with its other inputs high.
proc decks::load {load cell} {
    set lines {}
    foreach node [cells::output_nodes $cell] suffix [cells::suffixes $cell] {
        switch -- [dict get $load kind] {
            capacitor {
                lappend lines "cload$suffix $node 0 [format %.6gf [expr {[dict get $load value] * 1e15}]]"
            }
            nand2 {
                lappend lines "xload$suffix $node vdd 0 0 vdd vdd load_y$suffix sky130_fd_sc_hd__nand2_1"
            }
            default {
                error "unknown load kind [dict get $load kind]"
            }
        }
    }
    return [join $lines \n]
}

proc decks::seconds {value} {
    return [format %.6gn [expr {$value * 1e9}]]
}

proc decks::list_ns {values} {
    set words {}
    foreach value $values {
        lappend words [format %.6gn [expr {$value * 1e9}]]
    }
    return [join $words]
}

# =============================================================================
# Session bench
# =============================================================================

# The circuit that one session keeps for the delay, pin and constraint
# tables: the cell with its clock and data sources, its sense sources and the
# delay table's load on every output.
proc decks::bench {name cell corner netlists plan} {
    set header [header "iron-retain tables $name" $corner $netlists {} [held $cell $corner]]
    set body [fill [template bench] [dict create \
        DUT   [dut $name $cell] \
        SENSE [sense $cell] \
        LOAD  [load [dict get $plan load] $cell]]]
    return $header\n$body
}

# Commands of a template, without its comment lines, which ngspice refuses
# when they are indented.
proc decks::commands {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {\**} [string trimleft $line]]} continue
        lappend lines $line
    }
    return [string trim [join $lines \n] \n]\n
}

# Commands that give every output's load capacitor one value. A table that
# needs another load than the bench's kind is refused.
proc decks::set_load {cell bench_load load} {
    if {[dict get $load kind] ne [dict get $bench_load kind]} {
        error "a [dict get $load kind] load cannot be set on a bench built with a [dict get $bench_load kind] load"
    }
    if {[dict get $load kind] ne "capacitor"} {
        return {}
    }
    return [join [lmap suffix [cells::suffixes $cell] {
        format "alter cload%s = %.6gf" $suffix [expr {[dict get $load value] * 1e15}]
    }] \n]\n
}

proc decks::delay {name cell corner plan} {
    set load [dict get $plan load]
    if {[dict get $load kind] eq "capacitor"} {
        set loads [join [lmap value [dict get $plan loads] {format %.6gf [expr {$value * 1e15}]}]]
        set alter [join [lmap suffix [cells::suffixes $cell] {
            string cat "    alter cload$suffix = \$load"
        }] \n]
    } else {
        set loads 0
        set alter "    * the load is a cell"
    }
    return [commands [fill [template delay] [dict create \
        VDD        [dict get $corner vdd] \
        SLEWS      [list_ns [dict get $plan slews]] \
        PHASE      [seconds [dict get $plan phase]] \
        LOADS      $loads \
        ALTER_LOAD $alter \
        STEP       [seconds [dict get $plan step]] \
        OUTPUT_MEASURES [delay_measures $cell]]]]
}

# Delays, slews and settled levels of each output
proc decks::delay_measures {cell} {
    set lines {}
    foreach node [cells::output_nodes $cell] suffix [cells::suffixes $cell] {
        lappend lines \
            "    meas tran rise_delay$suffix trig v(clk) val=\$&half rise=1 td=\$&c3 targ v($node) val=\$&half rise=1 td=\$&c3" \
            "    meas tran rise_slew$suffix trig v($node) val=\$&low rise=1 td=\$&c3 targ v($node) val=\$&high rise=1 td=\$&c3" \
            "    meas tran fall_delay$suffix trig v(clk) val=\$&half rise=1 td=\$&fall_edge targ v($node) val=\$&half fall=1 td=\$&fall_edge" \
            "    meas tran fall_slew$suffix trig v($node) val=\$&high fall=1 td=\$&fall_edge targ v($node) val=\$&low fall=1 td=\$&fall_edge" \
            "    meas tran settle_zero$suffix find v($node) at=\$&c2" \
            "    meas tran settle_rise$suffix find v($node) at=\$&c4" \
            "    meas tran settle_hold$suffix find v($node) at=\$&hold_edge" \
            "    meas tran settle_fall$suffix find v($node) at=\$&last"
        set names {}
        foreach {result measured} {cell_rise rise_delay rise_transition rise_slew cell_fall fall_delay
                                   fall_transition fall_slew settle_zero settle_zero settle_rise settle_rise
                                   settle_hold settle_hold settle_fall settle_fall} {
            lappend lines "    let $result${suffix}_{\$i}_{\$j} = $measured$suffix"
            lappend names "$result${suffix}_{\$i}_{\$j}"
        }
        lappend lines "    print [join [lrange $names 0 3]]" "    print [join [lrange $names 4 7]]"
    }
    return [join $lines \n]
}

# Kinds: setup_rise, setup_fall, hold_rise and hold_fall, named by the kind
# of constraint and the edge of D that it bounds.
proc decks::constraint_kind {kind} {
    switch -- $kind {
        setup_rise {return {start 0 good "qend > 0.9 * supply"}}
        setup_fall {return {start 1 good "qend < 0.1 * supply"}}
        hold_rise  {return {start 1 good "qend < 0.1 * supply"}}
        hold_fall  {return {start 0 good "qend > 0.9 * supply"}}
        default    {error "unknown constraint kind $kind"}
    }
}

# One run of a constraint search at one offset, in s. The run reaches the
# tested edge's side of the clock by as much as the offset needs, so a run
# near the boundary is shorter than one at the far end of the range.
proc decks::probe {cell corner plan kind clock_slew data_slew offset} {
    set form [constraint_kind $kind]
    if {[string match setup_* $kind]} {
        set edge [join {
            {let ds = tc - offset - 0.5 * dramp}
            {let dse = ds + dramp}
            {alter @vd[pwl] = [ 0 $&start $&ds $&start $&dse $&other ]}
        } \n]
        set lead [expr {max($offset, 0.0)}]
        set tail [expr {max(-$offset, 0.0)}]
    } else {
        set edge [join {
            {let ds = tc + offset - 0.5 * dramp}
            {let dse = ds + dramp}
            {alter @vd[pwl] = [ 0 $&start $&early $&start $&earlye $&other $&ds $&other $&dse $&start ]}
        } \n]
        set lead [expr {max(-$offset, 0.0)}]
        set tail [expr {max($offset, 0.0)}]
    }
    return [commands [fill [template constraint] [dict create \
        VDD        [dict get $corner vdd] \
        START      [dict get $form start] \
        OFFSET     [exact $offset] \
        CLOCK_SLEW [seconds $clock_slew] \
        DATA_SLEW  [seconds $data_slew] \
        LEAD       [exact $lead] \
        TAIL       [exact $tail] \
        CAPTURE    [seconds [dict get $plan capture]] \
        GAP        [seconds [dict get $plan gap]] \
        SETTLE     [seconds [dict get $plan settle]] \
        DATA_EDGE  $edge \
        STEP       [seconds [dict get $plan step]] \
        CHECK      [constraint_check $cell [dict get $form good]]]]]
}

# A number written so that ngspice reads back the same double.
proc decks::exact {value} {
    return [format %.17g $value]
}

# Every output's end level, whether it is good, and where it is good its
# clock-to-Q. A column's outputs are judged one by one.
proc decks::constraint_check {cell good} {
    set lines {}
    set names {}
    foreach node [cells::output_nodes $cell] suffix [cells::suffixes $cell] {
        lappend lines \
            "meas tran m_qend$suffix find v($node) at=\$&last" \
            "let qend$suffix = m_qend$suffix" \
            "let good$suffix = 0" \
            "let delay$suffix = 0" \
            "if [string map [list qend qend$suffix] $good]" \
            "  meas tran m_qlast$suffix when v($node)=\$&half cross=last" \
            "  let good$suffix = 1" \
            "  let delay$suffix = m_qlast$suffix - tc" \
            "end"
        lappend names good$suffix delay$suffix
    }
    lappend lines "print [join $names]"
    return [join $lines \n]
}

# One copy of each cell for each state of CLK, D and the stored value, each
# on its own supply, with the copies of a later cell named after its place
# in the list. Nodesets put every latch in its state, and the printed output
# level shows that the operating point kept it. One operating point serves
# every cell, so that the models load once, and each cell's results follow a
# line "@@cell NAME".
proc decks::leakage {names corner netlists} {
    set held [dict create]
    foreach name $names {
        dict for {port level} [dict get [cells::get $name] held] {
            if {[dict exists $held $port] && [dict get $held $port] != $level} {
                error "cells of one leakage deck hold $port at different levels"
            }
            dict set held $port $level
        }
    }
    set header [header "iron-retain leakage [join $names]" $corner $netlists {{.option gmin=1e-18}} \
        [held [dict create held $held] $corner]]
    set vdd [dict get $corner vdd]
    set lines {}
    set results {}
    set index 0
    foreach name $names {
        set cell [cells::get $name]
        set prefix [expr {$index == 0 ? "" : "c${index}_"}]
        set data_nodes [cells::data_nodes $cell]
        set output_nodes [cells::output_nodes $cell]
        lappend results "echo @@cell $name"
        foreach state [states] {
            lassign $state clock data stored
            set tag [state_tag $clock $data $stored]
            set own $prefix$tag
            set nodes {}
            foreach node [cells::nodes $cell] {
                if {$node in {vdd clk}} {
                    set node ${node}_$own
                } elseif {$node in $data_nodes} {
                    set node d_$own
                } elseif {$node in $output_nodes} {
                    set node ${node}_$own
                }
                lappend nodes $node
            }
            lappend lines "* $name, state $tag"
            lappend lines "vvdd_$own vdd_$own 0 $vdd"
            lappend lines "vclk_$own clk_$own 0 [expr {$clock ? $vdd : 0}]"
            lappend lines "vd_$own d_$own 0 [expr {$data ? $vdd : 0}]"
            lappend lines "x_$own [join $nodes] $name"
            set sets [lmap node $output_nodes {string cat "v(${node}_$own)=" [expr {$stored ? $vdd : 0}]}]
            foreach {node level} [cells::storage $cell $clock $data $stored] {
                lappend sets "v(x_$own.$node)=[expr {$level ? $vdd : 0}]"
            }
            lappend lines ".nodeset [join $sets]" ""

            lappend results "let leakage_$tag = -$vdd * i(vvdd_$own)" "print leakage_$tag"
            foreach node $output_nodes suffix [cells::suffixes $cell] {
                lappend results "let level${suffix}_$tag = v(${node}_$own)" "print level${suffix}_$tag"
            }
        }
        incr index
    }

    lappend lines ".control" "set num_threads=1" "set rndseed=1" "set numdgt=7" "op" {*}$results ".endc" "" ".end"
    return "$header\n[join $lines \n]\n"
}

# Part of a log from the line "@@cell NAME" to the next such line.
proc decks::section {text name} {
    set lines [split $text \n]
    set first [lsearch -exact $lines "@@cell $name"]
    if {$first < 0} {
        error "the log has no results of $name"
    }
    set rest [lrange $lines [expr {$first + 1}] end]
    set next [lsearch -glob $rest "@@cell *"]
    if {$next >= 0} {
        set rest [lrange $rest 0 [expr {$next - 1}]]
    }
    return [join $rest \n]
}

# Pin capacitance run. The held inputs' sources take ramps here, so the
# session runs it after every other table.
proc decks::pins {cell corner plan} {
    set slew [dict get $plan pin_slew]
    set vdd [dict get $corner vdd]
    set edges {}
    set measures {}
    set prints {}
    set index 0
    dict for {port level} [dict get $cell held] {
        set node [string tolower $port]
        set rest [expr {$level ? $vdd : 0}]
        set away [expr {$level ? 0 : $vdd}]
        set first [expr {2 * $index}]
        lappend edges "let h1 = held + $first * phase" "let h1e = h1 + ramp" \
            "let h2 = h1 + phase" "let h2e = h2 + ramp" "let h3 = h2 + phase" \
            "alter @vhold_$node\[pwl\] = \[ 0 $rest \$&h1 $rest \$&h1e $away \$&h2 $away \$&h2e $rest \]" \
            "let h1_$node = h1" "let h2_$node = h2" "let h3_$node = h3"
        set first_edge [expr {$level ? "fall" : "rise"}]
        set second_edge [expr {$level ? "rise" : "fall"}]
        lappend measures "meas tran m_charge_[string tolower $port]_$first_edge integ i(vhold_$node) from=\$&h1_$node to=\$&h2_$node" \
            "meas tran m_charge_[string tolower $port]_$second_edge integ i(vhold_$node) from=\$&h2_$node to=\$&h3_$node"
        foreach edge {rise fall} {
            lappend prints "let charge_${node}_$edge = m_charge_${node}_$edge"
        }
        lappend prints "print charge_${node}_rise charge_${node}_fall"
        incr index
    }

    return [commands [fill [template pins] [dict create \
        VDD           [dict get $corner vdd] \
        SLEW          [seconds $slew] \
        PHASE         [seconds [dict get $plan pin_phase]] \
        HELD_PHASES   [expr {2 * $index}] \
        HELD_EDGES    [join $edges \n] \
        STEP          [seconds [dict get $plan step]] \
        HELD_MEASURES [join $measures \n] \
        HELD_PRINTS   [join $prints \n] \
        DATA_MEASURES [pin_data_measures $cell] \
        OUTPUT_MEASURES [join [lmap node [cells::output_nodes $cell] suffix [cells::suffixes $cell] {
            string cat "meas tran m_q_low$suffix find v($node) at=\$&held\n" \
                "let q_low$suffix = m_q_low$suffix\n" "print q_low$suffix"
        }] \n]]]]
}

# Charge of each data pin with the clock low and high. One bit is measured at
# its source, a column's pins at their sense sources.
proc decks::pin_data_measures {cell} {
    set nodes [cells::data_nodes $cell]
    set lines {}
    foreach node $nodes {
        set source [expr {[llength $nodes] == 1 ? "vd" : "vsense_$node"}]
        set names {}
        foreach {window from to} {rise_clk_low d1 d2 fall_clk_low d2 c3 rise_clk_high d3 d4 fall_clk_high d4 c4} {
            lappend lines "meas tran m_charge_${node}_$window integ i($source) from=\$&$from to=\$&$to"
            lappend lines "let charge_${node}_$window = m_charge_${node}_$window"
            lappend names charge_${node}_$window
        }
        lappend lines "print [join $names]"
    }
    return [join $lines \n]
}

# A column's data pins are fed from d through sense sources, so that each
# pin's charge is its own.
proc decks::sense {cell} {
    set nodes [cells::data_nodes $cell]
    if {[llength $nodes] == 1} {
        return "* D feeds the cell directly"
    }
    return [join [lmap node $nodes {string cat "vsense_$node $node d 0"}] \n]
}

# =============================================================================
# States
# =============================================================================

proc decks::states {} {
    set result {}
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach stored {0 1} {
                lappend result [list $clock $data $stored]
            }
        }
    }
    return $result
}

proc decks::state_tag {clock data stored} {
    return clk${clock}_d${data}_q$stored
}
