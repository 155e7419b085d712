// ---------------------------------------------------------------------------
// tb_trim_rate.sv          trim search duration and result against a model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_trim_rate #(
    parameter int WINDOW = 4,
    parameter int TARGET = 16,
    parameter int PROBE  = 63
);

    // =======================================================================
    // Oscillator model
    // =======================================================================
    // T = a*C + b with C in bank units. An off unit still adds about 13% of a
    // unit through its floating plate, and the loop delays are about 20% of
    // the period. The figures follow the bank and range benches at tt on the
    // extracted core (5.04 MHz at fast code 0, 14.1 fF a step).

    localparam real N_TIMING  = 116.0;
    localparam real N_COARSE  = 59.0;
    localparam real WIRING    = 1.0;
    localparam real RESIDUAL  = 0.13;
    localparam real UNIT_NS   = 1.19;
    localparam real DELAY_NS  = 40.0;
    localparam real REF_MHZ   = 1.0;
    localparam real GOAL_MHZ  = REF_MHZ * TARGET / WINDOW;
    localparam real QUANTUM   = 100.0 / TARGET;
    localparam int  LIMIT     = 10 * WINDOW + 3;
    localparam int  DIES      = 8;

    logic       ref_clk = 1'b0;
    logic       osc_clk = 1'b0;
    logic       rst_n;
    logic       start   = 1'b0;
    logic       coarse;
    logic [5:0] trim;
    logic       done;

    real     speed      = 1.0;
    real     flat_mhz   = 0.0;
    realtime last_rise  = -1.0;
    int      ref_cycles;
    int      longest    = 0;
    int      failures   = 0;
    bit      counting   = 1'b0;

    trim_search #(.WINDOW(WINDOW), .TARGET(TARGET), .PROBE(6'(PROBE))) dut (
        .REF_CLK (ref_clk),
        .OSC_CLK (osc_clk),
        .RST_N   (rst_n),
        .START   (start),
        .COARSE  (coarse),
        .TRIM    (trim),
        .DONE    (done)
    );

    function automatic real typical_mhz(input bit range, input int code);
        real units;
        units = N_TIMING + WIRING + code + RESIDUAL * (63 - code)
              + (range ? N_COARSE : RESIDUAL * N_COARSE);
        return 1000.0 / (UNIT_NS * units + DELAY_NS);
    endfunction

    // A flat oscillator ignores the code, so every count is exactly TARGET.
    function automatic real model_mhz(input bit range, input int code);
        return (flat_mhz > 0.0) ? flat_mhz : speed * typical_mhz(range, code);
    endfunction

    function automatic real error_pct(input bit range, input int code);
        return 100.0 * (model_mhz(range, code) / GOAL_MHZ - 1.0);
    endfunction

    // Die speeds against typical, from too slow for any code to too fast.
    function automatic real die_speed(input int index);
        case (index)
            0:       return 0.70;
            1:       return 0.80;
            2:       return 0.90;
            3:       return 1.00;
            4:       return 1.10;
            5:       return 1.20;
            6:       return 1.35;
            default: return 1.60;
        endcase
    endfunction

    // speed that puts the probe code at TARGET + offset counts
    function automatic real boundary_speed(input int offset);
        return REF_MHZ * (TARGET + offset) / WINDOW / typical_mhz(1'b0, PROBE);
    endfunction

    // =======================================================================
    // Clocks
    // =======================================================================

    always #(500.0 / REF_MHZ) ref_clk = ~ref_clk;

    always begin
        #(500.0 / model_mhz($isunknown(coarse) ? 1'b0 : coarse,
                            $isunknown(trim) ? 0 : int'(trim)));
        osc_clk = ~osc_clk;
    end

    always @(posedge ref_clk) if (counting) ref_cycles++;

    // =======================================================================
    // Checks
    // =======================================================================

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // plates may only move at the bottom of the ramp
    always @(posedge osc_clk) last_rise = $realtime;

    always @(trim or coarse)
        check($realtime == last_rise,
              $sformatf("TRIM or COARSE changed at %0.1f ns, away from OSC_CLK rise", $realtime));

    function automatic int nearest_code(input bit range);
        int best = 0;
        for (int code = 1; code < 64; code++)
            if ($abs(error_pct(range, code)) < $abs(error_pct(range, best))) best = code;
        return best;
    endfunction

    function automatic real local_step_pct(input bit range, input int code);
        real below;
        real above;
        below = (code > 0)  ? error_pct(range, code - 1) - error_pct(range, code) : 0.0;
        above = (code < 63) ? error_pct(range, code) - error_pct(range, code + 1) : 0.0;
        return (below > above) ? below : above;
    endfunction

    // A fine count must find the nearer code, short of two counts. A coarse
    // count is allowed two counts plus the local step, because each window
    // can read one count off and the last two windows both decide the code.
    function automatic real allowed_pct(input bit range, input int ideal);
        real step;
        step = local_step_pct(range, ideal);
        if (QUANTUM < step / 4.0) return $abs(error_pct(range, ideal)) + 2.0 * QUANTUM;
        return $abs(error_pct(range, ideal)) + 2.0 * QUANTUM + step;
    endfunction

    task automatic wait_osc_rises(input int count);
        repeat (count) @(posedge osc_clk);
        #1;
    endtask

    // =======================================================================
    // Reset and search
    // =======================================================================

    task automatic assert_reset(input string where);
        rst_n = 1'b0;
        #1;
        check(done === 1'b0, {"DONE not cleared at once by reset", where});
        wait_osc_rises(2);
        check(!$isunknown({done, coarse, trim}), {"outputs unknown after two OSC_CLK edges of reset", where});
        check(trim === 6'd0 && coarse === 1'b0, {"TRIM and COARSE not cleared by reset", where});
    endtask

    task automatic reset_die(input real die);
        speed = die;
        assert_reset("");
        #2000 rst_n = 1'b1;
        #3000;
    endtask

    task automatic search(input string label, input int lead, input bit pulse_again);
        int  ideal;
        bit  ideal_range;
        bit  boundary;
        bit  fine;
        bit  in_range;
        real probe_counts;
        real error;

        // Start away from any reference edge, at a varied point of the
        // window, and time the search in reference cycles from START to DONE.
        repeat (lead % WINDOW + 1) @(posedge ref_clk);
        #137;
        ref_cycles = 0;
        counting   = 1'b1;
        start      = 1'b1;
        #1000 start = 1'b0;
        #1000;
        check(done === 1'b0, {label, ": DONE still high after START"});

        fork
            wait (done === 1'b1);
            #(LIMIT * 1000.0 / REF_MHZ);
            begin
                if (pulse_again) begin
                    repeat (3 * WINDOW) @(posedge ref_clk);
                    #211 start = 1'b1;
                    #1000 start = 1'b0;
                end
                wait (done === 1'b1);
            end
        join_any
        disable fork;
        start    = 1'b0;
        counting = 1'b0;
        if (ref_cycles > longest) longest = ref_cycles;

        probe_counts = model_mhz(1'b0, PROBE) * WINDOW / REF_MHZ;
        ideal_range  = probe_counts > TARGET;
        boundary     = $abs(probe_counts - TARGET) <= 1.5;
        ideal        = nearest_code(coarse);
        fine         = QUANTUM < local_step_pct(coarse, ideal) / 4.0;
        in_range     = model_mhz(coarse, 63) <= GOAL_MHZ && GOAL_MHZ <= model_mhz(coarse, 0);
        error        = error_pct(coarse, trim);

        $display("%-12s speed = %5.3f  code0_mhz = %5.2f  probe_counts = %7.1f  ref_cycles = %3d  coarse = %0d  code = %2d  ideal = %2d  error_pct = %7.3f",
                 label, speed, model_mhz(1'b0, 0), probe_counts, ref_cycles, coarse, trim, ideal, error);

        check(done === 1'b1, $sformatf("%s: no DONE within %0d reference cycles", label, LIMIT));
        check(ref_cycles >= (trim == 6'd63 ? 8 : 9) * WINDOW - 1,
              $sformatf("%s: search of %0d reference cycles is shorter than its windows", label, ref_cycles));
        if (!boundary)
            check(coarse == ideal_range, $sformatf("%s: range %0d, expected %0d", label, coarse, ideal_range));
        check($abs(error) <= allowed_pct(coarse, ideal),
              $sformatf("%s: code %0d is %.3f%% off, ideal %0d", label, trim, error, ideal));
        if (fine && in_range)
            check($abs(error) <= 0.5 + QUANTUM,
                  $sformatf("%s: trimmed %.3f%% off at a fine count", label, error));

        // result must hold
        begin
            logic [6:0] kept;
            kept = {coarse, trim};
            repeat (3 * WINDOW) @(posedge ref_clk);
            check(done === 1'b1, {label, ": DONE fell after the search"});
            check({coarse, trim} === kept, {label, ": result moved after DONE"});
        end
    endtask

    // =======================================================================
    // Cases
    // =======================================================================

    // X to 0 at time zero gives the asynchronous reset its edge
    initial begin
        rst_n = 1'b0;
        wait_osc_rises(2);
        check(!$isunknown({done, coarse, trim}), "outputs unknown after two OSC_CLK edges of power-up reset");

        // probe between slow code 0 and fast code 63
        check(model_mhz(1'b1, 0) >= model_mhz(1'b0, PROBE) &&
              model_mhz(1'b0, PROBE) >= model_mhz(1'b0, 63),
              $sformatf("probe code %0d is outside the range overlap", PROBE));

        // spread of dies
        for (int index = 0; index < DIES; index++) begin
            reset_die(die_speed(index));
            search($sformatf("die_%0d", index), index * 7 * WINDOW / 16, 1'b0);
        end

        // die at the range decision
        reset_die(boundary_speed(1));
        search("boundary_hi", WINDOW / 2, 1'b0);
        reset_die(boundary_speed(0));
        search("boundary_eq", WINDOW / 3, 1'b0);
        reset_die(boundary_speed(-1));
        search("boundary_lo", 0, 1'b0);

        // equal counts everywhere end at the fastest code
        reset_die(1.0);
        flat_mhz = GOAL_MHZ;
        search("tie", WINDOW / 2, 1'b0);
        check(coarse === 1'b0 && trim === 6'd0, "tie not resolved to fast range, code 0");
        flat_mhz = 0.0;

        // restart from a finished search without reset
        speed = 1.20;
        search("restart", WINDOW / 4, 1'b0);

        // START again during a search is ignored
        reset_die(0.90);
        search("start_again", WINDOW - 1, 1'b1);

        // reset in the middle of a slow-range search
        reset_die(1.35);
        @(posedge ref_clk) #137 start = 1'b1;
        #1000 start = 1'b0;
        repeat (5 * WINDOW) @(posedge ref_clk);
        #313;
        check(coarse === 1'b1 && done === 1'b0, "reset case is not in a slow-range search");
        assert_reset(" in a search");
        repeat (2 * WINDOW) @(posedge ref_clk);
        check(done === 1'b0, "DONE raised while in reset");
        rst_n = 1'b1;
        #3000;
        search("after_reset", WINDOW / 2 + 1, 1'b0);

        $display("window = %0d  target = %0d  probe = %0d", WINDOW, TARGET, PROBE);
        $display("ref_cycles_max = %0d  ref_cycles_limit = %0d", longest, LIMIT);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "trim search failed");
        $finish;
    end

endmodule
