// case hand model with its begin marker twice
module case_dff (CLK, D, Q);
    input  wire CLK;
    input  wire D;
    output reg  Q;
    reg notifier;

    always @(posedge CLK)
        Q <= D;

    // specify from Liberty: begin
    // specify from Liberty: begin
    // the lines between the markers are replaced
    // specify from Liberty: end

endmodule
