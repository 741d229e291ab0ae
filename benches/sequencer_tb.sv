// ----------------------------------------------------------------------------
// sequencer_tb.sv : sequencer against its wake-up reference model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD      = 62.5;
    localparam int  SYNC_STAGES = 2;
    localparam int  WIDE_CYCLES = 144;
    localparam int  AWAKE_EDGES = SYNC_STAGES + WIDE_CYCLES;
    localparam real MARGIN      = 2.0;
    localparam real MIN_PULSE   = 0.1;
    localparam int  SEGMENTS    = 80;
    localparam int  SHOWN       = 20;

    integer seed = 20261;

    logic clk = 1'b0;
    logic pd  = 1'bx;
    wire  en;
    wire  servo_wide;

    sequencer dut (
        .clk        (clk),
        .pd         (pd),
        .en         (en),
        .servo_wide (servo_wide)
    );

    // 16 MHz, rising edges half a period after each falling one
    always #(PERIOD / 2) clk = ~clk;

    // ============================================================ reference model
    // Every rising clk edge with pd low counts from the release, and pd high
    // clears the count (in the coverage block below). The first two edges pass
    // the synchroniser, servo_wide stays high for the next 144 and falls on the
    // last of them, and the gated clock has no edge after that one.
    int edges_since_release = 0;
    int model_gated_edges   = 0;
    int dut_gated_edges     = 0;

    always @(posedge clk)
        if (pd === 1'b0) begin
            if (edges_since_release < AWAKE_EDGES) model_gated_edges++;
            if (edges_since_release <= AWAKE_EDGES) edges_since_release++;
        end

    always @(posedge dut.gated_clk) dut_gated_edges++;

    function automatic logic expected_en();
        return !pd;
    endfunction

    function automatic logic expected_servo_wide();
        return pd !== 1'b0 || edges_since_release < AWAKE_EDGES;
    endfunction

    // ============================================================ checks
    bit checking = 1'b0;
    int checks   = 0;
    int failures = 0;

    task automatic check(input string point);
        logic want_en;
        logic want_wide;
        want_en   = expected_en();
        want_wide = expected_servo_wide();
        checks++;
        if (en !== want_en || servo_wide !== want_wide || dut_gated_edges != model_gated_edges) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns (%0s): pd %b, en %b want %b, servo_wide %b want %b, gated edges %0d want %0d",
                         $realtime, point, pd, en, want_en, servo_wide, want_wide,
                         dut_gated_edges, model_gated_edges);
        end
    endtask

    always @(negedge clk)
        if (checking) check("clk fall");

    always @(pd)
        if (checking) fork
            begin
                #1;
                check("after pd edge");
            end
        join_none

    // ============================================================ coverage
    int  full_counts      = 0;
    int  cut_counts       = 0;
    int  stopped_edges    = 0;
    int  short_pd_pulses  = 0;
    int  short_releases   = 0;
    real last_pd_edge     = -1.0e6;
    logic last_wide       = 1'b1;

    always @(posedge clk)
        if (pd === 1'b0 && edges_since_release > AWAKE_EDGES) stopped_edges++;

    always @(pd) begin
        if (pd === 1'b1 && edges_since_release > SYNC_STAGES && edges_since_release < AWAKE_EDGES)
            cut_counts++;
        if (pd === 1'b0 && $realtime - last_pd_edge < PERIOD) short_pd_pulses++;
        if (pd === 1'b1 && $realtime - last_pd_edge < PERIOD) short_releases++;
        last_pd_edge = $realtime;

        // model reset, after the coverage above has read the count
        if (pd === 1'b1) edges_since_release = 0;
    end

    always @(negedge clk) begin
        if (last_wide && !expected_servo_wide()) full_counts++;
        last_wide = expected_servo_wide();
    end

    // ============================================================ stimulus
    // pd moves only MARGIN or more away from a clock edge, where the model's
    // order of events is that of the circuit.
    task automatic clear_of_edges();
        real phase;
        phase = $realtime - PERIOD * $floor($realtime / PERIOD);
        if (phase < MARGIN)
            #(MARGIN - phase);
        else if (phase > PERIOD - MARGIN)
            #(PERIOD - phase + MARGIN);
        else if (phase > PERIOD / 2 - MARGIN && phase < PERIOD / 2 + MARGIN)
            #(PERIOD / 2 + MARGIN - phase);
    endtask

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    task automatic wait_ns(input real time_ns);
        #(time_ns);
        clear_of_edges();
    endtask

    task automatic wait_cycles(input int cycles);
        wait_ns(cycles * PERIOD + pick(0, 60000) / 1000.0);
    endtask

    // Every pd level lasts MIN_PULSE or more. A pd pulse of no width fires the
    // RTL's reset process with pd already low again, so it counts in place of
    // a reset, which no circuit does.
    real last_drive = 0.0;

    task automatic drive_pd(input logic level);
        if (pd !== level && $realtime - last_drive < MIN_PULSE)
            wait_ns(MIN_PULSE - ($realtime - last_drive));
        if (pd !== level) last_drive = $realtime;
        pd = level;
    endtask

    task automatic release_pd();
        drive_pd(1'b0);
    endtask

    task automatic assert_pd();
        drive_pd(1'b1);
    endtask

    // a pulse of pd shorter than a period, of either sense
    task automatic short_pulse(input logic level);
        logic rest;
        rest = pd;
        drive_pd(level);
        wait_ns(pick(100, 54000) / 1000.0);
        drive_pd(rest);
    endtask

    // release, then pd again after the given number of rising edges
    task automatic cut_after(input int edges);
        release_pd();
        repeat (edges) @(posedge clk);
        wait_ns(pick(2000, 58000) / 1000.0);
        assert_pd();
        wait_cycles(pick(1, 8));
    endtask

    initial begin
        // reset out of the unknown start
        #1 assert_pd();
        #1 checking = 1'b1;
        wait_cycles(10);

        // full count and the clock stopping after it
        release_pd();
        wait_cycles(AWAKE_EDGES + 30);
        assert_pd();
        wait_cycles(5);

        // pd again around the synchroniser and the end of the count
        for (int edges = 0; edges <= 4; edges++) cut_after(edges);
        for (int edges = AWAKE_EDGES - 3; edges <= AWAKE_EDGES + 2; edges++) cut_after(edges);
        repeat (6) cut_after(pick(SYNC_STAGES + 1, AWAKE_EDGES - 1));

        // short releases in power-down
        repeat (12) begin
            short_pulse(1'b0);
            wait_cycles(pick(0, 3));
        end

        // short pd pulses in the count and after it
        release_pd();
        wait_cycles(pick(10, 100));
        short_pulse(1'b1);
        wait_cycles(AWAKE_EDGES + 10);
        repeat (4) begin
            short_pulse(1'b1);
            wait_cycles(pick(0, AWAKE_EDGES + 20));
        end
        assert_pd();
        wait_cycles(3);

        // random power-down and awake spans
        repeat (SEGMENTS) begin
            if (pick(0, 3) == 0) short_pulse(1'b0);
            else                 wait_cycles(pick(0, 20));
            release_pd();
            case (pick(0, 3))
                0:       wait_ns(pick(100, 54000) / 1000.0);
                1:       wait_cycles(pick(0, 10));
                2:       wait_cycles(pick(10, AWAKE_EDGES));
                default: wait_cycles(pick(AWAKE_EDGES, AWAKE_EDGES + 60));
            endcase
            if (pick(0, 2) == 0) begin
                short_pulse(1'b1);
                wait_cycles(pick(0, AWAKE_EDGES + 20));
            end
            assert_pd();
        end
        wait_cycles(4);

        // every kind of event must have happened
        if (full_counts < 2 || cut_counts < 2 || stopped_edges < 1 || short_pd_pulses < 2 || short_releases < 2) begin
            failures++;
            $display("coverage short: %0d full counts, %0d cut counts, %0d edges stopped, %0d short pd pulses, %0d short releases",
                     full_counts, cut_counts, stopped_edges, short_pd_pulses, short_releases);
        end

        $display("full_counts = %0d", full_counts);
        $display("cut_counts = %0d", cut_counts);
        $display("stopped_edges = %0d", stopped_edges);
        $display("short_pd_pulses = %0d", short_pd_pulses);
        $display("short_releases = %0d", short_releases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
