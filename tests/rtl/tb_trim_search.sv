// ---------------------------------------------------------------------------
// tb_trim_search.sv        full trim search against the oscillator model
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_trim_search;

    localparam int         WINDOW = 512;
    localparam int         TARGET = 2048;
    localparam logic [5:0] PROBE  = 6'd63;
    localparam real        REF_NS = 1000.0;
    localparam int         LIMIT  = 10 * WINDOW + 3;

    // =======================================================================
    // Oscillator model by corner
    // =======================================================================
    // T = UNIT_NS * (N_TIMING + WIRING + bank units + coarse units) + DELAY_NS,
    // with an off unit adding RESIDUAL of itself through its floating plate.
    // Each row is fitted to the error-and-noise model's 128 codes at its
    // corner (model bench on the extracted core, signoff sim with --corner),
    // with RESIDUAL held at the bank's 0.13. The fit stays within 0.16% of the
    // model at every code, and the model within 0.35% of the transistors.

    // tt: 5.000 MHz at fast code 0, 2.899 MHz at slow code 63
    localparam real TT_N_TIMING      = 97.27, TT_WIRING      = 1.0, TT_N_COARSE      = 59.22, TT_RESIDUAL      = 0.13, TT_UNIT_NS      = 1.36351, TT_DELAY_NS      = 44.512;
    // ss_cold (ss, 1.62 V, -40 C, passives high): 4.147 MHz and 2.294 MHz
    localparam real SS_COLD_N_TIMING = 87.61, SS_COLD_WIRING = 1.0, SS_COLD_N_COARSE = 59.19, SS_COLD_RESIDUAL = 0.13, SS_COLD_UNIT_NS = 1.83273, SS_COLD_DELAY_NS = 49.990;
    // ff_hot (ff, 1.98 V, 125 C, passives low): 6.128 MHz and 3.770 MHz
    localparam real FF_HOT_N_TIMING  = 108.72, FF_HOT_WIRING = 1.0, FF_HOT_N_COARSE  = 59.26, FF_HOT_RESIDUAL  = 0.13, FF_HOT_UNIT_NS  = 0.95994, FF_HOT_DELAY_NS  = 42.593;

    // die speed from the 30-sample mismatch run of the range bench at tt
    localparam real SPEED_SIGMA = 0.0107;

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
    real   n_coarse;
    real   residual;
    real   unit_ns;
    real   delay_ns;
    real   speed;
    real   bit_weight [6];
    real   coarse_weight;

    task automatic select_corner(input int corner);
        case (corner)
            TT: begin
                corner_name = "tt";
                n_timing = TT_N_TIMING; wiring = TT_WIRING; n_coarse = TT_N_COARSE;
                residual = TT_RESIDUAL; unit_ns = TT_UNIT_NS; delay_ns = TT_DELAY_NS;
            end
            SS_COLD: begin
                corner_name = "ss_cold";
                n_timing = SS_COLD_N_TIMING; wiring = SS_COLD_WIRING; n_coarse = SS_COLD_N_COARSE;
                residual = SS_COLD_RESIDUAL; unit_ns = SS_COLD_UNIT_NS; delay_ns = SS_COLD_DELAY_NS;
            end
            default: begin
                corner_name = "ff_hot";
                n_timing = FF_HOT_N_TIMING; wiring = FF_HOT_WIRING; n_coarse = FF_HOT_N_COARSE;
                residual = FF_HOT_RESIDUAL; unit_ns = FF_HOT_UNIT_NS; delay_ns = FF_HOT_DELAY_NS;
            end
        endcase
        speed = 1.0;
        for (int b = 0; b < 6; b++) bit_weight[b] = 1.0;
        coarse_weight = 1.0;
    endtask

    // Signs are {coarse, bit 5 .. bit 0}, 1 for a heavy unit.
    task automatic set_unit_mismatch(input logic [6:0] heavy);
        for (int b = 0; b < 6; b++)
            bit_weight[b] = 1.0 + (heavy[b] ? 3.0 : -3.0) * UNIT_SIGMA / $sqrt(real'(1 << b));
        coarse_weight = 1.0 + (heavy[6] ? 3.0 : -3.0) * UNIT_SIGMA / $sqrt(n_coarse);
    endtask

    function automatic real period_ns(input bit range, input int code);
        real units;
        units = n_timing + wiring;
        for (int b = 0; b < 6; b++)
            units += bit_weight[b] * (1 << b) * (code[b] ? 1.0 : residual);
        units += coarse_weight * n_coarse * (range ? 1.0 : residual);
        return (unit_ns * units + delay_ns) / speed;
    endfunction

    function automatic real window_count(input bit range, input int code);
        return WINDOW * REF_NS / period_ns(range, code);
    endfunction

    function automatic real frequency_mhz(input bit range, input int code);
        return 1000.0 / period_ns(range, code);
    endfunction

    // =======================================================================
    // Clocks and design
    // =======================================================================

    logic       ref_clk = 1'b0;
    logic       osc_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       start   = 1'b0;
    logic       coarse;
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
        .DONE    (done)
    );

    always #(REF_NS / 2.0) ref_clk = ~ref_clk;

    // TRIM and COARSE move on this rise, after the oscillator has run, so the
    // period is read one femtosecond later. The new plates set the whole
    // cycle that starts at the rise.
    always begin
        wait (running);
        osc_clk = 1'b1;
        #1e-6;
        half_ns = 0.5 * period_ns($isunknown(coarse) ? 1'b0 : coarse,
                                  $isunknown(trim) ? 0 : int'(trim));
        #(half_ns - 1e-6);
        osc_clk = 1'b0;
        #(half_ns);
    end

    // =======================================================================
    // One search
    // =======================================================================

    int cases    = 0;
    int failures = 0;

    // the two codes whose counts straddle TARGET, or an end code twice
    task automatic bracket(input bit range, output int lower, output int upper);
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

    function automatic bit holds_target(input bit range, input real margin);
        return window_count(range, 0) >= TARGET - margin && window_count(range, 63) <= TARGET + margin;
    endfunction

    task automatic search(input string die);
        int    phase_index;
        int    lead;
        int    cycles;
        int    lower;
        int    upper;
        int    nearer;
        bit    range;
        int    code;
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
        range   = coarse;
        code    = $isunknown(trim) ? 0 : int'(trim);
        if (done !== 1'b1)
            reasons = {reasons, $sformatf(" no DONE within %0d reference cycles;", LIMIT)};
        if ($isunknown({coarse, trim}))
            reasons = {reasons, " COARSE or TRIM unknown;"};

        if (!holds_target(1'b0, 0.0) && !holds_target(1'b1, 0.0))
            reasons = {reasons, $sformatf(" no range can trim (fast %.3f to %.3f MHz, slow %.3f to %.3f MHz);",
                                          frequency_mhz(0, 0), frequency_mhz(0, 63),
                                          frequency_mhz(1, 0), frequency_mhz(1, 63))};
        else if (!holds_target(range, 1.0) && holds_target(!range, 0.0))
            reasons = {reasons, $sformatf(" range %0d misses 4.000 MHz, range %0d holds it;", range, !range)};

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
        $display("%-8s %-24s %5.3f  %4d  %5d  %4d  %8.2f  %4d %4d  %6d  %8.2f  %s",
                 corner_name, die, speed, range, code, cycles,
                 window_count(range, code), lower, upper, nearer,
                 window_count(range, nearer), verdict);
        cases++;
        if (reasons != "") failures++;
    endtask

    // =======================================================================
    // Die placement
    // =======================================================================

    // die speed that gives the probe code TARGET + offset counts
    task automatic place_at_probe(input real offset);
        speed = 1.0;
        speed = (TARGET + offset) / window_count(1'b0, PROBE);
    endtask

    // die speed that puts 4.000 MHz at offset counts above the midpoint of
    // codes lower and lower + 1
    task automatic place_at_tie(input bit range, input int lower, input real offset);
        speed = 1.0;
        speed = (TARGET - offset) / (0.5 * (window_count(range, lower) + window_count(range, lower + 1)));
    endtask

    // die speed that gives one code TARGET + offset counts
    task automatic place_at_code(input bit range, input int code, input real offset);
        speed = 1.0;
        speed = (TARGET + offset) / window_count(range, code);
    endtask

    // =======================================================================
    // Cases
    // =======================================================================

    // unit signs as {coarse, bit 5 .. bit 0}, 1 for a heavy unit
    function automatic logic [6:0] pattern_signs(input int pattern);
        case (pattern)
            0:       return 7'b1100000;
            1:       return 7'b0011111;
            2:       return 7'b1010101;
            default: return 7'b0101010;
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

    task automatic probe_case(input int corner, input real offset);
        select_corner(corner);
        place_at_probe(offset);
        search($sformatf("probe %+.1f counts", offset));
    endtask

    task automatic tie_case(input int corner, input bit range, input int lower, input real offset);
        select_corner(corner);
        place_at_tie(range, lower, offset);
        search($sformatf("tie %0d/%0d %+.1f, range %0d", lower, lower + 1, offset, range));
    endtask

    task automatic code_case(input int corner, input bit range, input int code, input real offset);
        select_corner(corner);
        place_at_code(range, code, offset);
        search($sformatf("code %0d %+.1f, range %0d", code, offset, range));
    endtask

    initial begin
        for (int corner = TT; corner <= FF_HOT; corner++) begin
            select_corner(corner);
            $display("corner %-8s fast %.3f to %.3f MHz, slow %.3f to %.3f MHz, probe %.1f counts",
                     corner_name, frequency_mhz(0, 0), frequency_mhz(0, 63),
                     frequency_mhz(1, 0), frequency_mhz(1, 63), window_count(0, PROBE));
        end
        $display("%-8s %-24s %5s  %4s  %5s  %4s  %8s  %9s  %6s  %8s  %s",
                 "corner", "die", "speed", "range", "code", "cycles", "count",
                 "bracket", "nearer", "count", "verdict");

        // corners and die speed
        for (int corner = TT; corner <= FF_HOT; corner++)
            for (int sigma = -3; sigma <= 3; sigma += 3) begin
                select_corner(corner);
                speed = 1.0 + sigma * SPEED_SIGMA;
                search($sformatf("speed %+0d sigma", sigma));
            end

        // unit mismatch of the bank bits and coarse units
        for (int corner = TT; corner <= FF_HOT; corner++)
            for (int pattern = 0; pattern < 4; pattern++) begin
                select_corner(corner);
                set_unit_mismatch(pattern_signs(pattern));
                search(pattern_name(pattern));
            end
        for (int pattern = 0; pattern < 2; pattern++) begin
            select_corner(TT);
            set_unit_mismatch(pattern_signs(pattern));
            place_at_tie(1'b0, 31, 0.0);
            search({pattern_name(pattern), ", tie 31/32"});
        end

        // range decision at the probe
        probe_case(TT, -2.0);
        probe_case(TT, -1.0);
        probe_case(TT, -0.5);
        probe_case(TT,  0.0);
        probe_case(TT,  0.5);
        probe_case(TT,  1.0);
        probe_case(TT,  2.0);
        probe_case(SS_COLD, -0.5);
        probe_case(SS_COLD,  0.5);
        probe_case(FF_HOT,  -0.5);
        probe_case(FF_HOT,   0.5);

        // ties between neighbouring codes
        tie_case(TT,      1'b0,  0,  0.0);
        tie_case(TT,      1'b0, 15,  0.0);
        tie_case(TT,      1'b0, 31,  0.0);
        tie_case(TT,      1'b0, 31,  0.3);
        tie_case(TT,      1'b0, 31, -0.3);
        tie_case(TT,      1'b0, 47,  0.0);
        tie_case(TT,      1'b0, 62,  0.0);
        tie_case(TT,      1'b1, 31,  0.0);
        tie_case(SS_COLD, 1'b0, 31,  0.0);
        tie_case(SS_COLD, 1'b0, 50,  0.0);
        tie_case(FF_HOT,  1'b1, 10,  0.0);
        tie_case(FF_HOT,  1'b1, 31,  0.0);
        tie_case(FF_HOT,  1'b1, 62,  0.0);

        // end codes
        code_case(TT,      1'b0,  0,  1.0);
        code_case(SS_COLD, 1'b0,  0,  1.0);
        code_case(FF_HOT,  1'b1, 63, -1.0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("tb_trim_search: end");
        $finish;
    end

endmodule
