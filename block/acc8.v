// ----------------------------------------------------------------------------
// acc8.v   8-bit sample accumulator on two register columns
// ----------------------------------------------------------------------------

module acc8 (
    input  wire       clk,
    input  wire       load,
    input  wire       clear,
    input  wire [7:0] sample,
    output wire [7:0] acc
);

    wire [7:0] sum = acc + sample;
    wire [7:0] next_acc = clear ? sample : (load ? sum : acc);

    // The baseline columns leave the five sleep tracks unused, so they are
    // tied to their inactive levels rather than left floating.
    wire sleep;
    wire sleep_b;
    wire save;
    wire save_b;
    wire clamp;

    sky130_fd_sc_hd__conb_1 sleep_tie (
        .HI (sleep_b),
        .LO (sleep)
    );

    sky130_fd_sc_hd__conb_1 save_tie (
        .HI (save_b),
        .LO (save)
    );

    sky130_fd_sc_hd__conb_1 clamp_tie (
        .LO (clamp)
    );

    // state bits
    ir_col4_c2mos column_low (
        .CLK    (clk),
        .D      (next_acc[3:0]),
        .SLEEP  (sleep),
        .SLEEPB (sleep_b),
        .SAVE   (save),
        .SAVEB  (save_b),
        .CLAMP  (clamp),
        .Q      (acc[3:0])
    );

    ir_col4_c2mos column_high (
        .CLK    (clk),
        .D      (next_acc[7:4]),
        .SLEEP  (sleep),
        .SLEEPB (sleep_b),
        .SAVE   (save),
        .SAVEB  (save_b),
        .CLAMP  (clamp),
        .Q      (acc[7:4])
    );

endmodule
