// ----------------------------------------------------------------------------
// pair.v   two register columns and their tie cell
// ----------------------------------------------------------------------------

module pair (
    input  wire       clk,
    input  wire [7:0] d,
    output wire [7:0] q
);

    wire low;
    wire high;

    sky130_fd_sc_hd__conb_1 tie (.HI(high), .LO(low));

    ir_col4_c2mos column_low (.CLK(clk), .D(d[3:0]), .SLEEP(low), .SLEEPB(high),
        .SAVE(low), .SAVEB(high), .CLAMP(low), .Q(q[3:0]));
    ir_col4_c2mos column_high (.CLK(clk), .D(d[7:4]), .SLEEP(low), .SLEEPB(high),
        .SAVE(low), .SAVEB(high), .CLAMP(low), .Q(q[7:4]));

endmodule
