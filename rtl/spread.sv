// ---------------------------------------------------------------------------
// spread.sv                spread-spectrum capacitor code modulator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module spread #(
    parameter int DWELL = 0,
    parameter int SWEEP = 105
) (
    input  logic       OSC_CLK,
    input  logic       RST_N,
    input  logic       HOLD,
    input  logic [1:0] MODE,
    input  logic [1:0] COARSE,
    input  logic [5:0] TRIM,
    output logic [4:0] SPREAD
);

    // Amplitude in levels, one row per range and one column per TRIM[5:4]
    // value. Every entry must lie in 1 to 15.
    localparam logic [0:47] AMPLITUDE = {
        4'd6,  4'd7,  4'd7,  4'd8,      // range 0, COARSE 00
        4'd8,  4'd9,  4'd9,  4'd10,     // range 1, COARSE 01
        4'd10, 4'd11, 4'd11, 4'd12      // range 2, COARSE 11
    };

    localparam int         ENTRIES     = 12;
    localparam logic [4:0] CENTRE      = 5'd16;
    localparam logic [4:0] FIRST_STATE = 5'd1;
    localparam logic [4:0] LAST_STATE  = 5'd16;
    localparam int         LONGEST     = (DWELL != 0) ? DWELL : SWEEP;
    localparam int         TICK_BITS   = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    typedef enum logic [1:0] {
        OFF,
        TRIANGLE,
        RANDOM,
        RETURN
    } profile_t;

    // =======================================================================
    // Tables by entry, built at elaboration
    // =======================================================================

    logic [4:0]           top_level    [ENTRIES];
    logic [4:0]           bottom_level [ENTRIES];
    logic [TICK_BITS-1:0] last_tick    [ENTRIES];
    logic [4:0]           random_level [32 * ENTRIES];

    for (genvar slot = 0; slot < ENTRIES; slot++) begin : entries
        localparam int A = int'(AMPLITUDE[4 * slot +: 4]);
        localparam int D = (DWELL != 0) ? DWELL : SWEEP / A;

        assign top_level[slot]    = 5'(16 + A);
        assign bottom_level[slot] = 5'(16 - A);
        assign last_tick[slot]    = TICK_BITS'(D - 1);

        // round(A * (s - 16) / 15), halves away from zero
        for (genvar s = 0; s < 32; s++) begin : states
            localparam int DISTANCE = (s >= 16) ? s - 16 : 16 - s;
            localparam int STEPS    = (2 * A * DISTANCE + 15) / 30;

            assign random_level[32 * slot + s] = 5'((s >= 16) ? 16 + STEPS : 16 - STEPS);
        end
    end

    // =======================================================================
    // Synchronisers
    // =======================================================================

    logic [1:0] reset_sync;
    logic       osc_rst_n;
    logic [1:0] mode_meta;
    logic [1:0] mode_sync;

    always_ff @(posedge OSC_CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign osc_rst_n = reset_sync[1];

    // The mode synchroniser has no reset, so the first sweep after a reset
    // already runs in the selected mode. Both bits may be caught apart while
    // MODE changes, which reads 00 or 11, and both mean off.
    always_ff @(posedge OSC_CLK) begin
        mode_meta <= MODE;
        mode_sync <= mode_meta;
    end

    // =======================================================================
    // Sweep control
    // =======================================================================

    profile_t             profile;
    profile_t             next_profile;
    logic [3:0]           entry;
    logic [3:0]           next_entry;
    logic [1:0]           range;
    logic [TICK_BITS-1:0] tick;
    logic [4:0]           state;
    logic [4:0]           next_state;
    logic                 rising;
    logic                 at_top;
    logic                 at_bottom;
    logic                 dwell_end;
    logic                 sweep_end;
    logic [4:0]           towards_centre;

    // COARSE 10 is not a thermometer code and reads as the middle range
    always_comb begin
        case (COARSE)
            2'b00:   range = 2'd0;
            2'b11:   range = 2'd2;
            default: range = 2'd1;
        endcase
    end

    always_comb begin
        case (mode_sync)
            2'b01:   next_profile = TRIANGLE;
            2'b10:   next_profile = RANDOM;
            default: next_profile = OFF;
        endcase
    end

    assign next_entry = {range, TRIM[5:4]};
    assign next_state = {state[3:0], state[4] ^ state[2]};
    assign dwell_end  = tick == '0;
    assign at_top     = SPREAD == top_level[entry];
    assign at_bottom  = SPREAD == bottom_level[entry];

    // Every sweep ends on the centre, so a new mode or amplitude never
    // starts away from it.
    always_comb begin
        case (profile)
            OFF:      sweep_end = dwell_end;
            TRIANGLE: sweep_end = dwell_end && rising && SPREAD == CENTRE;
            RANDOM:   sweep_end = dwell_end && state == LAST_STATE;
            default:  sweep_end = SPREAD == CENTRE;
        endcase
    end

    always_comb begin
        if (SPREAD > CENTRE)      towards_centre = SPREAD - 5'd1;
        else if (SPREAD < CENTRE) towards_centre = SPREAD + 5'd1;
        else                      towards_centre = SPREAD;
    end

    always_ff @(posedge OSC_CLK or negedge osc_rst_n) begin
        if (!osc_rst_n) begin
            profile <= RETURN;
            entry   <= 4'd0;
            tick    <= '0;
            state   <= LAST_STATE;
            rising  <= 1'b1;
        end else if (HOLD) begin
            profile <= RETURN;
        end else if (sweep_end) begin
            profile <= next_profile;
            entry   <= next_entry;
            tick    <= last_tick[next_entry];
            state   <= FIRST_STATE;
            rising  <= 1'b1;
        end else if (profile != RETURN) begin
            if (!dwell_end) begin
                tick <= tick - 1'b1;
            end else begin
                tick  <= last_tick[entry];
                state <= next_state;
                if (profile == TRIANGLE && (rising ? at_top : at_bottom)) rising <= !rising;
            end
        end
    end

    // =======================================================================
    // Spread code
    // =======================================================================

    // SPREAD has no asynchronous reset, like TRIM and COARSE. A spread plate
    // released near the top of the ramp is pushed below ground when the ramp
    // falls, so the reset sets the centre on OSC_CLK rise while it holds.
    always_ff @(posedge OSC_CLK) begin
        if (!osc_rst_n) begin
            SPREAD <= CENTRE;
        end else if (HOLD) begin
            SPREAD <= towards_centre;
        end else if (sweep_end) begin
            case (next_profile)
                TRIANGLE: SPREAD <= CENTRE + 5'd1;
                RANDOM:   SPREAD <= random_level[{next_entry, FIRST_STATE}];
                default:  SPREAD <= CENTRE;
            endcase
        end else if (profile == RETURN) begin
            SPREAD <= towards_centre;
        end else if (dwell_end) begin
            case (profile)
                TRIANGLE: begin
                    if (rising && at_top)          SPREAD <= SPREAD - 5'd1;
                    else if (!rising && at_bottom) SPREAD <= SPREAD + 5'd1;
                    else if (rising)               SPREAD <= SPREAD + 5'd1;
                    else                           SPREAD <= SPREAD - 5'd1;
                end
                RANDOM:  SPREAD <= random_level[{entry, next_state}];
                default: SPREAD <= CENTRE;
            endcase
        end
    end

endmodule
