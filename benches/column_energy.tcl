#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# column_energy.tcl   one column bit's data energy against Liberty
# -----------------------------------------------------------------------------

foreach part {char liberty_reader} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] char $part.tcl]
}

namespace eval column_energy {
    variable cell    ir_col4_c2mos
    variable corner  tt
    variable pin     {D[0]}
    variable node    data0

    # a table index of the library, so that no interpolation enters
    variable slew    4e-11
    variable phase   3e-9
    variable step    1e-12

    # The characteriser moves all four bits at once and shares the energy.
    # One bit moved alone must agree within 10%, which catches a share by the
    # wrong count and a swap of the rising and falling edges (about 1.4 apart).
    variable tolerance 0.10
}

# =============================================================================
# Deck
# =============================================================================

# CLK stays low, so that the master follows D[0] while the other bits and the
# slaves hold.
proc column_energy::deck {netlist corner_values} {
    variable cell
    variable node
    variable slew
    variable phase
    variable step
    set vdd [dict get $corner_values vdd]
    set entry [cells::get $cell]
    set ramp [expr {$slew / 0.6}]
    set rise [expr {0.5e-9}]
    set fall [expr {$rise + $phase}]
    set stop [expr {$fall + $phase}]

    set lines [list [decks::header "iron-retain column data energy $cell" $corner_values \
        [list $netlist] {} [decks::held $entry $corner_values]]]
    lappend lines "vclk clk 0 0"
    foreach data [cells::data_nodes $entry] {
        if {$data eq $node} {
            lappend lines [format "v%s %s 0 pwl(0 0 %.6gn 0 %.6gn %s %.6gn %s %.6gn 0)" $data $data \
                [expr {$rise * 1e9}] [expr {($rise + $ramp) * 1e9}] $vdd \
                [expr {$fall * 1e9}] $vdd [expr {($fall + $ramp) * 1e9}]]
        } else {
            lappend lines "v$data $data 0 0"
        }
    }
    lappend lines "xdut [decks::dut $cell $entry]" [decks::load {kind capacitor value 2e-15} $entry]
    lappend lines ".control" "set num_threads=1" "set rndseed=1" "set numdgt=7" \
        [format "tran %.6gp %.6gn" [expr {$step * 1e12}] [expr {$stop * 1e9}]] \
        "let power = -$vdd * i(vvdd)" \
        [format "meas tran m_energy_rise integ power from=%.6gn to=%.6gn" [expr {$rise * 1e9}] [expr {$fall * 1e9}]] \
        [format "meas tran m_energy_fall integ power from=%.6gn to=%.6gn" [expr {$fall * 1e9}] [expr {$stop * 1e9}]] \
        "let energy_rise = m_energy_rise" "let energy_fall = m_energy_fall" \
        [format "let window = %.6gn" [expr {$phase * 1e9}]] \
        "print energy_rise energy_fall window" ".endc" "" ".end"
    return [join $lines \n]\n
}

# =============================================================================
# Liberty
# =============================================================================

# rise_power and fall_power of the pin at the slew, in J, and the cell's
# leakage in W
proc column_energy::liberty_figures {path cell_name pin slew} {
    set library [liberty::read $path]
    set cell [liberty::find_cell $library $cell_name]
    set entry [liberty::find_pin $cell $pin]
    set groups [lmap group [dict get $entry groups] {
        if {[dict get $group type] ne "internal_power"} continue
        set group
    }]
    set power [liberty::only $groups "internal_power group" "pin $pin of $cell_name"]
    set result [dict create]
    foreach edge {rise fall} {
        set table [liberty::read_table $power ${edge}_power]
        dict set result $edge [expr {[liberty::interpolate $table [expr {$slew * 1e9}]] * 1e-12}]
    }
    set attributes [dict get $cell attributes]
    if {![dict exists $attributes cell_leakage_power]} {
        error "$cell_name has no cell_leakage_power"
    }
    dict set result leakage [expr {[dict get $attributes cell_leakage_power] * 1e-9}]
    return $result
}

# =============================================================================
# Comparison
# =============================================================================

# Relative difference of a simulated energy from the Liberty one. Both must
# be positive.
proc column_energy::difference {simulated liberty} {
    foreach {name value} [list simulated $simulated Liberty $liberty] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name energy is not a positive number: \"$value\""
        }
    }
    return [expr {abs($simulated - $liberty) / $liberty}]
}

# One line for each edge. An edge outside the tolerance fails the check.
proc column_energy::compare {simulated liberty tolerance} {
    set lines {}
    set failed {}
    foreach edge {rise fall} {
        set difference [difference [dict get $simulated $edge] [dict get $liberty $edge]]
        set verdict [expr {$difference <= $tolerance ? "pass" : "fail"}]
        lappend lines [format "%s %s: one bit alone %.3f fJ, Liberty %.3f fJ, %.1f%% apart (limit %.0f%%)" \
            $verdict $edge [expr {[dict get $simulated $edge] * 1e15}] [expr {[dict get $liberty $edge] * 1e15}] \
            [expr {$difference * 100}] [expr {$tolerance * 100}]]
        if {$verdict eq "fail"} {
            lappend failed $edge
        }
    }
    return [dict create lines $lines failed $failed]
}

# Supply energy of each window, less the leakage over it
proc column_energy::simulated {values leakage} {
    set window [dict get $values window]
    set result [dict create]
    foreach edge {rise fall} {
        dict set result $edge [expr {[dict get $values energy_$edge] - $leakage * $window}]
    }
    return $result
}

# =============================================================================
# Command line
# =============================================================================

proc column_energy::main {arguments} {
    variable cell
    variable corner
    variable pin
    variable slew
    variable tolerance
    if {[llength $arguments] != 3} {
        error "usage: column_energy.tcl LIMITS LIBERTY WORK"
    }
    lassign $arguments limits liberty_path work
    set corners [corners::read $limits]
    if {![dict exists $corners $corner]} {
        error "$limits has no corner $corner"
    }
    set corner_values [dict get $corners $corner]
    set netlist [char::netlist $cell]
    set liberty [liberty_figures $liberty_path $cell $pin $slew]

    set name $cell/$corner/energy
    set logs [bench::run [list [bench::job $work $name [deck $netlist $corner_values]]] 1]
    set values [bench::values [dict get $logs $name] {energy_rise energy_fall window} \
        [list [dict get $corner_values temp]]]

    set result [compare [simulated $values [dict get $liberty leakage]] $liberty $tolerance]
    puts [format "%s %s at %s, slew %.0f ps, CLK low" $cell $pin $corner [expr {$slew * 1e12}]]
    puts [join [dict get $result lines] \n]
    if {[llength [dict get $result failed]] > 0} {
        error "data energy of $pin differs from Liberty on [join [dict get $result failed] { and }]"
    }
}

bench::command_line [info script] column_energy::main
