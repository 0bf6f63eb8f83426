// -----------------------------------------------------------------------------
// failing_tb.v   one passed and one failed check
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module failing_tb;
    initial begin
        $display("ok first");
        $display("error level: Q is 0, expected 1");
        $display("done");
        $finish;
    end
endmodule
