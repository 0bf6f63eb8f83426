// -----------------------------------------------------------------------------
// narrow_tb.v   the two-bit case register driven from one bit
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module narrow_tb;
    reg        CLK;
    reg        D;
    wire [1:0] Q;

    col2 dut (.CLK(CLK), .D(D), .Q(Q));

    initial begin
        CLK = 0;
        D   = 1;
        #5 CLK = 1;
        #1 $display("ok one bit");
        $display("done");
        $finish;
    end
endmodule
