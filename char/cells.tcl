# -----------------------------------------------------------------------------
# cells.tcl   pin roles of the characterised flip-flops
# -----------------------------------------------------------------------------

namespace eval cells {
    variable table [dict create]
}

# Each cell lists its ports in the order of its extracted subcircuit and a
# role for every port: power and ground pins, the clock, data and output,
# and inputs held at a level. A column lists one data and one output pin for
# each bit, in bit order. Storage gives the levels of the latch nodes in
# each state as expressions of CLK, D and Q, for the leakage nodesets.

dict set cells::table ir_dffp_c2mos_1 {
    ports    {CLK D SLEEP SLEEPB SAVE SAVEB CLAMP KAPWR VGND VPWR Q}
    power    {VPWR KAPWR}
    ground   {VGND}
    clock    CLK
    data     D
    output   Q
    held     {SLEEP 0 SLEEPB 1 SAVE 0 SAVEB 1 CLAMP 0}
    through  {SLEEP SLEEPB SAVE SAVEB CLAMP}
    supplies {VPWR primary_power VGND primary_ground KAPWR nwell}
    area     50.048
    storage  {
        m   {$CLK ? !$Q : !$D}
        mb  {$CLK ? $Q : $D}
        n   {!$Q}
    }
}

# The column's bits all take the same state in every run, and its bit is
# the slice whose constraint tables start its searches.
dict set cells::table ir_col4_c2mos [dict create \
    bit      ir_dffp_c2mos_1 \
    ports    {CLK D[0] D[1] D[2] D[3] SLEEP SLEEPB SAVE SAVEB CLAMP KAPWR VGND VPWR
              Q[0] Q[1] Q[2] Q[3]} \
    power    {VPWR KAPWR} \
    ground   {VGND} \
    clock    CLK \
    data     {D[0] D[1] D[2] D[3]} \
    output   {Q[0] Q[1] Q[2] Q[3]} \
    held     {SLEEP 0 SLEEPB 1 SAVE 0 SAVEB 1 CLAMP 0} \
    through  {SLEEP SLEEPB SAVE SAVEB CLAMP} \
    supplies {VPWR primary_power VGND primary_ground KAPWR nwell} \
    area     200.192 \
    storage  [concat {*}[lmap bit {0 1 2 3} {
        list xbit${bit}_m {$CLK ? !$Q : !$D} xbit${bit}_mb {$CLK ? $Q : $D} xbit${bit}_n {!$Q}
    }]]]

dict set cells::table sky130_fd_sc_hd__dfxtp_1 {
    ports    {CLK D VGND VNB VPB VPWR Q}
    power    {VPWR VPB}
    ground   {VGND VNB}
    clock    CLK
    data     D
    output   Q
    held     {}
    area     20.0192
    storage  {
        a_466_413   {$CLK ? !$Q : !$D}
        a_634_159   {$CLK ? $Q : $D}
        a_891_413   {$Q}
        a_1059_315  {!$Q}
    }
}

dict set cells::table sky130_fd_sc_hd__nand2_1 {
    ports    {A B VGND VNB VPB VPWR Y}
    power    {VPWR VPB}
    ground   {VGND VNB}
}

proc cells::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "no pin roles for cell $name"
    }
    return [dict get $table $name]
}

# Testbench nodes of the data and output pins: d and q for one bit, data0
# and q0 onwards for a column. The decks' time variables are named d1, d2
# and so on, and a node of the same name would hide them after a run.
proc cells::data_nodes {cell} {
    set count [llength [dict get $cell data]]
    return [bit_nodes [expr {$count == 1 ? "d" : "data"}] $count]
}

proc cells::output_nodes {cell} {
    set count [llength [dict get $cell output]]
    if {$count != [llength [dict get $cell data]]} {
        error "cell has $count outputs for [llength [dict get $cell data]] data pins"
    }
    return [bit_nodes q $count]
}

proc cells::bit_nodes {stem count} {
    if {$count < 1} {
        error "cell has no $stem pin"
    }
    if {$count == 1} {
        return $stem
    }
    set nodes {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend nodes $stem$bit
    }
    return $nodes
}

# Suffix of the printed names of each output: none for one bit, _q0 onwards
# for a column.
proc cells::suffixes {cell} {
    set nodes [output_nodes $cell]
    if {[llength $nodes] == 1} {
        return [list {}]
    }
    return [lmap node $nodes {string cat _ $node}]
}

# Node of the testbench that each port of the cell joins.
proc cells::nodes {cell} {
    set data [dict get $cell data]
    set output [dict get $cell output]
    set data_nodes [data_nodes $cell]
    set output_nodes [output_nodes $cell]
    set nodes {}
    foreach port [dict get $cell ports] {
        if {$port in [dict get $cell power]} {
            lappend nodes vdd
        } elseif {$port in [dict get $cell ground]} {
            lappend nodes 0
        } elseif {[dict exists $cell held $port]} {
            lappend nodes [string tolower $port]
        } elseif {$port eq [dict get $cell clock]} {
            lappend nodes clk
        } elseif {[set bit [lsearch -exact $data $port]] >= 0} {
            lappend nodes [lindex $data_nodes $bit]
        } elseif {[set bit [lsearch -exact $output $port]] >= 0} {
            lappend nodes [lindex $output_nodes $bit]
        } else {
            error "port $port has no role"
        }
    }
    return $nodes
}

# Level, 0 or 1, of each storage node in one state.
proc cells::storage {cell clock data stored} {
    set levels {}
    dict for {node expression} [dict get $cell storage] {
        set level [expr [string map [list \$CLK $clock \$D $data \$Q $stored] $expression]]
        lappend levels $node [expr {$level ? 1 : 0}]
    }
    return $levels
}
