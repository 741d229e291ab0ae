// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv : sequencer outputs known once pd is asserted
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// +clock_first runs clk from time 0, otherwise clk is unknown until after pd
// is asserted. +pd_float starts pd undriven (z) in place of unknown (x).
module sequencer_reset_tb;

    localparam real PERIOD      = 62.5;
    localparam real RESET_AT    = 210.3;
    localparam int  AWAKE_EDGES = 146;

    logic clk;
    logic pd;
    wire  en;
    wire  servo_wide;

    bit clock_first;
    bit clock_on = 1'b0;

    sequencer dut (
        .clk        (clk),
        .pd         (pd),
        .en         (en),
        .servo_wide (servo_wide)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // ============================================================ checks
    bit after_reset   = 1'b0;
    int checks        = 0;
    int unknown       = 0;
    int start_unknown = 0;

    task automatic check(input string point);
        checks++;
        if ($isunknown({en, servo_wide})) begin
            unknown++;
            if (unknown <= 20)
                $display("unknown output at %0.3f ns (%0s): pd %b, en %b, servo_wide %b",
                         $realtime, point, pd, en, servo_wide);
        end
    endtask

    always @(negedge clk)
        if (after_reset) check("clk fall");

    always @(en or servo_wide)
        if (after_reset) check("output change");

    // ============================================================ stimulus
    initial begin
        clock_first = $test$plusargs("clock_first");
        clk = clock_first ? 1'b0 : 1'bx;
        pd  = $test$plusargs("pd_float") ? 1'bz : 1'bx;
        clock_on = clock_first;

        // the outputs must start unknown, or the test shows nothing
        #(RESET_AT - 0.3);
        if ($isunknown(servo_wide)) start_unknown = 1;

        #0.3 pd = 1'b1;
        #0.01 after_reset = 1'b1;
        check("reset");

        if (!clock_first) begin
            #(3 * PERIOD);
            check("clock still unknown");
            clk = 1'b0;
            clock_on = 1'b1;
        end

        // power-down, a full wake-up and power-down again
        #(10 * PERIOD + 7.1) pd = 1'b0;
        #1 check("release");
        #((AWAKE_EDGES + 20) * PERIOD);
        pd = 1'b1;
        #1 check("power-down");
        #(5 * PERIOD);

        $display("start_unknown = %0d", start_unknown);
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
