// ---------------------------------------------------------------------------
// weyro_ctrl.sv            trim search and spread modulator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module weyro_ctrl #(
    parameter int         WINDOW = 512,
    parameter int         TARGET = 2048,
    parameter logic [5:0] PROBE  = 6'd63,
    parameter int         DWELL  = 0,
    parameter int         SWEEP  = 105
) (
    input  logic       REF_CLK,
    input  logic       OSC_CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic [1:0] MODE,
    output logic [1:0] COARSE,
    output logic [5:0] TRIM,
    output logic [4:0] SPREAD,
    output logic       DONE
);

    logic busy;

    trim_search #(.WINDOW(WINDOW), .TARGET(TARGET), .PROBE(PROBE)) search (
        .REF_CLK (REF_CLK),
        .OSC_CLK (OSC_CLK),
        .RST_N   (RST_N),
        .START   (START),
        .COARSE  (COARSE),
        .TRIM    (TRIM),
        .DONE    (DONE),
        .BUSY    (busy)
    );

    // The spread code rests at its centre while the search counts.
    spread #(.DWELL(DWELL), .SWEEP(SWEEP)) modulator (
        .OSC_CLK (OSC_CLK),
        .RST_N   (RST_N),
        .HOLD    (busy),
        .MODE    (MODE),
        .COARSE  (COARSE),
        .TRIM    (TRIM),
        .SPREAD  (SPREAD)
    );

endmodule
