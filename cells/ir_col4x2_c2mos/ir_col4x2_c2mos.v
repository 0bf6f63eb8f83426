// -----------------------------------------------------------------------------
// ir_col4x2_c2mos.v   two baseline columns side by side
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module ir_col4x2_c2mos (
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

    input  wire [1:0] CLK;
    input  wire [7:0] D;
    input  wire [1:0] SLEEP;
    input  wire [1:0] SLEEPB;
    input  wire [1:0] SAVE;
    input  wire [1:0] SAVEB;
    input  wire [1:0] CLAMP;
`ifdef USE_POWER_PINS
    input  wire       KAPWR;
    input  wire       VGND;
    input  wire       VPWR;
`endif
    output wire [7:0] Q;

    ir_col4_c2mos left (
        .CLK    (CLK[0]),
        .D      (D[3:0]),
        .SLEEP  (SLEEP[0]),
        .SLEEPB (SLEEPB[0]),
        .SAVE   (SAVE[0]),
        .SAVEB  (SAVEB[0]),
        .CLAMP  (CLAMP[0]),
`ifdef USE_POWER_PINS
        .KAPWR  (KAPWR),
        .VGND   (VGND),
        .VPWR   (VPWR),
`endif
        .Q      (Q[3:0])
    );

    ir_col4_c2mos right (
        .CLK    (CLK[1]),
        .D      (D[7:4]),
        .SLEEP  (SLEEP[1]),
        .SLEEPB (SLEEPB[1]),
        .SAVE   (SAVE[1]),
        .SAVEB  (SAVEB[1]),
        .CLAMP  (CLAMP[1]),
`ifdef USE_POWER_PINS
        .KAPWR  (KAPWR),
        .VGND   (VGND),
        .VPWR   (VPWR),
`endif
        .Q      (Q[7:4])
    );

endmodule

`default_nettype wire
