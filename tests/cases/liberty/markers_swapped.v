// case hand model with its markers swapped
module case_dff (CLK, D, Q);
    input  wire CLK;
    input  wire D;
    output reg  Q;
    reg notifier;

    always @(posedge CLK)
        Q <= D;

    // the lines between the markers are replaced
    // specify from Liberty: end
    // specify from Liberty: begin

endmodule
