// -----------------------------------------------------------------------------
// bit_select_path.v   two-bit register with a path on each bit
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module col2 (CLK, D, Q);
    input  wire       CLK;
    input  wire [1:0] D;
    output reg  [1:0] Q;

    always @(posedge CLK)
        Q <= D;

    specify
        (posedge CLK => (Q[0] +: D[0])) = (0.190, 0.290);
        (posedge CLK => (Q[1] +: D[1])) = (0.190, 0.290);
    endspecify
endmodule
