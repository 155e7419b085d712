// ---------------------------------------------------------------------------
// tb_spread.sv             spread profiles and the held search
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module spread_harness #(
    parameter string LABEL = "cosim",
    parameter int    DWELL = 1
);

    localparam int  SWEEP    = 105;
    localparam int  CENTRE   = 16;
    localparam real OSC_NS   = 250.0;
    localparam int  OFF      = 0;
    localparam int  TRIANGLE = 1;
    localparam int  RANDOM   = 2;

    logic       osc_clk = 1'b0;
    logic       rst_n;
    logic       hold    = 1'b0;
    logic [1:0] mode    = 2'b00;
    logic [1:0] coarse  = 2'b00;
    logic [5:0] trim    = 6'd0;
    logic [4:0] level;

    spread #(.DWELL(DWELL), .SWEEP(SWEEP)) dut (
        .OSC_CLK (osc_clk),
        .RST_N   (rst_n),
        .HOLD    (hold),
        .MODE    (mode),
        .COARSE  (coarse),
        .TRIM    (trim),
        .SPREAD  (level)
    );

    always #(OSC_NS / 2.0) osc_clk = ~osc_clk;

    // =======================================================================
    // Profile
    // =======================================================================

    // amplitude by range and TRIM[5:4]
    int amplitude_table [12] = '{ 6,  7,  7,  8,
                                  8,  9,  9, 10,
                                 10, 11, 11, 12};

    function automatic int amplitude(input logic [1:0] pins, input logic [1:0] column);
        int range;
        range = (pins == 2'b00) ? 0 : (pins == 2'b11) ? 2 : 1;
        return amplitude_table[4 * range + column];
    endfunction

    function automatic int magnitude(input int value);
        return (value < 0) ? -value : value;
    endfunction

    function automatic int dwell(input int a);
        return (DWELL != 0) ? DWELL : SWEEP / a;
    endfunction

    function automatic int profile_of(input logic [1:0] pins);
        case (pins)
            2'b01:   return TRIANGLE;
            2'b10:   return RANDOM;
            default: return OFF;
        endcase
    endfunction

    function automatic string profile_name(input int profile);
        case (profile)
            TRIANGLE: return "triangular";
            RANDOM:   return "pseudo-random";
            default:  return "off";
        endcase
    endfunction

    function automatic int sweep_levels(input int profile, input int a);
        case (profile)
            TRIANGLE: return 4 * a;
            RANDOM:   return 31;
            default:  return 1;
        endcase
    endfunction

    function automatic int next_state(input int state);
        return ((state << 1) & 31) | (((state >> 4) ^ (state >> 2)) & 1);
    endfunction

    function automatic int random_level(input int a, input int state);
        int distance;
        distance = (state >= 16) ? state - 16 : 16 - state;
        return (state >= 16) ? CENTRE + (2 * a * distance + 15) / 30
                             : CENTRE - (2 * a * distance + 15) / 30;
    endfunction

    // level at an index of a sweep, counted from 0
    function automatic int sweep_level(input int profile, input int a, input int index);
        int step;
        int state;
        step = index + 1;
        case (profile)
            TRIANGLE: begin
                if (step <= a)          return CENTRE + step;
                else if (step <= 3 * a) return CENTRE + 2 * a - step;
                else                    return CENTRE + step - 4 * a;
            end
            RANDOM: begin
                state = 16;
                repeat (step) state = next_state(state);
                return random_level(a, state);
            end
            default: return CENTRE;
        endcase
    endfunction

    function automatic int first_level(input int profile, input int a);
        return sweep_level(profile, a, 0);
    endfunction

    // =======================================================================
    // Trace and settings
    // =======================================================================

    // trace[k] is SPREAD after the k-th OSC_CLK rise of the record, read at
    // the falling edge. Inputs change just after a falling edge, so a new
    // setting first meets the rise that writes trace[now()].
    int    trace [$];
    int    mode_mark [$];
    int    mode_value [$];
    int    code_mark [$];
    int    code_value [$];
    int    sweep_start [$];
    int    sweep_profile [$];
    int    sweep_amplitude [$];
    bit    recording     = 1'b0;
    int    checks        = 0;
    int    failures      = 0;
    int    cases         = 0;
    int    case_checks   = 0;
    int    case_failures = 0;
    string scenario      = "power-up reset";

    always @(negedge osc_clk)
        if (recording) trace.push_back($isunknown(level) ? -1 : int'(level));

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s %s: %s", LABEL, scenario, message);
        end
    endtask

    function automatic int now();
        return trace.size();
    endfunction

    task automatic next_cycle;
        @(negedge osc_clk);
        #1;
    endtask

    task automatic cycles(input int count);
        repeat (count) next_cycle();
    endtask

    task automatic begin_case(input string name);
        next_cycle();
        recording = 1'b0;
        trace.delete();
        mode_mark.delete();
        mode_value.delete();
        code_mark.delete();
        code_value.delete();
        sweep_start.delete();
        sweep_profile.delete();
        sweep_amplitude.delete();
        mode_mark.push_back(-100);
        mode_value.push_back(profile_of(mode));
        code_mark.push_back(-100);
        code_value.push_back(amplitude(coarse, trim[5:4]));
        recording     = 1'b1;
        scenario      = name;
        case_checks   = checks;
        case_failures = failures;
        cases++;
    endtask

    task automatic end_case(input string details);
        $display("%-10s %-58s %-34s %3d checks  %s", LABEL, scenario, details, checks - case_checks,
                 (failures == case_failures) ? "pass" : "FAIL");
    endtask

    // MODE passes two flops, so a sweep that starts at trace[p] was chosen
    // with the MODE set at mark p - 2 or earlier.
    task automatic set_mode(input logic [1:0] pins);
        mode = pins;
        mode_mark.push_back(now());
        mode_value.push_back(profile_of(pins));
    endtask

    task automatic set_code(input logic [1:0] pins, input logic [1:0] column);
        coarse = pins;
        trim   = {column, 4'b1001};
        code_mark.push_back(now());
        code_value.push_back(amplitude(pins, column));
    endtask

    function automatic int profile_at(input int index);
        int profile;
        profile = OFF;
        for (int event_index = 0; event_index < mode_mark.size(); event_index++)
            if (mode_mark[event_index] + 2 <= index) profile = mode_value[event_index];
        return profile;
    endfunction

    function automatic int amplitude_at(input int index);
        int a;
        a = 1;
        for (int event_index = 0; event_index < code_mark.size(); event_index++)
            if (code_mark[event_index] <= index) a = code_value[event_index];
        return a;
    endfunction

    // HOLD high long enough to reach the centre, then a fresh sweep at the
    // returned index
    task automatic fresh_start(output int start);
        hold = 1'b1;
        cycles(20);
        hold  = 1'b0;
        start = now();
    endtask

    task automatic wait_level(input int target, input int limit, output bit found);
        found = 1'b0;
        repeat (limit) begin
            next_cycle();
            if (trace[now() - 1] == target) begin
                found = 1'b1;
                break;
            end
        end
        check(found, $sformatf("level %0d never reached within %0d cycles", target, limit));
    endtask

    // =======================================================================
    // Sweeps
    // =======================================================================

    // Cut the trace from a sweep start into whole sweeps, each the profile
    // that the settings give at its first cycle, and compare every cycle.
    // The last sweep may be incomplete and is left out.
    task automatic parse(input int from, input int upto, output int end_index);
        int    p;
        int    profile;
        int    a;
        int    d;
        int    length;
        int    expected;
        string reason;

        p      = from;
        reason = "";
        while (reason == "") begin
            profile = profile_at(p);
            a       = amplitude_at(p);
            d       = dwell(a);
            length  = sweep_levels(profile, a) * d;
            if (p + length > upto) break;
            for (int offset = 0; offset < length && reason == ""; offset++) begin
                expected = sweep_level(profile, a, offset / d);
                if (trace[p + offset] != expected)
                    reason = $sformatf("cycle %0d, %0d into a %s sweep of amplitude %0d: level %0d, expected %0d",
                                       p + offset, offset, profile_name(profile), a, trace[p + offset], expected);
            end
            if (reason == "") begin
                sweep_start.push_back(p);
                sweep_profile.push_back(profile);
                sweep_amplitude.push_back(a);
                p += length;
            end
        end
        check(reason == "", reason);
        end_index = p;
    endtask

    // properties of one observed sweep, then its dwells against the profile
    task automatic judge_sweep(input int start, input int profile, input int a);
        int    d;
        int    levels;
        int    length;
        int    sum;
        int    run;
        int    worst_run;
        int    tops;
        int    bottoms;
        int    highest;
        int    lowest;
        int    steepest;
        int    state;
        int    mismatches;
        string where;

        d      = dwell(a);
        levels = sweep_levels(profile, a);
        length = levels * d;
        where  = $sformatf("%s sweep at cycle %0d, amplitude %0d, dwell %0d", profile_name(profile), start, a, d);
        if (start + length > trace.size()) begin
            check(1'b0, $sformatf("%s: trace ends %0d cycles early", where, start + length - trace.size()));
            return;
        end

        sum = 0;
        for (int offset = 0; offset < length; offset++) sum += trace[start + offset];
        check(sum == CENTRE * length,
              $sformatf("%s: mean level %.4f, not %0d", where, real'(sum) / length, CENTRE));

        // dwell blocks
        mismatches = 0;
        for (int offset = 0; offset < length; offset++)
            if (trace[start + offset] != trace[start + (offset / d) * d]) mismatches++;
        check(mismatches == 0, $sformatf("%s: %0d cycles differ from their dwell's first", where, mismatches));

        if (profile == TRIANGLE) begin
            run       = 1;
            worst_run = d;
            tops      = 0;
            bottoms   = 0;
            highest   = trace[start];
            lowest    = trace[start];
            steepest  = 0;
            for (int offset = 1; offset <= length; offset++) begin
                if (offset < length && trace[start + offset] == trace[start + offset - 1]) begin
                    run++;
                end else begin
                    if (run != d && worst_run == d) worst_run = run;
                    if (trace[start + offset - 1] == CENTRE + a) tops++;
                    if (trace[start + offset - 1] == CENTRE - a) bottoms++;
                    run = 1;
                end
                if (offset < length) begin
                    highest = (trace[start + offset] > highest) ? trace[start + offset] : highest;
                    lowest  = (trace[start + offset] < lowest)  ? trace[start + offset] : lowest;
                end
            end
            for (int index = start; index <= start + length && index < trace.size(); index++)
                if (index > 0 && magnitude(trace[index] - trace[index - 1]) > steepest)
                    steepest = magnitude(trace[index] - trace[index - 1]);
            check(worst_run == d, $sformatf("%s: a level held %0d cycles, not %0d", where, worst_run, d));
            check(highest == CENTRE + a && tops == 1,
                  $sformatf("%s: top %0d reached %0d times, highest level %0d", where, CENTRE + a, tops, highest));
            check(lowest == CENTRE - a && bottoms == 1,
                  $sformatf("%s: bottom %0d reached %0d times, lowest level %0d", where, CENTRE - a, bottoms, lowest));
            check(steepest <= 1, $sformatf("%s: a step of %0d levels", where, steepest));
        end

        // the dwell sequence against the profile's own
        mismatches = 0;
        state      = 16;
        for (int index = 0; index < levels; index++) begin
            state = next_state(state);
            if (profile == RANDOM && trace[start + index * d] != random_level(a, state)) mismatches++;
            if (profile != RANDOM && trace[start + index * d] != sweep_level(profile, a, index)) mismatches++;
        end
        if (profile == RANDOM)
            check(mismatches == 0 && state == 16,
                  $sformatf("%s: %0d of the 31 states' levels missed", where, mismatches));
        else
            check(mismatches == 0, $sformatf("%s: %0d of %0d levels off the profile", where, mismatches, levels));
    endtask

    // Each change of profile or amplitude takes place on the centre, and its
    // first step is one level at most. The pseudo-random sweep always opens
    // with its own first step, state 16 to state 1, which is A levels.
    task automatic judge_changes(output int changes);
        int start;
        int step;
        int allowed;
        string what;

        changes = 0;
        for (int index = 1; index < sweep_start.size(); index++)
            if (sweep_profile[index] != sweep_profile[index - 1] || sweep_amplitude[index] != sweep_amplitude[index - 1]) begin
                changes++;
                start   = sweep_start[index];
                step    = trace[start] - trace[start - 1];
                allowed = (sweep_profile[index] == RANDOM) ? sweep_amplitude[index] : 1;
                what    = $sformatf("change at cycle %0d, %s amplitude %0d to %s amplitude %0d",
                                    start, profile_name(sweep_profile[index - 1]), sweep_amplitude[index - 1],
                                    profile_name(sweep_profile[index]), sweep_amplitude[index]);
                check(trace[start - 1] == CENTRE, $sformatf("%s: level %0d before it, not the centre", what, trace[start - 1]));
                check(magnitude(step) <= allowed && trace[start] == first_level(sweep_profile[index], sweep_amplitude[index]),
                      $sformatf("%s: first step %0d levels", what, step));
            end
    endtask

    // =======================================================================
    // Cases
    // =======================================================================

    task automatic steady_case(input logic [1:0] mode_pins, input logic [1:0] pins, input logic [1:0] column);
        int start;
        int stop;
        int profile;
        int a;
        int length;

        mode = mode_pins;
        set_code(pins, column);
        begin_case($sformatf("%s, COARSE %b, TRIM[5:4] %0d", profile_name(profile_of(mode_pins)), pins, column));
        profile = profile_of(mode_pins);
        a       = amplitude(pins, column);
        length  = sweep_levels(profile, a) * dwell(a);
        fresh_start(start);
        cycles(3 * length + 2);
        check(trace[start] == first_level(profile, a),
              $sformatf("level %0d after HOLD fell, not the first of a fresh sweep (%0d)",
                        trace[start], first_level(profile, a)));
        for (int sweep = 0; sweep < 3; sweep++)
            judge_sweep(start + sweep * length, profile, a);
        parse(start, now(), stop);
        check(stop >= start + 3 * length, $sformatf("%0d whole sweeps parsed, expected 3 or more", sweep_start.size()));
        end_case($sformatf("amplitude %2d  dwell %3d  sweep %4d", a, dwell(a), length));
    endtask

    // Each next mode is set at its own point of a sweep. Changes one and two
    // cycles before a boundary test the synchroniser's latency.
    task automatic mode_case(input logic [1:0] pins, input logic [1:0] column);
        int start;
        int stop;
        int changes;
        int a;
        int longest;
        logic [1:0] chain [7];

        chain = '{2'b00, 2'b01, 2'b10, 2'b01, 2'b00, 2'b10, 2'b00};
        mode  = chain[0];
        set_code(pins, column);
        begin_case($sformatf("mode chain, COARSE %b, TRIM[5:4] %0d", pins, column));
        a       = amplitude(pins, column);
        longest = ((4 * a > 31) ? 4 * a : 31) * dwell(a);
        fresh_start(start);
        for (int link = 1; link < 7; link++) begin
            cycles(2 * longest + (link * 37) % longest);
            set_mode(chain[link]);
        end
        cycles(2 * longest + 8);
        parse(start, now(), stop);
        judge_changes(changes);
        check(changes == 6, $sformatf("%0d mode changes seen, expected 6", changes));
        end_case($sformatf("%0d sweeps  %0d changes", sweep_start.size(), changes));
    endtask

    // A MODE set two or more cycles before a boundary is taken there, one
    // set a cycle before waits for the next.
    task automatic boundary_case(input logic [1:0] from_mode, input logic [1:0] to_mode, input int early);
        int start;
        int stop;
        int changes;
        int a;
        int length;
        int sweeps;
        int mark;
        int expected;
        int first;

        mode = from_mode;
        set_code(2'b01, 2'd1);
        begin_case($sformatf("%s to %s, set %0d cycles before a boundary",
                             profile_name(profile_of(from_mode)), profile_name(profile_of(to_mode)), early));
        a      = amplitude(2'b01, 2'd1);
        length = sweep_levels(profile_of(from_mode), a) * dwell(a);
        sweeps = 2 + 8 / length;
        fresh_start(start);
        cycles(sweeps * length - early);
        mark = now();
        set_mode(to_mode);
        cycles(3 * 36 * dwell(a));
        parse(start, now(), stop);
        judge_changes(changes);
        check(changes == 1, $sformatf("%0d changes seen, expected 1", changes));

        expected = start + ((mark + 2 - start + length - 1) / length) * length;
        first    = -1;
        for (int index = sweep_start.size() - 1; index >= 0; index--)
            if (sweep_profile[index] == profile_of(to_mode)) first = sweep_start[index];
        check(first == expected, $sformatf("new mode first at cycle %0d, expected %0d", first, expected));
        end_case($sformatf("set at %0d, taken at %0d", mark, first));
    endtask

    task automatic amplitude_case(input logic [1:0] mode_pins);
        int start;
        int stop;
        int changes;

        mode = mode_pins;
        set_code(2'b00, 2'd0);
        begin_case($sformatf("amplitude chain, %s", profile_name(profile_of(mode_pins))));
        fresh_start(start);
        cycles(200 + 31 * dwell(6) / 2);
        set_code(2'b11, 2'd3);
        cycles(3 * 31 * dwell(6) + 17);
        set_code(2'b01, 2'd2);
        cycles(3 * 31 * dwell(6) + 5);
        set_code(2'b10, 2'd2);
        cycles(3 * 31 * dwell(6));
        parse(start, now(), stop);
        judge_changes(changes);
        check(changes == 2, $sformatf("%0d amplitude changes seen, expected 2 (COARSE 10 reads as 01)", changes));
        end_case($sformatf("%0d sweeps  %0d changes", sweep_start.size(), changes));
    endtask

    // HOLD rises when the level first reaches target, plus delay cycles
    task automatic hold_case(input logic [1:0] mode_pins, input int target, input int delay, input int held);
        int  start;
        int  rise;
        int  fall;
        int  back;
        int  returned;
        int  stop;
        int  distance;
        int  wrong;
        bit  found;

        mode = mode_pins;
        set_code(2'b11, 2'd0);
        if (delay == 0)
            begin_case($sformatf("HOLD %0d cycles at level %0d, %s", held, target, profile_name(profile_of(mode_pins))));
        else
            begin_case($sformatf("HOLD %0d cycles, %0d cycles into level %0d, %s",
                                 held, delay, target, profile_name(profile_of(mode_pins))));
        fresh_start(start);
        wait_level(target, 4 * 31 * dwell(10), found);
        cycles(delay);
        hold = 1'b1;
        rise = now();
        cycles(held);
        hold = 1'b0;
        fall = now();
        cycles(3 * 31 * dwell(10));

        // one level a cycle towards the centre, then the centre
        wrong = 0;
        back  = -1;
        for (int index = rise; index < now() && back < 0; index++) begin
            distance = trace[index - 1] - CENTRE;
            if (trace[index] != trace[index - 1] - ((distance > 0) ? 1 : (distance < 0) ? -1 : 0)) wrong++;
            if (trace[index] == CENTRE) back = index;
        end
        check(wrong == 0, $sformatf("%0d steps while HOLD was high were not one level towards the centre", wrong));
        returned = (trace[rise - 1] == CENTRE) ? 0 : back - rise + 1;
        check(back >= 0 && returned <= magnitude(trace[rise - 1] - CENTRE),
              $sformatf("centre reached in %0d cycles of HOLD, from level %0d", returned, trace[rise - 1]));
        if (back >= 0 && back < fall) begin
            wrong = 0;
            for (int index = back; index < fall; index++)
                if (trace[index] != CENTRE) wrong++;
            check(wrong == 0, $sformatf("%0d cycles left the centre while HOLD held", wrong));
        end

        // a fresh sweep once the centre is reached and HOLD is low
        if (back < fall) back = fall;
        else             back = back + 1;
        check(trace[back] == first_level(profile_of(mode_pins), 10),
              $sformatf("level %0d at cycle %0d, not the first of a fresh sweep", trace[back], back));
        parse(back, now(), stop);
        check(stop >= back + 2 * sweep_levels(profile_of(mode_pins), 10) * dwell(10),
              "fewer than two whole sweeps after HOLD");
        end_case($sformatf("from %0d, centre in %0d", trace[rise - 1], returned));
    endtask

    task automatic reset_case(input logic [1:0] mode_pins, input int target);
        int  start;
        int  mark;
        int  release_index;
        int  stop;
        int  wrong;
        bit  found;

        mode = mode_pins;
        set_code(2'b00, 2'd3);
        begin_case($sformatf("reset at level %0d, %s", target, profile_name(profile_of(mode_pins))));
        fresh_start(start);
        wait_level(target, 4 * 31 * dwell(8), found);
        rst_n = 1'b0;
        mark  = now();
        cycles(8);
        rst_n = 1'b1;
        release_index = now();
        cycles(3 * 31 * dwell(8));

        wrong = 0;
        for (int index = mark; index < release_index + 2; index++)
            if (trace[index] != CENTRE) wrong++;
        check(wrong == 0, $sformatf("%0d cycles off the centre from the first rise of reset to its release", wrong));
        check(trace[release_index + 2] == first_level(profile_of(mode_pins), 8),
              $sformatf("level %0d two cycles after reset, not the first of a fresh sweep", trace[release_index + 2]));
        parse(release_index + 2, now(), stop);
        check(stop >= release_index + 2 + 2 * sweep_levels(profile_of(mode_pins), 8) * dwell(8),
              "fewer than two whole sweeps after reset");
        end_case($sformatf("%0d sweeps after release", sweep_start.size()));
    endtask

    bit go       = 1'b0;
    bit finished = 1'b0;

    initial begin
        int          state;
        logic [31:0] visited;

        wait (go);

        // power-up reset, SPREAD known from the first rise
        rst_n = 1'b0;
        cases++;
        @(posedge osc_clk);
        #1;
        check(level === 5'd16, $sformatf("level %b after the first rise of reset", level));
        cycles(4);
        rst_n = 1'b1;
        cycles(4);

        // the bench's own sequence visits the 31 states once each
        state   = 16;
        visited = '0;
        for (int step = 0; step < 31; step++) begin
            state          = next_state(state);
            visited[state] = 1'b1;
        end
        check(state == 16 && visited == 32'hffff_fffe, "the x^5 + x^3 + 1 sequence is not of length 31");

        for (int range = 0; range < 3; range++)
            for (int column = 0; column < 4; column++) begin
                steady_case(2'b01, {range >= 2, range >= 1}, 2'(column));
                steady_case(2'b10, {range >= 2, range >= 1}, 2'(column));
            end
        steady_case(2'b00, 2'b01, 2'd2);
        steady_case(2'b11, 2'b01, 2'd2);
        steady_case(2'b01, 2'b10, 2'd3);

        mode_case(2'b00, 2'd0);
        mode_case(2'b11, 2'd3);
        for (int early = 1; early <= 3; early++) begin
            boundary_case(2'b00, 2'b01, early);
            boundary_case(2'b01, 2'b10, early);
            boundary_case(2'b10, 2'b00, early);
        end
        amplitude_case(2'b01);
        amplitude_case(2'b10);

        hold_case(2'b01, 26, 0, 40);
        hold_case(2'b01, 6, 0, 40);
        hold_case(2'b01, 17, 0, 40);
        hold_case(2'b01, 22, dwell(10) / 2, 40);
        hold_case(2'b10, 6, 0, 40);
        hold_case(2'b10, 25, 0, 40);
        hold_case(2'b00, 16, 0, 40);
        hold_case(2'b01, 26, 0, 3);

        reset_case(2'b01, 24);
        reset_case(2'b10, 9);

        $display("%s: dwell = %0d  cases = %0d  checks = %0d  failures = %0d", LABEL, DWELL, cases, checks, failures);
        finished = 1'b1;
    end

endmodule

module ctrl_harness;

    localparam int  WINDOW = 512;
    localparam int  TARGET = 2048;
    localparam real REF_NS = 1000.0;
    localparam int  LIMIT  = 11 * WINDOW + 3;
    localparam int  CENTRE = 16;
    localparam int  SETTLE = 16;

    logic       ref_clk = 1'b0;
    logic       osc_clk = 1'b0;
    logic       rst_n;
    logic       start   = 1'b0;
    logic [1:0] mode    = 2'b00;
    logic [1:0] coarse;
    logic [5:0] trim;
    logic [4:0] level;
    logic       done;
    logic       busy;

    real speed   = 1.0;
    real half_ns;
    bit  running = 1'b0;

    weyro_ctrl #(.WINDOW(WINDOW), .TARGET(TARGET)) dut (
        .REF_CLK (ref_clk),
        .OSC_CLK (osc_clk),
        .RST_N   (rst_n),
        .START   (start),
        .MODE    (mode),
        .COARSE  (coarse),
        .TRIM    (trim),
        .SPREAD  (level),
        .DONE    (done)
    );

    assign busy = dut.search.BUSY;

    // =======================================================================
    // Clocks
    // =======================================================================

    // tt fit of the search bench's model. A spread unit is a bank unit, and
    // an off one adds its residual like the bank's.
    function automatic real period_ns(input logic [1:0] pins, input logic [5:0] code, input logic [4:0] spread_code);
        real units;
        if ($isunknown(pins))        pins = 2'b00;
        if ($isunknown(code))        code = 6'd0;
        if ($isunknown(spread_code)) spread_code = 5'd16;
        units = 95.70 + code + 0.13 * (63 - code)
              + (pins[0] ? 60.26 : 0.13 * 60.26) + (pins[1] ? 59.34 : 0.13 * 59.34)
              + 0.87 * (int'(spread_code) - CENTRE);
        return (1.12309 * units + 57.289) / speed;
    endfunction

    function automatic int magnitude(input int value);
        return (value < 0) ? -value : value;
    endfunction

    function automatic logic [1:0] range_pins(input int range);
        return {range >= 2, range >= 1};
    endfunction

    function automatic real window_count(input int range, input int code);
        return WINDOW * REF_NS / period_ns(range_pins(range), 6'(code), 5'd16);
    endfunction

    function automatic int amplitude(input logic [1:0] pins, input logic [1:0] column);
        int amplitude_table [12] = '{6, 7, 7, 8, 8, 9, 9, 10, 10, 11, 11, 12};
        return amplitude_table[4 * ((pins == 2'b00) ? 0 : (pins == 2'b11) ? 2 : 1) + column];
    endfunction

    always #(REF_NS / 2.0) ref_clk = ~ref_clk;

    // The period is read just after the rise, once the codes have taken that
    // rise's update.
    always begin
        wait (running);
        osc_clk = 1'b1;
        #1e-6;
        half_ns = 0.5 * period_ns(coarse, trim, level);
        #(half_ns - 1e-6);
        osc_clk = 1'b0;
        #(half_ns);
    end

    // =======================================================================
    // Monitor
    // =======================================================================

    // counted on falling edges, so each sample sees one rise's update
    bit watching   = 1'b0;
    bit busy_last  = 1'b0;
    bit done_last  = 1'b0;
    int busy_rises = 0;
    int busy_starts;
    int start_rises;
    int busy_delay;
    int held;
    int off_centre;
    int moved;
    int overlaps;
    int steep;
    int busy_from_level;
    int done_level;
    int after_done_level;
    int samples_after_done;
    int last_level;

    always @(negedge osc_clk)
        if (watching) begin
            if (start && busy_starts == 0) start_rises++;
            if (busy && !busy_last) begin
                busy_rises      = 0;
                busy_from_level = last_level;
                busy_delay      = start_rises;
                busy_starts++;
            end else if (busy) begin
                busy_rises++;
            end
            if (busy && busy_rises >= SETTLE) begin
                held++;
                if (level !== 5'd16) off_centre++;
            end
            if (busy && magnitude(int'(level) - last_level) > 1) steep++;
            if (busy && done) overlaps++;
            if (mode == 2'b00 && level !== 5'd16) moved++;
            if (done && !done_last) done_level = int'(level);
            if (done && done_last && samples_after_done == 0) begin
                after_done_level = int'(level);
                samples_after_done++;
            end
            busy_last  = busy;
            done_last  = done;
            last_level = $isunknown(level) ? -1 : int'(level);
        end

    // =======================================================================
    // Searches
    // =======================================================================

    int    checks   = 0;
    int    failures = 0;
    int    cases    = 0;
    string scenario;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL ctrl %s: %s", scenario, message);
        end
    endtask

    // The spread runs from reset until it sits far from the centre, so the
    // search starts it back from near an end.
    task automatic search(input int range, input int code, input real offset, input logic [1:0] mode_pins,
                          input int phase, output logic [7:0] result);
        int  cycles;
        int  a;
        int  expected;
        bit  far;

        scenario = $sformatf("range %0d code %0d %+.1f counts, MODE %b", range, code, offset, mode_pins);
        cases++;
        rst_n   = 1'b0;
        running = 1'b0;
        repeat (2) @(posedge ref_clk);
        speed = 1.0;
        speed = (TARGET + offset) / window_count(range, code);
        #((phase * 379 + 61) % 1000 + 0.5);
        running = 1'b1;
        mode    = mode_pins;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;

        busy_starts        = 0;
        start_rises        = 0;
        busy_delay         = -1;
        held               = 0;
        off_centre         = 0;
        moved              = 0;
        overlaps           = 0;
        steep              = 0;
        busy_from_level    = CENTRE;
        done_level         = -1;
        after_done_level   = -1;
        samples_after_done = 0;
        busy_last          = 1'b0;
        done_last          = 1'b0;
        last_level         = CENTRE;
        @(negedge osc_clk);
        watching = 1'b1;

        far = 1'b0;
        repeat (300 + 53 * phase) @(posedge osc_clk);
        repeat (4 * 420) begin
            @(negedge osc_clk);
            if (magnitude(int'(level) - CENTRE) >= 5) begin
                far = 1'b1;
                break;
            end
        end
        #37 start = 1'b1;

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
        repeat (3) @(negedge osc_clk);
        watching = 1'b0;

        result = {coarse, trim};
        check(done === 1'b1, $sformatf("no DONE within %0d reference cycles", LIMIT));
        check(busy_starts == 1, $sformatf("BUSY rose %0d times", busy_starts));
        check(busy_delay == 3, $sformatf("BUSY rose on OSC_CLK rise %0d after START, not on the third", busy_delay));
        check(overlaps == 0, $sformatf("BUSY and DONE high together in %0d cycles", overlaps));
        check(held > 4 * WINDOW, $sformatf("only %0d cycles held, the search is too short", held));
        check(off_centre == 0, $sformatf("%0d cycles off the centre from %0d cycles after BUSY rose until DONE",
                                         off_centre, SETTLE));
        check(steep == 0, $sformatf("%0d steps of more than one level while BUSY was high", steep));
        check(done_level == CENTRE, $sformatf("level %0d when DONE rose", done_level));
        if (mode_pins == 2'b00) begin
            check(moved == 0, $sformatf("%0d cycles off the centre with the mode off", moved));
        end else begin
            a        = amplitude(coarse, trim[5:4]);
            expected = (mode_pins == 2'b01) ? CENTRE + 1 : CENTRE - a;
            check(far, "the spread never went five levels from the centre before START");
            check(magnitude(busy_from_level - CENTRE) >= 4,
                  $sformatf("level %0d when BUSY rose, too near the centre to test the return", busy_from_level));
            check(after_done_level == expected,
                  $sformatf("level %0d after DONE, not the first of a fresh sweep (%0d)", after_done_level, expected));
        end
        $display("ctrl  %-40s  from %2d  range %0d  code %2d  cycles %5d  held %6d",
                 scenario, busy_from_level, int'(coarse[0]) + int'(coarse[1]), trim, cycles, held);
    endtask

    bit go       = 1'b0;
    bit finished = 1'b0;

    initial begin
        logic [7:0] plain;
        logic [7:0] swept;
        int         phase;

        wait (go);

        phase = 0;
        for (int range = 0; range < 3; range++)
            for (int code = 21; code <= 42; code += 21) begin
                search(range, code, (code == 21) ? 3.0 : -3.0, 2'b00, phase, plain);
                for (int mode_index = 1; mode_index <= 2; mode_index++) begin
                    search(range, code, (code == 21) ? 3.0 : -3.0, 2'(mode_index), phase, swept);
                    check(swept === plain, $sformatf("result COARSE %b TRIM %0d, with the mode off %b and %0d",
                                                     swept[7:6], swept[5:0], plain[7:6], plain[5:0]));
                end
                phase++;
            end
        $display("ctrl: cases = %0d  checks = %0d  failures = %0d", cases, checks, failures);
        finished = 1'b1;
    end

endmodule

module tb_spread;

    spread_harness #(.LABEL("cosim"),      .DWELL(1)) cosim ();
    spread_harness #(.LABEL("production"), .DWELL(0)) production ();
    ctrl_harness ctrl ();

    // one harness at a time, so that the log reads in order
    initial begin
        cosim.go = 1'b1;
        wait (cosim.finished);
        production.go = 1'b1;
        wait (production.finished);
        ctrl.go = 1'b1;
        wait (ctrl.finished);
        $display("checks = %0d", cosim.checks + production.checks + ctrl.checks);
        $display("failures = %0d", cosim.failures + production.failures + ctrl.failures);
        $display("tb_spread: end");
        $finish;
    end

    // A bench that stops short leaves no end marker, which fails its run.
    initial begin
        #1s;
        $display("tb_spread: time-out");
        $finish;
    end

endmodule
