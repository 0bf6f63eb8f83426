# -----------------------------------------------------------------------------
# cells.tcl   pin roles of the characterised flip-flops
# -----------------------------------------------------------------------------

namespace eval cells {
    variable table [dict create]
}

# Each cell lists its ports in the order of its extracted subcircuit and a
# role for every port: power and ground pins, the clock, data and output,
# and inputs held at a level. Storage gives the levels of the latch nodes in
# each state as expressions of CLK, D and Q, for the leakage nodesets.

dict set cells::table ir_dffp_c2mos_1 {
    ports    {CLK D SLEEP SLEEPB KAPWR VGND VPWR Q}
    power    {VPWR KAPWR}
    ground   {VGND}
    clock    CLK
    data     D
    output   Q
    held     {SLEEP 0 SLEEPB 1}
    through  {SLEEP SLEEPB}
    supplies {VPWR primary_power VGND primary_ground KAPWR nwell}
    area     50.048
    storage  {
        m   {$CLK ? !$Q : !$D}
        mb  {$CLK ? $Q : $D}
        n   {!$Q}
    }
}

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

# Node of the testbench that each port of the cell joins.
proc cells::nodes {cell} {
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
        } elseif {$port eq [dict get $cell data]} {
            lappend nodes d
        } elseif {$port eq [dict get $cell output]} {
            lappend nodes q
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
