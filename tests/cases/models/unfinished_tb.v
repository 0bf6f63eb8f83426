// -----------------------------------------------------------------------------
// unfinished_tb.v   a check and no end line
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module unfinished_tb;
    initial begin
        $display("ok first");
        $finish;
    end
endmodule
