// Test input: one baseline slice between two ports, for OpenSTA's hold check.
module one_flop (clk, d, q);
    input  clk;
    input  d;
    output q;

    ir_dffp_c2mos_1 flop (.CLK(clk), .D(d), .Q(q));
endmodule
