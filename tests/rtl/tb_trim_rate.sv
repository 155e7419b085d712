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
    // unit through its floating plate, and the loop delays and RAMP's load
    // are about a fifth of the period. The figures are the search bench's tt
    // fit, 5.23 MHz at the fastest code 0 and 2.71 MHz at the slowest code 63.

    localparam real N_TIMING  = 94.70;
    localparam real N_COARSE0 = 60.26;
    localparam real N_COARSE1 = 59.34;
    localparam real WIRING    = 1.0;
    localparam real RESIDUAL  = 0.13;
    localparam real UNIT_NS   = 1.12309;
    localparam real DELAY_NS  = 57.289;
    localparam real REF_MHZ   = 1.0;
    localparam real GOAL_MHZ  = REF_MHZ * TARGET / WINDOW;
    localparam real QUANTUM   = 100.0 / TARGET;
    localparam int  LIMIT     = 11 * WINDOW + 3;
    localparam int  DIES      = 10;

    logic       ref_clk = 1'b0;
    logic       osc_clk = 1'b0;
    logic       rst_n;
    logic       start   = 1'b0;
    logic [1:0] coarse;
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
        .DONE    (done),
        .BUSY    ()
    );

    // range index to the thermometer COARSE pins and back
    function automatic logic [1:0] range_pins(input int range);
        return {range >= 2, range >= 1};
    endfunction

    function automatic int range_index(input logic [1:0] pins);
        return int'(pins[0]) + int'(pins[1]);
    endfunction

    function automatic real pin_typical_mhz(input logic [1:0] pins, input int code);
        real units;
        units = N_TIMING + WIRING + code + RESIDUAL * (63 - code)
              + (pins[0] ? N_COARSE0 : RESIDUAL * N_COARSE0)
              + (pins[1] ? N_COARSE1 : RESIDUAL * N_COARSE1);
        return 1000.0 / (UNIT_NS * units + DELAY_NS);
    endfunction

    // A flat oscillator ignores the code, so every count is exactly TARGET.
    function automatic real pin_model_mhz(input logic [1:0] pins, input int code);
        return (flat_mhz > 0.0) ? flat_mhz : speed * pin_typical_mhz(pins, code);
    endfunction

    function automatic real model_mhz(input int range, input int code);
        return pin_model_mhz(range_pins(range), code);
    endfunction

    function automatic real error_pct(input int range, input int code);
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
            7:       return 1.50;
            8:       return 1.65;
            default: return 1.90;
        endcase
    endfunction

    // speed that puts the probe code of a range at TARGET + offset counts
    function automatic real boundary_speed(input int range, input int offset);
        return REF_MHZ * (TARGET + offset) / WINDOW / pin_typical_mhz(range_pins(range), PROBE);
    endfunction

    // =======================================================================
    // Clocks
    // =======================================================================

    always #(500.0 / REF_MHZ) ref_clk = ~ref_clk;

    always begin
        #(500.0 / pin_model_mhz($isunknown(coarse) ? 2'b00 : coarse,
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

    function automatic int nearest_code(input int range);
        int best = 0;
        for (int code = 1; code < 64; code++)
            if ($abs(error_pct(range, code)) < $abs(error_pct(range, best))) best = code;
        return best;
    endfunction

    function automatic real local_step_pct(input int range, input int code);
        real below;
        real above;
        below = (code > 0)  ? error_pct(range, code - 1) - error_pct(range, code) : 0.0;
        above = (code < 63) ? error_pct(range, code) - error_pct(range, code + 1) : 0.0;
        return (below > above) ? below : above;
    endfunction

    // A fine count must find the nearer code, short of two counts. A coarse
    // count is allowed two counts plus the local step, because each window
    // can read one count off and the last two windows both decide the code.
    function automatic real allowed_pct(input int range, input int ideal);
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
        check(trim === 6'd0 && coarse === 2'b00, {"TRIM and COARSE not cleared by reset", where});
    endtask

    task automatic reset_die(input real die);
        speed = die;
        assert_reset("");
        #2000 rst_n = 1'b1;
        #3000;
    endtask

    task automatic search(input string label, input int lead, input bit pulse_again);
        int  ideal;
        int  lowest;
        int  highest;
        int  range;
        int  windows;
        bit  fine;
        bit  in_range;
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

        // The search moves on while the probe count exceeds TARGET. A probe
        // within 1.5 counts of TARGET may read either way.
        lowest  = 0;
        highest = 0;
        while (lowest < 2 && model_mhz(lowest, PROBE) * WINDOW / REF_MHZ > TARGET + 1.5) lowest++;
        while (highest < 2 && model_mhz(highest, PROBE) * WINDOW / REF_MHZ > TARGET - 1.5) highest++;

        range    = range_index(coarse);
        ideal    = nearest_code(range);
        fine     = QUANTUM < local_step_pct(range, ideal) / 4.0;
        in_range = model_mhz(range, 63) <= GOAL_MHZ && GOAL_MHZ <= model_mhz(range, 0);
        error    = error_pct(range, trim);
        windows  = 8 + (trim != 6'd63) + (coarse != 2'b00);

        $display("%-12s speed = %5.3f  code0_mhz = %5.2f  probe_counts = %7.1f %7.1f  ref_cycles = %3d  range = %0d  code = %2d  ideal = %2d  error_pct = %7.3f",
                 label, speed, model_mhz(0, 0), model_mhz(0, PROBE) * WINDOW / REF_MHZ,
                 model_mhz(1, PROBE) * WINDOW / REF_MHZ, ref_cycles, range, trim, ideal, error);

        check(done === 1'b1, $sformatf("%s: no DONE within %0d reference cycles", label, LIMIT));
        check(coarse !== 2'b10, $sformatf("%s: COARSE 10 is not a thermometer code", label));
        check(ref_cycles >= windows * WINDOW - 1,
              $sformatf("%s: search of %0d reference cycles is shorter than its %0d windows", label, ref_cycles, windows));
        check(range >= lowest && range <= highest,
              $sformatf("%s: range %0d, the probe counts give %0d to %0d", label, range, lowest, highest));
        check($abs(error) <= allowed_pct(range, ideal),
              $sformatf("%s: code %0d is %.3f%% off, ideal %0d", label, trim, error, ideal));
        if (fine && in_range)
            check($abs(error) <= 0.5 + QUANTUM,
                  $sformatf("%s: trimmed %.3f%% off at a fine count", label, error));

        // result must hold
        begin
            logic [7:0] kept;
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

        // each probe between the next range's code 0 and its own code 63
        for (int range = 0; range < 2; range++)
            check(model_mhz(range + 1, 0) >= model_mhz(range, PROBE) &&
                  model_mhz(range, PROBE) >= model_mhz(range, 63),
                  $sformatf("probe code %0d is outside the overlap of ranges %0d and %0d",
                            PROBE, range, range + 1));

        // spread of dies
        for (int index = 0; index < DIES; index++) begin
            reset_die(die_speed(index));
            search($sformatf("die_%0d", index), index * 7 * WINDOW / 16, 1'b0);
        end

        // dies at both range decisions
        for (int range = 0; range < 2; range++) begin
            reset_die(boundary_speed(range, 1));
            search($sformatf("boundary%0d_hi", range), WINDOW / 2, 1'b0);
            reset_die(boundary_speed(range, 0));
            search($sformatf("boundary%0d_eq", range), WINDOW / 3, 1'b0);
            reset_die(boundary_speed(range, -1));
            search($sformatf("boundary%0d_lo", range), 0, 1'b0);
        end

        // equal counts everywhere end at the fastest code
        reset_die(1.0);
        flat_mhz = GOAL_MHZ;
        search("tie", WINDOW / 2, 1'b0);
        check(coarse === 2'b00 && trim === 6'd0, "tie not resolved to the fastest range, code 0");
        flat_mhz = 0.0;

        // restart from a finished search without reset
        speed = 1.20;
        search("restart", WINDOW / 4, 1'b0);

        // START again during a search is ignored
        reset_die(0.90);
        search("start_again", WINDOW - 1, 1'b1);

        // reset in the middle of a slowest-range search
        reset_die(1.50);
        @(posedge ref_clk) #137 start = 1'b1;
        #1000 start = 1'b0;
        repeat (5 * WINDOW) @(posedge ref_clk);
        #313;
        check(coarse === 2'b11 && done === 1'b0, "reset case is not in a slowest-range search");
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
