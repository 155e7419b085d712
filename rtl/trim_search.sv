// ---------------------------------------------------------------------------
// trim_search.sv           range select and successive-approximation trim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_search #(
    parameter int         WINDOW = 512,
    parameter int         TARGET = 2048,
    parameter logic [5:0] PROBE  = 6'd63
) (
    input  logic       REF_CLK,
    input  logic       OSC_CLK,
    input  logic       RST_N,
    input  logic       START,
    output logic [1:0] COARSE,
    output logic [5:0] TRIM,
    output logic       DONE,
    output logic       BUSY
);

    // The counter saturates instead of wrapping, so an oscillator above
    // twice the target still reads as too fast.
    localparam int COUNT_BITS  = $clog2(2 * TARGET);
    localparam int PHASE_BITS  = (WINDOW > 1) ? $clog2(WINDOW) : 1;
    localparam logic [COUNT_BITS-1:0] TARGET_COUNT = COUNT_BITS'(TARGET);
    localparam logic [COUNT_BITS-1:0] COUNT_FULL   = '1;

    typedef enum logic [2:0] {
        IDLE,
        ALIGN,
        RANGE_FAST,
        RANGE_MIDDLE,
        SEARCH,
        MEASURE_CODE,
        MEASURE_UPPER,
        FINISHED
    } state_t;

    // =======================================================================
    // Reset synchronisers
    // =======================================================================

    logic [1:0] ref_reset_sync;
    logic [1:0] osc_reset_sync;
    logic       ref_rst_n;
    logic       osc_rst_n;

    always_ff @(posedge REF_CLK or negedge RST_N) begin
        if (!RST_N) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    always_ff @(posedge OSC_CLK or negedge RST_N) begin
        if (!RST_N) osc_reset_sync <= 2'b00;
        else        osc_reset_sync <= {osc_reset_sync[0], 1'b1};
    end

    assign ref_rst_n = ref_reset_sync[1];
    assign osc_rst_n = osc_reset_sync[1];

    // =======================================================================
    // Reference domain: window gate
    // =======================================================================

    // The gate toggles every WINDOW reference cycles, and each of its edges
    // ends one count window and opens the next.
    logic [PHASE_BITS-1:0] phase;
    logic                  gate;

    always_ff @(posedge REF_CLK or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            phase <= '0;
            gate  <= 1'b0;
        end else if (phase == PHASE_BITS'(WINDOW - 1)) begin
            phase <= '0;
            gate  <= ~gate;
        end else begin
            phase <= phase + 1'b1;
        end
    end

    // =======================================================================
    // Oscillator domain: synchronisers and counter
    // =======================================================================

    logic [1:0]            gate_sync;
    logic                  gate_last;
    logic [1:0]            start_sync;
    logic                  start_last;
    logic                  window_edge;
    logic                  start_rise;
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge OSC_CLK or negedge osc_rst_n) begin
        if (!osc_rst_n) begin
            gate_sync  <= 2'b00;
            gate_last  <= 1'b0;
            start_sync <= 2'b00;
            start_last <= 1'b0;
        end else begin
            gate_sync  <= {gate_sync[0], gate};
            gate_last  <= gate_sync[1];
            start_sync <= {start_sync[0], START};
            start_last <= start_sync[1];
        end
    end

    assign window_edge = gate_sync[1] ^ gate_last;
    assign start_rise  = start_sync[1] & ~start_last;

    // The edge cycle is the first cycle of the new window, so at the next
    // edge the count holds exactly the cycles between the two.
    always_ff @(posedge OSC_CLK or negedge osc_rst_n) begin
        if (!osc_rst_n)                count <= '0;
        else if (window_edge)          count <= COUNT_BITS'(1);
        else if (count != COUNT_FULL)  count <= count + 1'b1;
    end

    // =======================================================================
    // Oscillator domain: search
    // =======================================================================

    state_t                state;
    logic [5:0]            probe;
    logic [COUNT_BITS-1:0] code_count;
    logic [COUNT_BITS-1:0] code_distance;
    logic [COUNT_BITS-1:0] upper_distance;
    logic                  too_fast;
    logic [5:0]            decided;
    logic                  last_bit;
    logic                  load_trim;
    logic [5:0]            next_trim;
    logic                  load_coarse;
    logic [1:0]            next_coarse;

    assign too_fast       = count > TARGET_COUNT;
    assign decided        = too_fast ? TRIM : (TRIM & ~probe);
    assign last_bit       = probe[0];
    assign code_distance  = (code_count > TARGET_COUNT) ? code_count - TARGET_COUNT
                                                        : TARGET_COUNT - code_count;
    assign upper_distance = too_fast ? count - TARGET_COUNT : TARGET_COUNT - count;

    always_ff @(posedge OSC_CLK or negedge osc_rst_n) begin
        if (!osc_rst_n) begin
            state      <= IDLE;
            probe      <= 6'b000000;
            code_count <= '0;
            DONE       <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start_rise) begin
                        state <= ALIGN;
                        DONE  <= 1'b0;
                    end
                end

                // discard the partial window
                ALIGN: begin
                    if (window_edge) state <= RANGE_FAST;
                end

                // next range while the probe code is still too fast
                RANGE_FAST: begin
                    if (window_edge) begin
                        if (too_fast) state <= RANGE_MIDDLE;
                        else          state <= SEARCH;
                        probe <= 6'b100000;
                    end
                end

                RANGE_MIDDLE: begin
                    if (window_edge) state <= SEARCH;
                end

                // keep a bit while the oscillator is still too fast
                SEARCH: begin
                    if (window_edge) begin
                        if (last_bit) state <= MEASURE_CODE;
                        else          probe <= probe >> 1;
                    end
                end

                MEASURE_CODE: begin
                    if (window_edge) begin
                        code_count <= count;
                        if (TRIM == 6'd63) begin
                            state <= FINISHED;
                            DONE  <= 1'b1;
                        end else begin
                            state <= MEASURE_UPPER;
                        end
                    end
                end

                MEASURE_UPPER: begin
                    if (window_edge) begin
                        state <= FINISHED;
                        DONE  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign BUSY = state != IDLE && state != FINISHED;

    // =======================================================================
    // Oscillator domain: trim and range outputs
    // =======================================================================

    always_comb begin
        load_trim   = 1'b0;
        next_trim   = TRIM;
        load_coarse = 1'b0;
        next_coarse = COARSE;

        if (window_edge) begin
            case (state)
                ALIGN: begin
                    load_trim   = 1'b1;
                    next_trim   = PROBE;
                    load_coarse = 1'b1;
                    next_coarse = 2'b00;
                end

                // the probe code stays for the middle range's window
                RANGE_FAST: begin
                    load_trim   = !too_fast;
                    next_trim   = 6'b100000;
                    load_coarse = 1'b1;
                    next_coarse = too_fast ? 2'b01 : 2'b00;
                end

                RANGE_MIDDLE: begin
                    load_trim   = 1'b1;
                    next_trim   = 6'b100000;
                    load_coarse = 1'b1;
                    next_coarse = too_fast ? 2'b11 : 2'b01;
                end

                SEARCH: begin
                    load_trim = 1'b1;
                    next_trim = last_bit ? decided : decided | (probe >> 1);
                end

                MEASURE_CODE: begin
                    load_trim = TRIM != 6'd63;
                    next_trim = TRIM + 6'd1;
                end

                // ties go to the lower code
                MEASURE_UPPER: begin
                    load_trim = upper_distance >= code_distance;
                    next_trim = TRIM - 6'd1;
                end

                default: ;
            endcase
        end
    end

    // TRIM and COARSE have no asynchronous reset. A bank or coarse plate
    // released near the top of the ramp is pushed below ground when the
    // ramp falls and turns its switch on in reverse, so the reset clears
    // them on OSC_CLK rise (the bottom of the ramp) while it holds. They are
    // known from the first OSC_CLK edge of a reset.
    always_ff @(posedge OSC_CLK) begin
        if (!osc_rst_n) begin
            TRIM   <= 6'd0;
            COARSE <= 2'b00;
        end else begin
            if (load_trim)   TRIM   <= next_trim;
            if (load_coarse) COARSE <= next_coarse;
        end
    end

endmodule
