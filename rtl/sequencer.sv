// ----------------------------------------------------------------------------
// sequencer.sv : wake-up sequencer for the analog core
// ----------------------------------------------------------------------------

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic en,
    output logic servo_wide
);

    localparam int WIDE_CYCLES = 144;

    logic       gated_clk;
    logic       clock_enable;
    logic [1:0] release_sync;
    logic [7:0] count;
    logic       done;

    // analog release
    assign en         = ~pd;
    assign servo_wide = ~done;

    // clock gate
    // pd reaches the gate latch unsynchronised. The latch is closed while clk is high, so gated_clk
    // cannot glitch, and a late-resolving latch only shortens the first pulse, which reaches
    // release_sync[0] alone: every other flop then has D equal to its reset value.
    assign clock_enable = ~pd & ~done;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (clock_enable)
    );

    // pd release synchroniser
    always_ff @(posedge gated_clk or posedge pd)
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};

    // wide-mode counter
    always_ff @(posedge gated_clk or posedge pd)
        if (pd) begin
            count <= '0;
            done  <= 1'b0;
        end else if (release_sync[1] && !done) begin
            count <= count + 8'd1;
            done  <= (count == 8'(WIDE_CYCLES - 1));
        end

endmodule
