// -----------------------------------------------------------------------------
// ir_dffp_c2mos_1.v   timing model of the baseline C2MOS slice
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ir_dffp_c2mos_1 (
    CLK,
    D,
    SLEEP,
    SLEEPB,
    SAVE,
    SAVEB,
    CLAMP,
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
    input  wire SAVE;
    input  wire SAVEB;
    input  wire CLAMP;
`ifdef USE_POWER_PINS
    input  wire KAPWR;
    input  wire VGND;
    input  wire VPWR;
`endif
    output reg  Q;

    // SLEEP, SLEEPB, SAVE, SAVEB and CLAMP are feed-through tracks of the
    // baseline and drive nothing. The supply pins are ports only, and their
    // levels are not checked.

    // toggled by a failed timing check
    reg notifier;

    // state
    always @(posedge CLK)
        Q <= D;

    // A timing violation leaves the state unknown until the next clean
    // capture. The unknown is written after a zero delay so that it lands
    // after a capture at the same clock edge, whichever of the two processes
    // the simulator starts first.
    always @(notifier) begin
        #0;
        Q <= 1'bx;
    end

    // The block between the markers is filled in from Liberty by
    // char/specify.tcl, which writes a separate generated copy.
    // specify from Liberty: begin
    // specify from Liberty: end

endmodule
`endcelldefine

`default_nettype wire
