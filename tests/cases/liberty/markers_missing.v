// case hand model without its end marker
module case_dff (CLK, D, Q);
    input  wire CLK;
    input  wire D;
    output reg  Q;
    reg notifier;

    always @(posedge CLK)
        Q <= D;

    // specify from Liberty: begin
    // the lines between the markers are replaced

endmodule
