// -----------------------------------------------------------------------------
// ir_col4_c2mos.v   timing model of the 4-bit baseline column
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ir_col4_c2mos (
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
    input  wire       CLK;
    input  wire [3:0] D;
    input  wire       SLEEP;
    input  wire       SLEEPB;
    input  wire       SAVE;
    input  wire       SAVEB;
    input  wire       CLAMP;
`ifdef USE_POWER_PINS
    input  wire       KAPWR;
    input  wire       VGND;
    input  wire       VPWR;
`endif
    output reg  [3:0] Q;

    // Each bit is one baseline slice, with SLEEP, SLEEPB, SAVE, SAVEB and
    // CLAMP as feed-through tracks that drive nothing. The supply pins are
    // ports only.

    // toggled by a failed timing check of one bit
    reg notifier_0, notifier_1, notifier_2, notifier_3;

    // state
    always @(posedge CLK)
        Q <= D;

    // A timing violation leaves its bit unknown until the next clean
    // capture. The unknown is written after a zero delay so that it lands
    // after a capture at the same clock edge, whichever of the processes the
    // simulator starts first.
    always @(notifier_0) begin
        #0;
        Q[0] <= 1'bx;
    end
    always @(notifier_1) begin
        #0;
        Q[1] <= 1'bx;
    end
    always @(notifier_2) begin
        #0;
        Q[2] <= 1'bx;
    end
    always @(notifier_3) begin
        #0;
        Q[3] <= 1'bx;
    end

    // The block between the markers is filled in from the column's own
    // Liberty by char/specify.tcl, which writes a separate generated copy.
    // specify from Liberty: begin
    // specify from Liberty: end

endmodule
`endcelldefine

`default_nettype wire
