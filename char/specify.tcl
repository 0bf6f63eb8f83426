#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# specify.tcl   specify block of a hand-written model from Liberty
# -----------------------------------------------------------------------------

foreach part {liberty_reader report} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval specify {
    variable command "tclsh char/specify.tcl"
    variable begin   "// specify from Liberty: begin"
    variable end     "// specify from Liberty: end"

    # The clock to output delay is the cell_rise and cell_fall entry nearest
    # 0.1 ns input transition and 0.005 pF load, read from the table without
    # interpolation, and a tie goes to the smaller index value. Setup and hold
    # are the greatest entry of their table, which is the safe side of both.
    # The library must be in 1ns and pF, and values are printed in ns with
    # three decimals.
    variable transition 0.1
    variable load       0.005

    # Index values are decimals that do not subtract exactly in binary, so
    # distances within this fraction of the target count as a tie.
    variable tie 1e-9
}

# =============================================================================
# Picking values
# =============================================================================

# position of the index entry nearest a target, the smaller one on a tie
proc specify::nearest {index target} {
    variable tie

    set best 0
    set bestDistance [expr {abs([lindex $index 0] - $target)}]
    set margin [expr {abs($target) * $tie}]
    for {set i 1} {$i < [llength $index]} {incr i} {
        set distance [expr {abs([lindex $index $i] - $target)}]
        if {$distance < $bestDistance - $margin} {
            set best $i
            set bestDistance $distance
        }
    }
    return $best
}

# greatest entry of a one- or two-index table
proc specify::greatest {table} {
    set values [concat {*}[dict get $table values]]
    return [tcl::mathfunc::max {*}$values]
}

# entry of a two-index table nearest the transition and load targets
proc specify::delay {table} {
    variable transition
    variable load

    if {[llength [dict get $table index_2]] == 0} {
        error "table [dict get $table name] has no index_2 (load)"
    }
    set row [nearest [dict get $table index_1] $transition]
    set column [nearest [dict get $table index_2] $load]
    return [lindex [dict get $table values] $row $column]
}

