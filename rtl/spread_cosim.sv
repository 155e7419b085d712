// ---------------------------------------------------------------------------
// spread_cosim.sv          spread modulator for ngspice d_cosim, short dwell
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// One input and one output vector keep the d_cosim node order fixed. The
// first node in each bracket list of the instance is the vector's MSB.
module spread_cosim (
    input  logic [7:0] inputs,   // OSC_CLK RST_N MODE[1:0] COARSE[1:0] TRIM[5:4]
    output logic [4:0] outputs   // SPREAD[4:0]
);

    // d_cosim passes an unknown while a bridge input sits between its two
    // thresholds, and 0 to X to 1 would clock the logic twice, so each input
    // holds its last known level.
    logic [7:0] held = '0;

    always @(inputs) begin
        for (int index = 0; index < 8; index++)
            if (inputs[index] === 1'b0 || inputs[index] === 1'b1) held[index] = inputs[index];
    end

    spread #(.DWELL(1)) modulator (
        .OSC_CLK (held[7]),
        .RST_N   (held[6]),
        .HOLD    (1'b0),
        .MODE    (held[5:4]),
        .COARSE  (held[3:2]),
        .TRIM    ({held[1:0], 4'b0000}),
        .SPREAD  (outputs)
    );

endmodule
