// ---------------------------------------------------------------------------
// trim_search_cosim.sv     trim search for ngspice d_cosim, short window
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// One input and one output vector keep the d_cosim node order fixed. The
// first node in each bracket list of the instance is the vector's MSB.
module trim_search_cosim (
    input  logic [3:0] inputs,   // REF_CLK OSC_CLK RST_N START
    output logic [8:0] outputs   // DONE COARSE[1:0] TRIM[5:0]
);

    logic [5:0] trim;
    logic [1:0] coarse;
    logic       done;

    trim_search #(.WINDOW(4), .TARGET(16)) search (
        .REF_CLK (inputs[3]),
        .OSC_CLK (inputs[2]),
        .RST_N   (inputs[1]),
        .START   (inputs[0]),
        .COARSE  (coarse),
        .TRIM    (trim),
        .DONE    (done),
        .BUSY    ()
    );

    assign outputs = {done, coarse, trim};

endmodule