# value in ns with three decimals, without a negative zero
proc specify::ns {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

# =============================================================================
# Liberty
# =============================================================================

proc specify::check_units {library} {
    set attributes [dict get $library attributes]
    if {![dict exists $attributes time_unit]} {
        error "[liberty::describe $library] has no time_unit, 1ns is required"
    }
    set unit [dict get $attributes time_unit]
    if {$unit ne "1ns"} {
        error "[liberty::describe $library] has time_unit $unit, 1ns is required"
    }

    lassign [liberty::complex $library capacitive_load_unit] scale unit
    if {![string is double -strict $scale] || $scale != 1 || [string tolower $unit] ne "pf"} {
        error "[liberty::describe $library] has capacitive_load_unit ($scale, $unit), (1, pf) is required"
    }
}

# Delay tables must have input transition on index_1 and load on index_2,
# as the targets are picked per axis.
proc specify::check_axes {library table} {
    liberty::check_axes $library $table {variable_1 input_net_transition variable_2 total_output_net_capacitance}
}

# the one timing group of a pin with related pin and timing type
proc specify::timing {cell pin related type} {
    set found [liberty::find_timing $pin $related $type]
    set where "pin [lindex [dict get $pin args] 0] of [liberty::describe $cell]"
    if {[llength $found] == 0} {
        error "no $type timing group related to $related on $where"
    }
    if {[llength $found] > 1} {
        error "[llength $found] $type timing groups related to $related on $where, expected one"
    }
    return [lindex $found 0]
}

# a table of a timing group, with the pin and cell named on error
proc specify::table {cell pin timing name} {
    try {
        return [liberty::read_table $timing $name]
    } on error {message} {
        error "pin [lindex [dict get $pin args] 0] of [liberty::describe $cell]: $message"
    }
}

# Delays and limits of a cell in ns as a dict: rise, fall, setup_rise,
# hold_rise, setup_fall and hold_fall. Rise and fall of the limits are
# those of the data pin.
proc specify::timing_values {library cellName {clock CLK} {data D} {output Q}} {
    check_units $library
    set cell [liberty::find_cell $library $cellName]

    # clock to output
    set outputPin [liberty::find_pin $cell $output]
    set edge [timing $cell $outputPin $clock rising_edge]
    foreach {key name} {rise cell_rise fall cell_fall} {
        set table [table $cell $outputPin $edge $name]
        check_axes $library $table
        dict set result $key [delay $table]
    }

    # setup and hold of the data pin
    set dataPin [liberty::find_pin $cell $data]
    foreach check {setup hold} {
        set group [timing $cell $dataPin $clock ${check}_rising]
        foreach {edgeName name} {rise rise_constraint fall fall_constraint} {
            dict set result ${check}_$edgeName [greatest [table $cell $dataPin $group $name]]
        }
    }
    return $result
}

# =============================================================================
# Verilog
# =============================================================================

# Values of every bit as a list of data pin, output pin and values. A
# column's bus D pairs with its bus Q bit by bit.
proc specify::bits_values {library cellName {clock CLK} {data D} {output Q}} {
    set cell [liberty::find_cell $library $cellName]
    set datas [liberty::bits $cell $data]
    set outputs [liberty::bits $cell $output]
    if {[llength $datas] != [llength $outputs]} {
        error "[liberty::describe $cell] has [llength $datas] bits of $data and [llength $outputs] of $output"
    }
    set bits {}
    foreach dataPin $datas outputPin $outputs {
        lappend bits [list $dataPin $outputPin [timing_values $library $cellName $clock $dataPin $outputPin]]
    }
    return $bits
}

# specify block, one line per list element, indented by indent
proc specify::block {values indent {clock CLK} {data D} {output Q}} {
    return [bits_block [list [list $data $output $values]] $indent $clock]
}

# name of a pin without its bit index
proc specify::bus {pin} {
    regsub {\[\d+\]$} $pin "" name
    return $name
}

# Each bit of a bus has a notifier of its own, so that a violation makes
# only that bit unknown.
proc specify::notifier {pin} {
    if {[regexp {\[(\d+)\]$} $pin -> bit]} {
        return notifier_$bit
    }
    return notifier
}

# A column's bits share one full path from the clock to the whole output bus,
# because Icarus Verilog applies a path on a bit select to the whole vector
# and then stops on the width. The path takes the greatest rise and the
# greatest fall over the bits, the late side of every bit.
proc specify::path {bits clock} {
    if {[llength $bits] == 1} {
        lassign [lindex $bits 0] data output values
        set rise [dict get $values rise]
        set fall [dict get $values fall]
        return "(posedge $clock => ($output +: $data)) = ([ns $rise], [ns $fall]);"
    }

    set datas [lsort -unique [lmap bit $bits {bus [lindex $bit 0]}]]
    set outputs [lsort -unique [lmap bit $bits {bus [lindex $bit 1]}]]
    if {[llength $datas] != 1 || [llength $outputs] != 1} {
        error "bits of [join $datas {, }] and [join $outputs {, }] are not one data bus and one output bus"
    }
    set rise [tcl::mathfunc::max {*}[lmap bit $bits {dict get [lindex $bit 2] rise}]]
    set fall [tcl::mathfunc::max {*}[lmap bit $bits {dict get [lindex $bit 2] fall}]]
    return "(posedge $clock *> ($outputs +: $datas)) = ([ns $rise], [ns $fall]);"
}

proc specify::bits_block {bits indent clock} {
    set lines [list "${indent}specify" "${indent}    [path $bits $clock]"]
    foreach bit $bits {
        lassign $bit data output values
        foreach {edge key} {posedge rise negedge fall} {
            lappend lines "${indent}    \$setuphold(posedge $clock, $edge $data, [ns [dict get $values setup_$key]], [ns [dict get $values hold_$key]], [notifier $data]);"
        }
    }
    lappend lines "${indent}endspecify"
    return $lines
}

# Hand model text with the lines between its markers replaced by a specify
# block. name is used in messages.
proc specify::splice {hand values name {clock CLK} {data D} {output Q}} {
    variable begin
    variable end

    set lines [split $hand \n]
    set starts {}
    set stops {}
    set number 0
    foreach line $lines {
        if {[string trim $line] eq $begin} {
            lappend starts $number
        } elseif {[string trim $line] eq $end} {
            lappend stops $number
        }
        incr number
    }
    foreach {marker found} [list $begin $starts $end $stops] {
        if {[llength $found] != 1} {
            set at [lmap position $found {expr {$position + 1}}]
            error "$name has [llength $found] lines '$marker'[expr {[llength $at] ? " (lines [join $at {, }])" : ""}], expected exactly one"
        }
    }
    set start [lindex $starts 0]
    set stop [lindex $stops 0]
    if {$stop < $start} {
        error "$name has '$end' on line [expr {$stop + 1}] before '$begin' on line [expr {$start + 1}]"
    }

    regexp {^\s*} [lindex $lines $start] indent
    if {[llength $data] > 1} {
        set block [bits_block $values $indent $clock]
    } else {
        set block [block $values $indent $clock $data $output]
    }
    return [join [concat [lrange $lines 0 $start] $block [lrange $lines $stop end]] \n]
}

# Reads everything first and writes out last, so that a failed run leaves
# no output behind.
proc specify::generate {libertyPath cellName handPath outPath {clock CLK} {data D} {output Q}} {
    variable command

    set library [liberty::read $libertyPath]
    set bits [bits_values $library $cellName $clock $data $output]
    set hand [ngspice::read_text $handPath "hand model"]
    if {[llength $bits] == 1} {
        set values [lindex $bits 0 2]
        set body [splice $hand $values $handPath $clock $data $output]
    } else {
        set values $bits
        set datas [lmap bit $bits {lindex $bit 0}]
        set body [splice $hand $bits $handPath $clock $datas]
    }

    set header "// Generated by \"$command\" from [file tail $libertyPath] and the hand model [file tail $handPath]; do not edit."
    report::write $outPath "$header\n$body"
    return $values
}

proc specify::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh char/specify.tcl LIBERTY CELL HAND_VERILOG OUT_VERILOG"
    }
    lassign $arguments libertyPath cellName handPath outPath
    generate $libertyPath $cellName $handPath $outPath
    puts "wrote $outPath"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    try {
        specify::main $::argv
    } on error {message} {
        puts stderr "specify: $message"
        exit 1
    }
}
