// Spemux sixteen-slot sequencer for d_cosim

`timescale 1ns / 1ps

// ngspice reads an output bit of 32 or above wrongly, so the 35 outputs are
// split over two wrappers of the same sequencer, each with one input and one
// output vector. On the same inputs the two copies hold the same state.
// Each d_cosim instance lists the bits from the most significant down:
// inputs [reset hold clk] and outputs [first busy sample read15 ... read0]
// or [boost15 ... boost0].
module spemux_cosim16_read (
    input  logic [2:0]  inputs,   // {reset, hold, clk}
    output logic [18:0] outputs   // {first, busy, sample, read[15:0]}
);

    spemux_sequencer #(.SLOTS(16)) sequencer (
        .clk    (inputs[0]),
        .hold   (inputs[1]),
        .reset  (inputs[2]),
        .sample (outputs[16]),
        .read   (outputs[15:0]),
        .busy   (outputs[17]),
        .first  (outputs[18]),
        .boost  ()
    );

endmodule

module spemux_cosim16_boost (
    input  logic [2:0]  inputs,   // {reset, hold, clk}
    output logic [15:0] outputs   // boost[15:0]
);

    spemux_sequencer #(.SLOTS(16)) sequencer (
        .clk    (inputs[0]),
        .hold   (inputs[1]),
        .reset  (inputs[2]),
        .sample (),
        .read   (),
        .busy   (),
        .first  (),
        .boost  (outputs)
    );

endmodule
