// Spemux sequencer for d_cosim

`timescale 1ns / 1ps

// The d_cosim instance lists the bits from the most significant down:
// inputs [reset hold clk] and outputs
// [boost7 ... boost0 first busy sample read7 ... read0].
module spemux_cosim (
    input  logic [2:0]  inputs,   // {reset, hold, clk}
    output logic [18:0] outputs   // {boost[7:0], first, busy, sample, read[7:0]}
);

    spemux_sequencer sequencer (
        .clk    (inputs[0]),
        .hold   (inputs[1]),
        .reset  (inputs[2]),
        .sample (outputs[8]),
        .read   (outputs[7:0]),
        .busy   (outputs[9]),
        .first  (outputs[10]),
        .boost  (outputs[18:11])
    );

endmodule
