// -----------------------------------------------------------------------------
// ir_col4_c2mos_tb.v   captures and a one-bit violation of the column model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ir_col4_c2mos_tb;

    reg        CLK;
    reg  [3:0] D;
    wire [3:0] Q;

    ir_col4_c2mos dut (
        .CLK    (CLK),
        .D      (D),
        .SLEEP  (1'b0),
        .SLEEPB (1'b1),
        .SAVE   (1'b0),
        .SAVEB  (1'b1),
        .CLAMP  (1'b0),
`ifdef USE_POWER_PINS
        .KAPWR  (1'b1),
        .VGND   (1'b0),
        .VPWR   (1'b1),
`endif
        .Q      (Q)
    );

    // results
    task expect(input [8*24-1:0] name, input [3:0] value);
        if (Q === value)
            $display("ok %0s", name);
        else
            $display("error %0s: Q is %b, expected %b", name, Q, value);
    endtask

    // Icarus Verilog does not run timing checks, so the bench toggles the
    // notifier of bit 2 at the violated edge as a simulator that runs them
    // does.
    task violate;
        dut.notifier_2 = (dut.notifier_2 === 1'b1) ? 1'b0 : 1'b1;
    endtask

    initial begin
        CLK = 0;
        D   = 4'b0000;

        // clean captures, every bit moving as bit 0 does
        #10 CLK = 1;
        #0.5 expect("zeros captured", 4'b0000);
        #4.5 CLK = 0;
        #5 D = 4'b1111;
        #10 CLK = 1;
`ifdef TIMING
        #0.15 expect("rise held at 0.15", 4'b0000);
        #0.09 expect("rise taken by 0.24", 4'b1111);
        #0.26 expect("ones captured", 4'b1111);
`else
        #0.5 expect("ones captured", 4'b1111);
`endif
        #4.5 CLK = 0;
        #5 D = 4'b0000;
        #10 CLK = 1;
`ifdef TIMING
        #0.24 expect("fall held at 0.24", 4'b1111);
        #0.26 expect("zeros captured again", 4'b0000);
`else
        #0.5 expect("zeros captured again", 4'b0000);
`endif
        #4.5 CLK = 0;
`ifdef MIXED

        // bits that rise and fall at one edge, and bit 0 held
        #5 D = 4'b1010;
        #10 CLK = 1;
        #0.15 expect("bit 0 held, rise at 0.15", 4'b0000);
        #0.09 expect("bit 0 held, rise at 0.24", 4'b1010);
        #0.26 expect("1010 captured", 4'b1010);
        #4.5 CLK = 0;
        #5 D = 4'b0000;
        #10 CLK = 1;
        #0.24 expect("bit 0 held, fall at 0.24", 4'b1010);
        #0.26 expect("zeros captured third", 4'b0000);
        #4.5 CLK = 0;
        #5 D = 4'b0110;
        #10 CLK = 1;
        #0.26 expect("0110 captured", 4'b0110);
        #4.5 CLK = 0;
        #5 D = 4'b1001;
        #10 CLK = 1;
        #0.24 expect("mixed at 0.24", 4'b1111);
        #0.26 expect("1001 captured", 4'b1001);
        #4.5 CLK = 0;
`endif

        // D[2] falls 0.1 ns before the edge, the other bits early
        #5 D = 4'b0101 | 4'b0100;
        #9.9 D[2] = 1'b0;
        #0.1 CLK = 1;
        violate;
        #0.5 expect("setup on bit 2, after", 4'b0x01);
        #4.5 CLK = 0;

        // a clean capture clears the unknown
        #15 CLK = 1;
        #0.5 expect("0001 recaptured", 4'b0001);
        #4.5 CLK = 0;

        // D[2] rises 0.1 ns before the edge, the notifier toggled before CLK
        #5 D = 4'b1010;
        #9.9 D[2] = 1'b1;
        #0.1 violate;
        CLK = 1;
        #0.5 expect("setup on bit 2, before", 4'b1x10);
        #4.5 CLK = 0;
        #15 CLK = 1;
        #0.5 expect("1110 recaptured", 4'b1110);

        $display("done");
        $finish;
    end

endmodule
