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

    // d_cosim passes an unknown while a bridge input sits between its two
    // thresholds, and 0 to X to 1 would clock the logic twice, so each input
    // holds its last known level.
    logic [3:0] held = '0;

    always @(inputs) begin
        for (int index = 0; index < 4; index++)
            if (inputs[index] === 1'b0 || inputs[index] === 1'b1) held[index] = inputs[index];
    end

    trim_search #(.WINDOW(4), .TARGET(16)) search (
        .REF_CLK (held[3]),
        .OSC_CLK (held[2]),
        .RST_N   (held[1]),
        .START   (held[0]),
        .COARSE  (coarse),
        .TRIM    (trim),
        .DONE    (done),
        .BUSY    ()
    );

    assign outputs = {done, coarse, trim};

endmodule
