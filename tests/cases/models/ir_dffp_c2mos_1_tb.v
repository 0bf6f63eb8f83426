// -----------------------------------------------------------------------------
// ir_dffp_c2mos_1_tb.v   captures and setup violations of the slice model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ir_dffp_c2mos_1_tb;

    reg  CLK;
    reg  D;
    wire Q;

    ir_dffp_c2mos_1 dut (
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
    task expect(input [8*24-1:0] name, input value);
        if (Q === value)
            $display("ok %0s", name);
        else
            $display("error %0s: Q is %b, expected %b", name, Q, value);
    endtask

    // Icarus Verilog does not run timing checks, so the bench toggles the
    // notifier at the violated edge as a simulator that runs them does.
    task violate;
        dut.notifier = (dut.notifier === 1'b1) ? 1'b0 : 1'b1;
    endtask

    initial begin
        CLK = 0;
        D   = 0;

        // clean captures of 0, 1 and 0
        #10 CLK = 1;
        #0.5 expect("zero captured", 1'b0);
        #4.5 CLK = 0;
        #5 D = 1;
        #10 CLK = 1;
`ifdef TIMING
        #0.15 expect("rise held at 0.15", 1'b0);
        #0.09 expect("rise taken by 0.24", 1'b1);
        #0.26 expect("one captured", 1'b1);
`else
        #0.5 expect("one captured", 1'b1);
`endif
        #4.5 CLK = 0;
        #5 D = 0;
        #10 CLK = 1;
`ifdef TIMING
        #0.24 expect("fall held at 0.24", 1'b1);
        #0.26 expect("zero captured again", 1'b0);
`else
        #0.5 expect("zero captured again", 1'b0);
`endif
        #4.5 CLK = 0;

        // D rises 0.1 ns before the edge, the notifier toggled after CLK
        #14.9 D = 1;
        #0.1 CLK = 1;
        violate;
        #0.5 expect("setup, notifier after", 1'bx);
        #4.5 CLK = 0;

        // a clean capture clears the unknown
        #15 CLK = 1;
        #0.5 expect("one recaptured", 1'b1);
        #4.5 CLK = 0;

        // D falls 0.1 ns before the edge, the notifier toggled before CLK
        #14.9 D = 0;
        #0.1 violate;
        CLK = 1;
        #0.5 expect("setup, notifier before", 1'bx);
        #4.5 CLK = 0;
        #15 CLK = 1;
        #0.5 expect("zero recaptured", 1'b0);

        $display("done");
        $finish;
    end

endmodule
