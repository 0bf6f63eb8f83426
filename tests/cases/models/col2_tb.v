// -----------------------------------------------------------------------------
// col2_tb.v   two captures of the two-bit case register
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module col2_tb;
    reg        CLK;
    reg  [1:0] D;
    wire [1:0] Q;

    col2 dut (.CLK(CLK), .D(D), .Q(Q));

    task expect(input [8*16-1:0] name, input [1:0] value);
        if (Q === value)
            $display("ok %0s", name);
        else
            $display("error %0s: Q is %b, expected %b", name, Q, value);
    endtask

    initial begin
        CLK = 0;
        D   = 2'b01;
        #5 CLK = 1;
        #1 expect("01", 2'b01);
        #4 CLK = 0;
        D = 2'b10;
        #5 CLK = 1;
        #1 expect("10", 2'b10);
        $display("done");
        $finish;
    end
endmodule
