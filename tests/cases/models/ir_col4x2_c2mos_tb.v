// -----------------------------------------------------------------------------
// ir_col4x2_c2mos_tb.v   captures and a one-bit violation of the pair model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ir_col4x2_c2mos_tb;

    reg  [1:0] CLK;
    reg  [7:0] D;
    wire [7:0] Q;

    ir_col4x2_c2mos dut (
        .CLK    (CLK),
        .D      (D),
        .SLEEP  (2'b00),
        .SLEEPB (2'b11),
        .SAVE   (2'b00),
        .SAVEB  (2'b11),
        .CLAMP  (2'b00),
`ifdef USE_POWER_PINS
        .KAPWR  (1'b1),
        .VGND   (1'b0),
        .VPWR   (1'b1),
`endif
        .Q      (Q)
    );

    // results
    task expect(input [8*24-1:0] name, input [7:0] value);
        if (Q === value)
            $display("ok %0s", name);
        else
            $display("error %0s: Q is %b, expected %b", name, Q, value);
    endtask

    // Icarus Verilog does not run timing checks, so the bench toggles the
    // notifier of the right column's bit 1 (Q[5]) at the violated edge as a
    // simulator that runs them does.
    task violate;
        dut.right.notifier_1 = (dut.right.notifier_1 === 1'b1) ? 1'b0 : 1'b1;
    endtask

    initial begin
        CLK = 2'b00;
        D   = 8'h00;

        // each column on its own clock
        #10 CLK = 2'b11;
        #0.5 expect("zeros captured", 8'h00);
        #4.5 CLK = 2'b00;
        #5 D = 8'hc5;
        #10 CLK = 2'b01;
        #0.5 expect("left only", 8'h05);
        #4.5 CLK = 2'b00;
        #15 CLK = 2'b10;
        #0.5 expect("right only", 8'hc5);
        #4.5 CLK = 2'b00;

        // D[5] rises 0.1 ns before the right column's edge
        #5 D = 8'h9a;
        #9.9 D[5] = 1'b1;
        #0.1 CLK = 2'b11;
        violate;
        #0.5 expect("setup on D[5]", 8'b10x11010);
        #4.5 CLK = 2'b00;
        #15 CLK = 2'b11;
        #0.5 expect("ba recaptured", 8'hba);

        $display("done");
        $finish;
    end

endmodule
