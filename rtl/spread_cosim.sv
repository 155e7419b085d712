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

    spread #(.DWELL(1)) modulator (
        .OSC_CLK (inputs[7]),
        .RST_N   (inputs[6]),
        .HOLD    (1'b0),
        .MODE    (inputs[5:4]),
        .COARSE  (inputs[3:2]),
        .TRIM    ({inputs[1:0], 4'b0000}),
        .SPREAD  (outputs)
    );

endmodule
