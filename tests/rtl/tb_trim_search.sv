// ---------------------------------------------------------------------------
// tb_trim_search.sv        full trim search against the oscillator model
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_trim_search;

    localparam int         WINDOW = 512;
    localparam int         TARGET = 2048;
    localparam logic [5:0] PROBE  = 6'd63;
    localparam real        REF_NS = 1000.0;
    localparam int         LIMIT  = 11 * WINDOW + 3;

    // =======================================================================
    // Oscillator model by corner
    // =======================================================================
    // T = UNIT_NS * (N_TIMING + WIRING + bank units + units of BC0 and BC1)
    // + DELAY_NS, with an off unit adding RESIDUAL of itself through its
    // floating plate.
    //
    // Each corner is a least-squares fit to the error-and-noise model's 192
    // codes at that corner (model bench of signoff run signoff/weyro.toml,
    // extracted core), with WIRING held at 1, RESIDUAL at 0.13 and DELAY_NS
    // at twice the model's delay sum at its middle delay run plus its load
    // time. The fit stays within 0.19% of the model at every code, and the
    // model within 0.17% of the transistors. The checks take ranges and
    // codes from this model, so they hold for any fit whose adjacent ranges
    // overlap.

    // tt: 5.233 MHz at the fastest code 0, 2.706 MHz at the slowest code 63
    localparam real TT_UNIT_NS         =   1.12309;
    localparam real TT_N_TIMING        =  94.70;
    localparam real TT_WIRING          =   1.00;
    localparam real TT_N_COARSE0       =  60.26;
    localparam real TT_N_COARSE1       =  59.34;
    localparam real TT_RESIDUAL        =   0.13;
    localparam real TT_DELAY_NS        =  57.289;

    // ss_cold (ss, 1.62 V, -40 C, passives high): 4.417 and 2.142 MHz
    localparam real SS_COLD_UNIT_NS    =   1.51317;
    localparam real SS_COLD_N_TIMING   =  82.66;
    localparam real SS_COLD_WIRING     =   1.00;
    localparam real SS_COLD_N_COARSE0  =  60.24;
    localparam real SS_COLD_N_COARSE1  =  59.42;
    localparam real SS_COLD_RESIDUAL   =   0.13;
    localparam real SS_COLD_DELAY_NS   =  64.299;

    // ff_hot (ff, 1.98 V, 125 C, passives low): 6.317 and 3.524 MHz
    localparam real FF_HOT_UNIT_NS     =   0.78963;
    localparam real FF_HOT_N_TIMING    = 107.96;
    localparam real FF_HOT_WIRING      =   1.00;
    localparam real FF_HOT_N_COARSE0   =  60.29;
    localparam real FF_HOT_N_COARSE1   =  59.29;
    localparam real FF_HOT_RESIDUAL    =   0.13;
    localparam real FF_HOT_DELAY_NS    =  53.745;

    // die speed from the 30-sample mismatch run of the range bench at tt
    localparam real SPEED_SIGMA = 0.0124;

    // one bank unit, so a bit of n units has UNIT_SIGMA / sqrt(n)
    // Assumed, not measured: the core is simulated extracted, and extracted
    // capacitors carry no mismatch.
    localparam real UNIT_SIGMA  = 0.003;

    localparam int  TT      = 0;
    localparam int  SS_COLD = 1;
    localparam int  FF_HOT  = 2;

    // =======================================================================
    // Die under test
    // =======================================================================

    string corner_name;
    real   n_timing;
    real   wiring;
    real   n_coarse [2];
    real   residual;
    real   unit_ns;
    real   delay_ns;
    real   speed;
    real   bit_weight [6];
    real   coarse_weight [2];

    task automatic select_corner(input int corner);
        case (corner)
            TT: begin
                corner_name = "tt";
                unit_ns = TT_UNIT_NS; n_timing = TT_N_TIMING; wiring = TT_WIRING;
                n_coarse[0] = TT_N_COARSE0; n_coarse[1] = TT_N_COARSE1;
                residual = TT_RESIDUAL; delay_ns = TT_DELAY_NS;
            end
            SS_COLD: begin
                corner_name = "ss_cold";
                unit_ns = SS_COLD_UNIT_NS; n_timing = SS_COLD_N_TIMING; wiring = SS_COLD_WIRING;
                n_coarse[0] = SS_COLD_N_COARSE0; n_coarse[1] = SS_COLD_N_COARSE1;
                residual = SS_COLD_RESIDUAL; delay_ns = SS_COLD_DELAY_NS;
            end
            default: begin
                corner_name = "ff_hot";
                unit_ns = FF_HOT_UNIT_NS; n_timing = FF_HOT_N_TIMING; wiring = FF_HOT_WIRING;
                n_coarse[0] = FF_HOT_N_COARSE0; n_coarse[1] = FF_HOT_N_COARSE1;
                residual = FF_HOT_RESIDUAL; delay_ns = FF_HOT_DELAY_NS;
            end
        endcase
        speed = 1.0;
        for (int b = 0; b < 6; b++) bit_weight[b] = 1.0;
        coarse_weight[0] = 1.0;
        coarse_weight[1] = 1.0;
    endtask

    // Signs are {BC1, BC0, bit 5 .. bit 0}, 1 for a heavy unit.
    task automatic set_unit_mismatch(input logic [7:0] heavy);
        for (int b = 0; b < 6; b++)
            bit_weight[b] = 1.0 + (heavy[b] ? 3.0 : -3.0) * UNIT_SIGMA / $sqrt(real'(1 << b));
        for (int c = 0; c < 2; c++)
            coarse_weight[c] = 1.0 + (heavy[6 + c] ? 3.0 : -3.0) * UNIT_SIGMA / $sqrt(n_coarse[c]);
    endtask

    // range index to the thermometer COARSE pins and back
    function automatic logic [1:0] thermometer(input int range);
        return {range >= 2, range >= 1};
    endfunction

    function automatic int range_index(input logic [1:0] pins);
        return int'(pins[0]) + int'(pins[1]);
    endfunction

    // The model takes the pins, so a code off the thermometer still sets a
    // period.
    function automatic real pin_period_ns(input logic [1:0] pins, input int code);
        real units;
        units = n_timing + wiring;
        for (int b = 0; b < 6; b++)
            units += bit_weight[b] * (1 << b) * (code[b] ? 1.0 : residual);
        for (int c = 0; c < 2; c++)
            units += coarse_weight[c] * n_coarse[c] * (pins[c] ? 1.0 : residual);
        return (unit_ns * units + delay_ns) / speed;
    endfunction

    function automatic real window_count(input int range, input int code);
        return WINDOW * REF_NS / pin_period_ns(thermometer(range), code);
    endfunction

    function automatic real frequency_mhz(input int range, input int code);
        return 1000.0 / pin_period_ns(thermometer(range), code);
    endfunction

    // =======================================================================
    // Clocks and design
    // =======================================================================

    logic       ref_clk = 1'b0;
    logic       osc_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       start   = 1'b0;
    logic [1:0] coarse;
    logic [5:0] trim;
    logic       done;
    bit         running = 1'b0;
    real        half_ns;

    trim_search #(.WINDOW(WINDOW), .TARGET(TARGET), .PROBE(PROBE)) dut (
        .REF_CLK (ref_clk),
        .OSC_CLK (osc_clk),
        .RST_N   (rst_n),
        .START   (start),
        .COARSE  (coarse),
        .TRIM    (trim),
        .DONE    (done),
        .BUSY    ()
    );

    always #(REF_NS / 2.0) ref_clk = ~ref_clk;

    // TRIM and COARSE move on this rise, after the oscillator has run, so the
    // period is read one femtosecond later. The new plates set the whole
    // cycle that starts at the rise.
    always begin
        wait (running);
        osc_clk = 1'b1;
        #1e-6;
        half_ns = 0.5 * pin_period_ns($isunknown(coarse) ? 2'b00 : coarse,
                                      $isunknown(trim) ? 0 : int'(trim));
        #(half_ns - 1e-6);
        osc_clk = 1'b0;
        #(half_ns);
    end

    // =======================================================================
    // Expected result
    // =======================================================================

    // The search moves on while the probe count exceeds TARGET. A window can
    // read one count off, so a probe within one count of TARGET may go
    // either way, and the rule allows the ranges from lowest to highest.
    task automatic rule_ranges(output int lowest, output int highest);
        lowest  = 0;
        highest = 0;
        while (lowest < 2 && window_count(lowest, PROBE) > TARGET + 1.0) lowest++;
        while (highest < 2 && window_count(highest, PROBE) > TARGET - 1.0) highest++;
    endtask

    // the two codes whose counts straddle TARGET, or an end code twice
    task automatic bracket(input int range, output int lower, output int upper);
        lower = 0;
        upper = 0;
        if (window_count(range, 63) >= TARGET) begin
            lower = 63;
            upper = 63;
        end else if (window_count(range, 0) >= TARGET) begin
            for (int code = 0; code < 63; code++)
                if (window_count(range, code) >= TARGET && window_count(range, code + 1) < TARGET) begin
                    lower = code;
                    upper = code + 1;
                    break;
                end
        end
    endtask

    function automatic bit holds_target(input int range, input real margin);
        return window_count(range, 0) >= TARGET - margin && window_count(range, 63) <= TARGET + margin;
    endfunction

    // =======================================================================
    // One search
    // =======================================================================

    int cases    = 0;
    int failures = 0;

    task automatic search(input string die);
        int    phase_index;
        int    lead;
        int    cycles;
        int    lowest;
        int    highest;
        int    lower;
        int    upper;
        int    nearer;
        int    range;
        int    code;
        bit    any_holds;
        real   distance;
        real   best;
        string reasons;
        string verdict;

        // Each case starts the oscillator at its own fixed phase against
        // REF_CLK, and START at its own point of the gate window.
        phase_index = cases;
        lead        = (phase_index * 7 * WINDOW / 16) % WINDOW;
        rst_n       = 1'b0;
        running     = 1'b0;
        repeat (2) @(posedge ref_clk);
        #((phase_index * 379 + 61) % 1000 + 0.5);
        running = 1'b1;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (lead + 3) @(posedge ref_clk);
        #137 start = 1'b1;

        cycles = 0;
        fork
            wait (done === 1'b1);
            repeat (LIMIT) begin
                @(posedge ref_clk);
                cycles++;
            end
        join_any
        disable fork;
        start = 1'b0;

        // judge
        reasons = "";
        range   = $isunknown(coarse) ? 0 : range_index(coarse);
        code    = $isunknown(trim) ? 0 : int'(trim);
        if (done !== 1'b1)
            reasons = {reasons, $sformatf(" no DONE within %0d reference cycles;", LIMIT)};
        if ($isunknown({coarse, trim}))
            reasons = {reasons, " COARSE or TRIM unknown;"};
        else if (coarse == 2'b10)
            reasons = {reasons, " COARSE 10 is not a thermometer code;"};

        rule_ranges(lowest, highest);
        if (range < lowest || range > highest)
            reasons = {reasons, $sformatf(" range %0d, the probe counts give %0d to %0d;", range, lowest, highest)};

        any_holds = 1'b0;
        for (int other = 0; other < 3; other++)
            if (holds_target(other, 0.0)) any_holds = 1'b1;
        if (!any_holds)
            reasons = {reasons, $sformatf(" no range can trim (%.3f to %.3f MHz);",
                                          frequency_mhz(0, 0), frequency_mhz(2, 63))};
        else if (!holds_target(range, 1.0))
            reasons = {reasons, $sformatf(" range %0d misses 4.000 MHz, another range holds it;", range)};

        bracket(range, lower, upper);
        nearer   = ($abs(window_count(range, upper) - TARGET) < $abs(window_count(range, lower) - TARGET))
                   ? upper : lower;
        best     = $abs(window_count(range, nearer) - TARGET);
        distance = $abs(window_count(range, code) - TARGET);
        if (distance > best + 1.0)
            reasons = {reasons, $sformatf(" code %0d is %.2f counts off, code %0d only %.2f;",
                                          code, distance, nearer, best)};

        verdict = "pass";
        if (reasons != "") verdict = {"FAIL", reasons};
        $display("%-8s %-30s %5.3f  %4d-%0d  %5d  %5d  %6d  %8.2f  %4d %4d  %6d  %8.2f  %s",
                 corner_name, die, speed, lowest, highest, range, code, cycles,
                 window_count(range, code), lower, upper, nearer,
                 window_count(range, nearer), verdict);
        cases++;
        if (reasons != "") failures++;
    endtask

    // =======================================================================
    // Die placement
    // =======================================================================

    // die speed that gives the probe code of a range TARGET + offset counts
    task automatic place_at_probe(input int range, input real offset);
        speed = 1.0;
        speed = (TARGET + offset) / window_count(range, PROBE);
    endtask

    // die speed that puts 4.000 MHz at offset counts above the midpoint of
    // codes lower and lower + 1
    task automatic place_at_tie(input int range, input int lower, input real offset);
        speed = 1.0;
        speed = (TARGET - offset) / (0.5 * (window_count(range, lower) + window_count(range, lower + 1)));
    endtask

    // die speed that gives one code TARGET + offset counts
    task automatic place_at_code(input int range, input int code, input real offset);
        speed = 1.0;
        speed = (TARGET + offset) / window_count(range, code);
    endtask

    // =======================================================================
    // Cases
    // =======================================================================

    // unit signs as {BC1, BC0, bit 5 .. bit 0}, 1 for a heavy unit
    function automatic logic [7:0] pattern_signs(input int pattern);
        case (pattern)
            0:       return 8'b11100000;
            1:       return 8'b00011111;
            2:       return 8'b01010101;
            default: return 8'b10101010;
        endcase
    endfunction

    function automatic string pattern_name(input int pattern);
        case (pattern)
            0:       return "msb heavy";
            1:       return "msb light";
            2:       return "even bits heavy";
            default: return "odd bits heavy";
        endcase
    endfunction

    task automatic probe_case(input int corner, input int range, input real offset);
        select_corner(corner);
        place_at_probe(range, offset);
        search($sformatf("probe %+.1f counts, range %0d", offset, range));
    endtask

    task automatic tie_case(input int corner, input int range, input int lower, input real offset);
        select_corner(corner);
        place_at_tie(range, lower, offset);
        search($sformatf("tie %0d/%0d %+.1f, range %0d", lower, lower + 1, offset, range));
    endtask

    task automatic code_case(input int corner, input int range, input int code, input real offset);
        select_corner(corner);
        place_at_code(range, code, offset);
        search($sformatf("code %0d %+.1f, range %0d", code, offset, range));
    endtask

    initial begin
        for (int corner = TT; corner <= FF_HOT; corner++) begin
            select_corner(corner);
            $display("corner %-8s range 0 %.3f to %.3f MHz, range 1 %.3f to %.3f MHz, range 2 %.3f to %.3f MHz, probe %.1f and %.1f counts",
                     corner_name, frequency_mhz(0, 0), frequency_mhz(0, 63),
                     frequency_mhz(1, 0), frequency_mhz(1, 63),
                     frequency_mhz(2, 0), frequency_mhz(2, 63),
                     window_count(0, PROBE), window_count(1, PROBE));
        end
        $display("%-8s %-30s %5s  %5s  %5s  %5s  %6s  %8s  %9s  %6s  %8s  %s",
                 "corner", "die", "speed", "rule", "range", "code", "cycles", "count",
                 "bracket", "nearer", "count", "verdict");

        // corners and die speed
        for (int corner = TT; corner <= FF_HOT; corner++)
            for (int sigma = -3; sigma <= 3; sigma += 3) begin
                select_corner(corner);
                speed = 1.0 + sigma * SPEED_SIGMA;
                search($sformatf("speed %+0d sigma", sigma));
            end

        // each range, 4.000 MHz inside it
        for (int corner = TT; corner <= FF_HOT; corner++)
            for (int range = 0; range < 3; range++) begin
                code_case(corner, range, 21, 3.0);
                code_case(corner, range, 42, -3.0);
            end

        // unit mismatch of the bank bits and coarse capacitors
        for (int corner = TT; corner <= FF_HOT; corner++)
            for (int pattern = 0; pattern < 4; pattern++) begin
                select_corner(corner);
                set_unit_mismatch(pattern_signs(pattern));
                search(pattern_name(pattern));
            end
        for (int range = 0; range < 3; range++)
            for (int pattern = 0; pattern < 2; pattern++) begin
                select_corner(TT);
                set_unit_mismatch(pattern_signs(pattern));
                place_at_tie(range, 31, 0.0);
                search($sformatf("%s, tie 31/32, range %0d", pattern_name(pattern), range));
            end

        // range decisions at the probe
        for (int range = 0; range < 2; range++) begin
            probe_case(TT, range, -2.0);
            probe_case(TT, range, -1.0);
            probe_case(TT, range, -0.5);
            probe_case(TT, range,  0.0);
            probe_case(TT, range,  0.5);
            probe_case(TT, range,  1.0);
            probe_case(TT, range,  2.0);
            probe_case(SS_COLD, range, -0.5);
            probe_case(SS_COLD, range,  0.5);
            probe_case(FF_HOT,  range, -0.5);
            probe_case(FF_HOT,  range,  0.5);
        end

        // ties between neighbouring codes
        tie_case(TT,      0,  0,  0.0);
        tie_case(TT,      0, 15,  0.0);
        tie_case(TT,      0, 31,  0.0);
        tie_case(TT,      0, 31,  0.3);
        tie_case(TT,      0, 31, -0.3);
        tie_case(TT,      0, 47,  0.0);
        tie_case(TT,      0, 62,  0.0);
        tie_case(TT,      1, 31,  0.0);
        tie_case(TT,      2,  0,  0.0);
        tie_case(TT,      2, 31,  0.0);
        tie_case(TT,      2, 62,  0.0);
        tie_case(SS_COLD, 0, 31,  0.0);
        tie_case(SS_COLD, 0, 50,  0.0);
        tie_case(SS_COLD, 1, 31,  0.0);
        tie_case(FF_HOT,  1, 10,  0.0);
        tie_case(FF_HOT,  1, 31,  0.0);
        tie_case(FF_HOT,  1, 62,  0.0);
        tie_case(FF_HOT,  2, 31,  0.0);

        // end codes
        code_case(TT,      0,  0,  1.0);
        code_case(SS_COLD, 0,  0,  1.0);
        code_case(TT,      2, 63, -1.0);
        code_case(FF_HOT,  2, 63, -1.0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("tb_trim_search: end");
        $finish;
    end

endmodule
