// -----------------------------------------------------------------------------
// empty_tb.v   an end line and no check
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module empty_tb;
    initial begin
        $display("done");
        $finish;
    end
endmodule
