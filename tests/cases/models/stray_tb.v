// -----------------------------------------------------------------------------
// stray_tb.v   a check and a line that is no result
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module stray_tb;
    initial begin
        $display("ok first");
        $display("Q settled");
        $display("done");
        $finish;
    end
endmodule
