// -----------------------------------------------------------------------------
// ir_dffp_c2mos_1.v   hand-written model of the baseline C2MOS slice
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ir_dffp_c2mos_1 (
    CLK,
    D,
    SLEEP,
    SLEEPB,
`ifdef USE_POWER_PINS
    KAPWR,
    VGND,
    VPWR,
`endif
    Q
);

    // ports
    input  wire CLK;
    input  wire D;
    input  wire SLEEP;
    input  wire SLEEPB;
`ifdef USE_POWER_PINS
    input  wire KAPWR;
    input  wire VGND;
    input  wire VPWR;
`endif
    output reg  Q;

    // SLEEP and SLEEPB are feed-through tracks of the baseline and drive
    // nothing. The supply pins are ports only, and their levels are not
    // checked.

    // A timing violation toggles notifier and nothing else. Q keeps the
    // sampled value instead of going to X.
    reg notifier;

    // state
    always @(posedge CLK)
        Q <= D;

    // The block between the markers is filled in from Liberty by
    // char/specify.tcl, which writes a separate generated copy.
    // specify from Liberty: begin
    // specify from Liberty: end

endmodule
`endcelldefine

`default_nettype wire
