// ---------------------------------------------------------------------------
// tb_trim_reset.sv         weyro_ctrl outputs through reset and restart
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module reset_harness #(
    parameter string      LABEL    = "reduced",
    parameter int         WINDOW   = 4,
    parameter int         TARGET   = 16,
    parameter int         DWELL    = 1,
    parameter logic [1:0] MODE     = 2'b01,
    parameter real        PHASE_NS = 137.5
);

    localparam real REF_NS  = 1000.0;
    localparam real GOAL_NS = REF_NS * WINDOW / TARGET;
    localparam int  LIMIT   = 11 * WINDOW + 3;
    localparam int  LONGEST = 4 * 12 * ((DWELL != 0) ? DWELL : 105 / 6);

    logic       ref_clk = 1'b0;
    logic       osc_clk = 1'b0;
    logic       rst_n;
    logic       start   = 1'b0;
    logic [1:0] coarse;
    logic [5:0] trim;
    logic [4:0] spread;
    logic       done;

    real speed     = 1.0;
    real half_ns;
    bit  watching  = 1'b0;
    bit  finished  = 1'b0;
    int  samples   = 0;
    int  unknown   = 0;
    int  failures  = 0;

    weyro_ctrl #(.WINDOW(WINDOW), .TARGET(TARGET), .DWELL(DWELL)) dut (
        .REF_CLK (ref_clk),
        .OSC_CLK (osc_clk),
        .RST_N   (rst_n),
        .START   (start),
        .MODE    (MODE),
        .COARSE  (coarse),
        .TRIM    (trim),
        .SPREAD  (spread),
        .DONE    (done)
    );

    // =======================================================================
    // Clocks
    // =======================================================================

    // tt fit of the search bench's model, with spread units like the bank's
    function automatic real period_ns(input logic [1:0] pins, input logic [5:0] code, input logic [4:0] level);
        real units;
        if ($isunknown(pins))  pins  = 2'b00;
        if ($isunknown(code))  code  = 6'd0;
        if ($isunknown(level)) level = 5'd16;
        units = 95.70 + code + 0.13 * (63 - code)
              + (pins[0] ? 60.26 : 0.13 * 60.26) + (pins[1] ? 59.34 : 0.13 * 59.34)
              + 0.87 * (int'(level) - 16);
        return (1.12309 * units + 57.289) / speed;
    endfunction

    function automatic logic [1:0] range_pins(input int range);
        return {range >= 2, range >= 1};
    endfunction

    // A die with the target at code 32 of a range trims in that range,
    // because adjacent ranges overlap.
    function automatic real range_speed(input int range);
        return period_ns(range_pins(range), 6'd32, 5'd16) * speed / GOAL_NS;
    endfunction

    always #(REF_NS / 2.0) ref_clk = ~ref_clk;

    // The period is read just after the rise, once TRIM and COARSE have
    // taken that rise's update.
    initial begin
        #(PHASE_NS);
        forever begin
            osc_clk = 1'b1;
            #1e-6;
            half_ns = 0.5 * period_ns(coarse, trim, spread);
            #(half_ns - 1e-6);
            osc_clk = 1'b0;
            #(half_ns);
        end
    end

    // =======================================================================
    // Checks
    // =======================================================================

    // every X or Z output bit at an edge of either clock is one unknown
    logic [13:0] outputs;

    always @(posedge ref_clk or negedge ref_clk or posedge osc_clk or negedge osc_clk)
        if (watching) begin
            outputs = {coarse, trim, spread, done};
            samples++;
            for (int index = 0; index < 14; index++)
                if ($isunknown(outputs[index])) unknown++;
        end

    function automatic bit cleared;
        return {coarse, trim, done} === 9'd0 && spread === 5'd16;
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", LABEL, message);
        end
    endtask

    task automatic pulse_start;
        #211 start = 1'b1;
        repeat (2) @(posedge ref_clk);
        #211 start = 1'b0;
    endtask

    // the spread code away from its centre within two sweeps, LONGEST being
    // more than any sweep of the table
    task automatic wait_sweep(output bit reached);
        fork
            wait (spread !== 5'd16 && !$isunknown(spread));
            repeat (2 * LONGEST) @(posedge osc_clk);
        join_any
        disable fork;
        reached = spread !== 5'd16 && !$isunknown(spread);
    endtask

    // DONE within LIMIT reference cycles of the last START
    task automatic wait_done(output bit reached);
        fork
            wait (done === 1'b1);
            repeat (LIMIT - 2) @(posedge ref_clk);
        join_any
        disable fork;
        reached = done === 1'b1;
    endtask

    // =======================================================================
    // Phases
    // =======================================================================

    // reset in the middle of a search of one range, then a restart there
    task automatic reset_and_restart(input int range, input string name);
        bit reached;

        speed = range_speed(range);
        repeat (WINDOW / 2 + 1) @(posedge ref_clk);
        pulse_start();
        repeat (5 * WINDOW) @(posedge ref_clk);
        #313;
        check(done === 1'b0 && coarse === range_pins(range) && trim !== 6'd0,
              $sformatf("not in a %s-range search when reset", name));
        rst_n = 1'b0;
        #1;
        check(done === 1'b0, "DONE not cleared at once by reset");
        @(posedge osc_clk);
        #1;
        check(trim === 6'd0 && coarse === 2'b00 && spread === 5'd16,
              "TRIM, COARSE or SPREAD not cleared on the first OSC_CLK rise of reset");
        repeat (2 * WINDOW) @(posedge ref_clk);
        check(cleared(), "outputs moved while reset was held");
        #389 rst_n = 1'b1;
        $display("phase %s reset_in_%s_search", LABEL, name);

        repeat (3) @(posedge ref_clk);
        pulse_start();
        wait_done(reached);
        check(reached, $sformatf("no DONE after the restart in the %s range", name));
        check(coarse === range_pins(range), $sformatf("restart did not reach the %s range", name));
        if (reached) $display("phase %s done_after_%s_restart", LABEL, name);
    endtask

    initial begin
        bit reached;

        // power-up reset with both clocks running, outputs watched from the
        // first OSC_CLK rise on
        rst_n = 1'b0;
        @(posedge osc_clk);
        #1;
        watching = 1'b1;
        repeat (3 + WINDOW / 4) @(posedge ref_clk);
        check(cleared(), "outputs not cleared by power-up reset");
        #389 rst_n = 1'b1;
        @(posedge osc_clk);
        $display("phase %s reset_seen", LABEL);

        // first search
        repeat (WINDOW + 3) @(posedge ref_clk);
        pulse_start();
        wait_done(reached);
        check(reached, "no DONE after the first START");
        if (reached) $display("phase %s done_first", LABEL);

        reset_and_restart(0, "fastest");
        reset_and_restart(1, "middle");
        reset_and_restart(2, "slowest");

        // START again during a search must not restart it
        speed = 1.0;
        repeat (WINDOW / 3 + 2) @(posedge ref_clk);
        pulse_start();
        fork
            wait_done(reached);
            begin
                repeat (3 * WINDOW) @(posedge ref_clk);
                pulse_start();
            end
        join
        check(reached, "no DONE within the limit of the first START when START came again");
        if (reached) $display("phase %s done_after_second_start", LABEL);

        // reset in the middle of a sweep, then the sweep again
        wait_sweep(reached);
        check(reached, "the spread code never left its centre after DONE");
        if (reached) $display("phase %s spread_running", LABEL);
        repeat (LONGEST / 8) @(posedge osc_clk);
        #(0.3 * GOAL_NS) rst_n = 1'b0;
        @(posedge osc_clk);
        #1;
        check(spread === 5'd16, "SPREAD not at its centre on the first OSC_CLK rise of reset");
        repeat (2 * WINDOW) @(posedge ref_clk);
        check(cleared(), "outputs moved while reset was held");
        #389 rst_n = 1'b1;
        $display("phase %s reset_in_sweep", LABEL);
        wait_sweep(reached);
        check(reached, "the spread code never left its centre after reset");
        if (reached) $display("phase %s spread_after_reset", LABEL);

        repeat (2 * WINDOW) @(posedge ref_clk);
        check(samples > 0, "no output samples");
        $display("%s: window = %0d  target = %0d  dwell = %0d  mode = %b  samples = %0d  unknown = %0d  failures = %0d",
                 LABEL, WINDOW, TARGET, DWELL, MODE, samples, unknown, failures);
        finished = 1'b1;
    end

endmodule

module tb_trim_reset;

    reset_harness #(.LABEL("reduced"),    .WINDOW(4),   .TARGET(16),   .DWELL(1), .MODE(2'b01), .PHASE_NS(137.5)) reduced ();
    reset_harness #(.LABEL("production"), .WINDOW(512), .TARGET(2048), .DWELL(0), .MODE(2'b10), .PHASE_NS(611.5)) production ();

    initial begin
        wait (reduced.finished && production.finished);
        $display("unknown_outputs = %0d", reduced.unknown + production.unknown);
        $display("tb_trim_reset: end");
        $finish;
    end

endmodule
